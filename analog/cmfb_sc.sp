*------------------------------------------------------------------------------
* cmfb_sc.sp  switched-capacitor common-mode feedback
*------------------------------------------------------------------------------
.subckt cmfb_sc OUTP OUTN VCM VBCM CMC PHA PHAB PHB PHBB VDD VSS RAP RAN
* CMC settles to the output common mode less VCM - VBCM. The refresh plates
* RAP and RAN are ports only so that an undrawn stage can hang its wiring
* estimate on them; the drawn stage-1 core gets its own from extraction.

* sense capacitors, 2 x 25 fF a side
XCS1 CMC OUTP sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCS2 CMC OUTP sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCS3 CMC OUTN sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCS4 CMC OUTN sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

* refresh capacitors, 2 x 25 fF a side, equal to the sense side so that a
* common-mode error halves every cycle
XCR1 RBP RAP sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCR2 RBP RAP sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCR3 RBN RAN sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCR4 RBN RAN sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

* refresh in PHA; minimum switches, since no plate carries DC current
XMAP1 RAP PHA VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP2 RAP PHAB VCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP3 RBP PHA VBCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ VBCM and CMC sit near 0.7 V, so NMOS alone
XMAN1 RAN PHA VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN2 RAN PHAB VCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN3 RBN PHA VBCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ VBCM and CMC sit near 0.7 V, so NMOS alone

* share in PHB
XMBP1 RAP PHB OUTP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ outputs swing to 1.2 V, so a full gate
XMBP2 RAP PHBB OUTP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP3 RBP PHB CMC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1 RAN PHB OUTN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ outputs swing to 1.2 V, so a full gate
XMBN2 RAN PHBB OUTN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN3 RBN PHB CMC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cmfb_sc
