*------------------------------------------------------------------------------
* bootstrap.sp  bootstrapped NMOS input switch
*------------------------------------------------------------------------------
.subckt bootstrap IN OUT PH PHB VDD VSS

*==============================================================================
* Switch and boost capacitor
*==============================================================================
* input switch
XM1   OUT    G      IN     VSS  sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58       $ switch: 0.08 mV tracking error at ss, 85 C

* boost capacitor, charged to VDD while PH is low
XC1   TOP    BOT   sky130_fd_pr__cap_mim_m3_1 W=21.0 L=21.0                                                    $ 0.9 pF: overdrive 1.60 V at ss against the gate load
XM2   TOP    G      VDD    TOP  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ recharges TOP to VDD, n-well on TOP
XM3   BOT    GROUND VSS    VSS  sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ W=10: BOT dips at most 35 mV below VSS while G charges at turn-on
XC2   BOT    VSS   sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85                                                    $ 50 fF: steadies BOT while it floats between pass gate and XM3

* bottom plate to IN while PH is high
XM4   BOT    PASSN  IN     VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ plain VDD drive, so it opens on logic and not on G
XM5   BOT    PASSP  IN     VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ W=8: BOT settles near 1 V at ss, 0 C, where XM4 has no drive

* TOP to the gate while PH is high
XM6   G      SEL    TOP    TOP  sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ TOP to the gate, n-well on TOP
XM7   SEL    LINK   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds XM6 off while PH is low
XM8   SEL    LINK   BOT    VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ SEL to BOT once the pass gate is on

* gate discharge into BOT, cascoded against VIN + VDD
XM9   G      VDD    CAS    VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ cascode; W=4 with XM10 so G follows BOT down at turn-off
XM10  CAS    DISCH  BOT    VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ to BOT, not VSS: CAS never falls below BOT while G is high
XM11  VDD    PH     CAS    VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ precharges G through XM9 before BOT lifts TOP, so TOP - G stays in limit

*==============================================================================
* Sequencer
*==============================================================================
* BOT is never tied to IN and VSS at once. Each step waits in logic on the one
* before: at turn-on DISCH, GROUND, PASSN, PASSP and LINK, at turn-off the
* reverse. The gate discharges into BOT instead of VSS, so the cascode source
* is never pulled to VSS while G is still boosted.
* In each series stack the input that switches last sits at the output, so the
* inner node is not pumped past a rail.

* PASSP = NAND(PASSN, PH)
XM12  PASSP  PASSN  PASSX  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13  PASSX  PH     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14  PASSP  PASSN  VDD    VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15  PASSP  PH     VDD    VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LINK = not PASSP
XM16  LINK   PASSP  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17  LINK   PASSP  VDD    VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PASSN = not (GROUND or PASSP and PHB)
XM18  PASSN  GROUND VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM19  PASSN  PASSP  PASSY  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM20  PASSY  PHB    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21  PASSN  GROUND PASSZ  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up: a slow PASSN edge kicks PASSP less
XM22  PASSZ  PASSP  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM23  PASSZ  PHB    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DISCH = NOR(PH, PASSN)
XM24  DISCH  PH     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM25  DISCH  PASSN  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM26  DISCHX PH     VDD    VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM27  DISCH  PASSN  DISCHX VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GROUND = DISCH, two inverters later
XM28  DISCHB DISCH  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM29  DISCHB DISCH  VDD    VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30  GROUND DISCHB VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM31  GROUND DISCHB VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow rise: BOT falls in 0.1 to 0.3 ns, so G keeps up through XM6 and XM9

* estimated parasitics: boost-cap bottom plate, n-well of XM2 and XM6
CX    BOT    VSS  25f
CY    TOP    VSS  15f

.ends bootstrap
