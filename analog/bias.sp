*------------------------------------------------------------------------------
* bias.sp  bias lines for the OTAs and their CMFB
*------------------------------------------------------------------------------
.subckt bias IBIAS VBN VBP VCN VCP VSN VSP VBCM VDD VSS

* input branch, wide-swing
XMB1 VSN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=4 m=4   $ 20 uA in four OTA units; drain sets VSN
XMB2 IBIAS VCN VSN VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=4 m=4   $ OTA NMOS cascode unit

* VBN filter
XRB IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 l=20
XCB VBN VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* PMOS source gate VBP and folding level VSP
* The lvt cascode takes its gate from VBN, not VCN, so this branch cannot
* latch off with VCN, which it feeds through XMB7.
XMB3 N3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ OTA sink unit, 5 uA
XMB4 VBP VBN N3 VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16   $ wide, holds N3 near VSN
XMB5 VSP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=6.67 L=1 nf=1 ad=1.9343 as=1.9343 pd=13.92 ps=13.92   $ OTA source unit
XMB6 VBP VCP VSP VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ OTA PMOS cascode unit

* NMOS cascode gate
XMB7 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=3.33 L=1 nf=1 ad=0.9657 as=0.9657 pd=7.24 ps=7.24   $ 2.5 uA
XMB8 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ low W/L puts VSN near 0.23 V at tt

* PMOS cascode gate
XMB9 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ low W/L puts VSP near VDD - 0.27 V at tt
XMB10 VCP VCN N10 VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMB11 N10 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=1 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08   $ 2.5 uA

* CMFB level, the gate of one OTA sink unit at its nominal current
XMB12 N12 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=6.67 L=1 nf=1 ad=1.9343 as=1.9343 pd=13.92 ps=13.92   $ OTA source unit, 5 uA
XMB13 VBCM VCP N12 VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMB14 VBCM VCN N14 VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB15 N14 VBCM VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ OTA sink unit
XCM VBCM VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20   $ holds VBCM against the refresh charge
.ends bias
