*------------------------------------------------------------------------------
* bootstrap.sp  bootstrapped NMOS input switch
*------------------------------------------------------------------------------
.subckt bootstrap IN OUT PH PHB VDD VSS

* input switch
XM1   OUT   G     IN    VSS  sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ switch: 0.08 mV tracking error at ss, 85 C

* boost capacitor, charged to VDD while PH is low
XC1   TOP   BOT  sky130_fd_pr__cap_mim_m3_1 W=21.0 L=21.0   $ 0.9 pF: overdrive 1.59 V at ss against the gate load
XM2   TOP   G     VDD   TOP  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ recharges TOP to VDD, n-well on TOP
XM3   BOT   PHB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ BOT to VSS while PH is low

* boost path to the gate while PH is high
XM4   BOT   G     IN    VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ BOT to IN, gate boosted like XM1
XM5   G     SEL   TOP   TOP  sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ TOP to the gate, n-well on TOP
XM6   SEL   PH    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds XM5 off while PH is low
XM7   SEL   PH    BOT   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls SEL to BOT while PH is high
XM8   SEL   G     BOT   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge, cascoded against VIN + VDD
XM9   G     VDD   CAS   VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode: XM10 never sees VIN + VDD
XM10  CAS   PHB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gate off 0.44 ns after PH falls at ss, 85 C

* estimated parasitics: boost-cap bottom plate, n-well of XM2 and XM5
CX    BOT   VSS  25f
CY    TOP   VSS  15f

.ends bootstrap
