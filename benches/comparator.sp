comparator offset at the stage-1 +Vref/8 threshold
*------------------------------------------------------------------------------
* comparator.sp  stage-1 comparator trip point on its ladder taps
*------------------------------------------------------------------------------

.param period = 400n
.param first  = 50n
.param start  = 27m
.param step   = 8m
.param vcm    = 0.9
.param tramp  = {first + 2*period}
.param tend   = {first + 200*period}
.param stop   = {start + 198*step}

* supply and references
VDD  VDD   0 {vdd}
VRP  RPS   0 1.2
VRN  RNS   0 0.6
RRP  RPS   VRP 20
RRN  RNS   VRN 20
XLAD VRP VRN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 0 ladder

* differential ramp, one step a period after three flat periods
VIP  IPS   0 PWL(0 {vcm+start/2} {tramp} {vcm+start/2} {tend} {vcm+stop/2})
VIN  INS   0 PWL(0 {vcm-start/2} {tramp} {vcm-start/2} {tend} {vcm-stop/2})
RIP  IPS   INP 50
RIN  INS   INN 50

* clock, rising edge at first + k period
VCK  CKS   0 PULSE(0 {vdd} {first-0.5n} 1n 1n {period/2-1n} {period})
RCK  CKS   CLK 50

VDDC VDDC  0 {vdd}
XDUT INP INN T9 T7 CLK Q QB VDDC 0 strongarm

* next stage: two inverters and a bridge on each output
XNQ1 QO1 Q  0   0   sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPQ1 QO1 Q  VDD VDD sky130_fd_pr__pfet_01v8 W=1.3  L=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
XNQ2 QO2 Q  0   0   sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPQ2 QO2 Q  VDD VDD sky130_fd_pr__pfet_01v8 W=1.3  L=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
XNB1 BO1 QB 0   0   sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPB1 BO1 QB VDD VDD sky130_fd_pr__pfet_01v8 W=1.3  L=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
XNB2 BO2 QB 0   0   sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPB2 BO2 QB VDD VDD sky130_fd_pr__pfet_01v8 W=1.3  L=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
CQ   Q     0 10f
CQB  QB    0 10f

* The default reltol leaves about 1 mV of error on the 0.9 V taps and inputs
* and put the nominal trip point 10 mV or more off, so it is tightened here.
.options klu num_threads=1 reltol=1e-4

.control
let base = 27m
let threshold = 75m
set tapp = t9
set tapn = t7
set clock = clk
.endc
.include $ROOT/benches/comparator_search.inc

.end
