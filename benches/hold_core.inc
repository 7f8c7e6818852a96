*------------------------------------------------------------------------------
* hold_core.inc  stage-1 core in its hold-phase loop, with probes
*------------------------------------------------------------------------------

* Each operating point goes straight to gmin stepping. With the drawn core and
* ota1_loop's booster parts in one deck, the first Newton pass and then source
* stepping failed at ff, 85 C, and the deck printed no figure.
.options noopiter

*------------------------------------------------------------------------------
* Stage-2 load, one side
*------------------------------------------------------------------------------
.subckt stage2_load OUT VCM

* sampling array, 16 x 20 fF to a top plate at VCM
RLB OUT LB 100
XL1 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL2 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL3 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL4 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL5 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL6 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL7 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL8 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL9 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL10 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL11 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL12 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL13 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL14 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL15 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL16 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
RLT LT VCM 200

* comparators, reservoir, short switch, wiring
CCMP OUT 0 120f                                            $ six comparator inputs, estimate
XKR  OUT 0 sky130_fd_pr__cap_mim_m3_1 W=21 L=21            $ kick reservoir, 895 fF
CSH  OUT 0 38f                                             $ short-switch junctions, estimate at ss
CWIR OUT 0 294f                                            $ wiring and bottom plates beyond the drawn core's own
.ends stage2_load

*------------------------------------------------------------------------------
* Supplies, references and bias
*------------------------------------------------------------------------------
.param voff=0

VDD  VDD  0 {vdd}
IB   VDD  IBIAS 20u
RIB  VDD  IBIAS 1Meg

VRPS VRPS 0 1.2
RRP  VRPS VRP 20
VRNS VRNS 0 0.6
RRN  VRNS VRN 20
VCMS VCMS 0 0.9
RCM  VCMS VCM 20

XBIAS IBIAS VBN VBP VCN VCP VSN VSP VBCM VDD 0 bias

*------------------------------------------------------------------------------
* Core at its hold-phase gate levels
*------------------------------------------------------------------------------
* Halves a on VRP and b on VRN. The sub-DAC holds the middle code: C0 to C3 of
* the P side on VRP and C4 to C7 on VRN, the N side the other way round.
XCORE BAP BBP B0AP B0BP BAN BBN B0AN B0BN
+ 0 VDD 0 0 VDD VDD 0 0 VDD VDD
+ 0 0 0 0 VDD VDD VDD VDD 0 0 0 0 VDD VDD VDD VDD
+ VDD VDD VDD VDD 0 0 0 0 VDD VDD VDD VDD 0 0 0 0
+ 0 VDD 0 VDD VDD 0
+ TOPP TOPN SUMP SUMN OAP OAN OUTP OUTN CMC CMC
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM VDD 0 mdac1

XLP OUTP VCM stage2_load
XLN OUTN VCM stage2_load

*------------------------------------------------------------------------------
* Loop breaks
*------------------------------------------------------------------------------
* differential: Tian probes between top plates and OTA inputs
VTP SUMP TOPP DC 0 AC 0
VTN SUMN TOPN DC 0 AC 0
ITP 0 TOPP DC 0 AC 0
ITN 0 TOPN DC 0 AC 0

* common mode: Tian probes at the OTA outputs
VOP OUTP OAP DC 0 AC 0
VON OUTN OAN DC 0 AC 0
IOP 0 OAP DC 0 AC 0
ION 0 OAN DC 0 AC 0

* Chokes set the operating point, because the top plates float in the hold
* phase: each top plate sits voff from its output, and CMC holds the charge
* that the CMFB settles to. The 1 TH chokes open far below every crossing.
VOFP OUTP LP {voff}
LP   LP   TOPP 1T
VOFN LN   OUTN {voff}
LN   LN   TOPN 1T
BCM  LC   0 V=0.5*(v(OUTP)+v(OUTN))-v(VCM)+v(VBCM)
LC   LC   CMC 1T

