*------------------------------------------------------------------------------
* clkgen.sp  non-overlapping two-phase clock generator
*------------------------------------------------------------------------------
.subckt clkgen CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CLKD VDD VSS

* input buffer
XM1   CKN   CLK   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM2   CKN   CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3   CKP   CKN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM4   CKP   CKN   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CLKD for the logic
XM5   CKDN  CKP   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM6   CKDN  CKP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7   CLKD  CKDN  VSS   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8   CLKD  CKDN  VDD   VDD  sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ CLKD into the bridge input

* phase 1: steering NOR, released by PH2 low
XM9   A1    CKN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM10  A1    PH2   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM11  NA1   CKN   VDD   VDD  sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ series PMOS, 4.6x the NMOS
XM12  A1    PH2   NA1   VDD  sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* phase 1: delay to the early edge
XR1   A1    RE1   VSS  sky130_fd_pr__res_high_po w=0.35 l=34.0   $ with XC1: gap 3.6 ns at ff, 0 C
XC1   RE1   VSS  sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92   $ 0.1 pF MIM, bottom plate on VSS
XM13  E1N   RE1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM14  E1N   RE1   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM15  E1    E1N   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM16  E1    E1N   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase 1: delay to the late edge
XR2   E1    RL1   VSS  sky130_fd_pr__res_high_po w=0.35 l=14.0   $ with XC2: early lead 1.0 ns at ff, 1.9 ns at ss
XC2   RL1   VSS  sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XM17  L1N   RL1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM18  L1N   RL1   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM19  L1    L1N   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM20  L1    L1N   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase 1: early phase, rises with the late edge
XM21  X1    E1    NX1   VSS  sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   $ series NMOS, 2x
XM22  NX1   L1    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM23  X1    E1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM24  X1    L1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM25  Y1    X1    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM26  Y1    X1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PH1 driver
XM27  P1A   L1N   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ first driver stage off the delay line
XM28  P1A   L1N   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM29  P1B   P1A   VSS   VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ predriver, fanout 4
XM30  P1B   P1A   VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM31  PH1   P1B   VSS   VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ driver: 1.5 pF edges in 0.57 ns at ss
XM32  PH1   P1B   VDD   VDD  sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ PMOS 3.3x for matched edges

* PH1B driver
XM33  Q1A   L1    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM34  Q1A   L1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM35  Q1B   Q1A   VSS   VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM36  Q1B   Q1A   VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM37  PH1B  Q1B   VSS   VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM38  PH1B  Q1B   VDD   VDD  sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PH1E driver
XM39  S1A   X1    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM40  S1A   X1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM41  S1B   S1A   VSS   VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM42  S1B   S1A   VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM43  PH1E  S1B   VSS   VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM44  PH1E  S1B   VDD   VDD  sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PH1EB driver
XM45  T1A   Y1    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM46  T1A   Y1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM47  T1B   T1A   VSS   VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM48  T1B   T1A   VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM49  PH1EB T1B   VSS   VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM50  PH1EB T1B   VDD   VDD  sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* phase 2: steering NOR, released by PH1 low
XM51  A2    CKP   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM52  A2    PH1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM53  NA2   CKP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM54  A2    PH1   NA2   VDD  sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* phase 2: delay to the early edge
XR3   A2    RE2   VSS  sky130_fd_pr__res_high_po w=0.35 l=34.0
XC3   RE2   VSS  sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XM55  E2N   RE2   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM56  E2N   RE2   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM57  E2    E2N   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM58  E2    E2N   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase 2: delay to the late edge
XR4   E2    RL2   VSS  sky130_fd_pr__res_high_po w=0.35 l=14.0
XC4   RL2   VSS  sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XM59  L2N   RL2   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM60  L2N   RL2   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM61  L2    L2N   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM62  L2    L2N   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase 2: early phase, rises with the late edge
XM63  X2    E2    NX2   VSS  sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM64  NX2   L2    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM65  X2    E2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM66  X2    L2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM67  Y2    X2    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM68  Y2    X2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PH2 driver
XM69  P2A   L2N   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM70  P2A   L2N   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM71  P2B   P2A   VSS   VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM72  P2B   P2A   VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM73  PH2   P2B   VSS   VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM74  PH2   P2B   VDD   VDD  sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PH2B driver
XM75  Q2A   L2    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM76  Q2A   L2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM77  Q2B   Q2A   VSS   VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM78  Q2B   Q2A   VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM79  PH2B  Q2B   VSS   VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM80  PH2B  Q2B   VDD   VDD  sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PH2E driver
XM81  S2A   X2    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM82  S2A   X2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM83  S2B   S2A   VSS   VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM84  S2B   S2A   VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM85  PH2E  S2B   VSS   VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM86  PH2E  S2B   VDD   VDD  sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PH2EB driver
XM87  T2A   Y2    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM88  T2A   Y2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM89  T2B   T2A   VSS   VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM90  T2B   T2A   VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM91  PH2EB T2B   VSS   VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM92  PH2EB T2B   VDD   VDD  sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends clkgen
