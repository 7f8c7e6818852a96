*------------------------------------------------------------------------------
* strongarm.sp  StrongARM comparator with reference pair and SR latch
*------------------------------------------------------------------------------
.subckt strongarm INP INN REFP REFN CLK Q QB VDD VSS wi=4 li=0.6
* wi and li size the four input devices. The later stages and the flash use
* a small pair: their redundancy covers a larger offset, and the tail's step
* through the gate capacitance kicks the input common mode down, which scales
* a dual-pair threshold by the ratio of the two pairs' overdrives.

* clocked tail
XM0   TAIL  CLK   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ tail: decision in 1.2 ns at ss for 1 mV

* signal and reference pairs
XM1   DP    INP   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W={wi} L={li} nf=1 ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}   $ lvt keeps both pairs conducting from 0.6 to 1.2 V; 8.0 mV sigma at tt
XM2   DP    REFN  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W={wi} L={li} nf=1 ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}
XM3   DN    INN   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W={wi} L={li} nf=1 ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}
XM4   DN    REFP  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W={wi} L={li} nf=1 ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}

* regenerative latch
XM5   LP    LN    DP    VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ W=4 L=0.5: latch term 2.7 mV of the stage-2 offset at ss (5.2 at W=2 L=0.3)
XM6   LN    LP    DN    VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7   LP    LN    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ latch PMOS: L=0.3 for matching
XM8   LN    LP    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
XM9   LP    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ reset: minimum size, light clock load
XM10  LN    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11  DP    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size: reset term 1.4 mV of the stage-2 offset at tt
XM12  DN    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers, identical load on LP and LN in every state
XM13  SET   LP    VSS   VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ buffers: skewed low against the losing side's dip, equal load on LP and LN
XM14  SET   LP    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15  RST   LN    VSS   VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16  RST   LN    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR SR latch
XM17  Q     RST   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NOR pull-downs
XM18  Q     QB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19  Q     QB    SQ    VDD  sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ NOR series PMOS, 3x for a fast Q edge
XM20  SQ    RST   VDD   VDD  sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM21  QB    SET   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22  QB    Q     VSS   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23  QB    Q     SQB   VDD  sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM24  SQB   SET   VDD   VDD  sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends strongarm
