stage-2 comparator offset at its outermost threshold
*------------------------------------------------------------------------------
* comparator2.sp  stage-2 comparator trip point at +5Vref/8
*------------------------------------------------------------------------------
.include $ROOT/analog/gates.sp

.param period = 400n
.param first  = 50n
.param start  = 327m
.param step   = 8m
.param cm     = 0.9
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
VIP  IPS   0 PWL(0 {cm+start/2} {tramp} {cm+start/2} {tend} {cm+stop/2})
VIN  INS   0 PWL(0 {cm-start/2} {tramp} {cm-start/2} {tend} {cm-stop/2})
RIP  IPS   INP 50
RIN  INS   INN 50

* kick reservoirs of stage 2
XKRP INP   0 sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XKRN INN   0 sky130_fd_pr__cap_mim_m3_1 W=21 L=21

* PH2E falls at first + k period, and the latch clock CKL rises
VCK  CKS   0 PULSE({vdd} 0 {first-0.5n} 1n 1n {period/2-1n} {period})
RCK  CKS   PH2E 50

* The offset depends on the latch edge through the reset devices on DP and
* DN, so the latch is clocked through stage 2's own inverter and six tails.
* From the 1 ns bench edge it gets 0.37 ns (10 to 90%), against 0.23 ns in
* stage 2 at ss. The five other comparators stay separate instances, each at
* its own threshold: one instance of multiplicity 5 regenerates as one and
* moved every offset by -3.25 to -4.25 mV.
XCK  PH2E CKL VDD 0 inv wn=2 wp=4

VDDC VDDC  0 {vdd}
XDUT  INP INN T13 T3  CKL Q  QB  VDDC 0 strongarm wi=2 li=1
XCMP1 INP INN T3  T13 CKL R0 QB1 VDD  0 strongarm wi=2 li=1
XCMP2 INP INN T5  T11 CKL R1 QB2 VDD  0 strongarm wi=2 li=1
XCMP3 INP INN T7  T9  CKL R2 QB3 VDD  0 strongarm wi=2 li=1
XCMP4 INP INN T9  T7  CKL R3 QB4 VDD  0 strongarm wi=2 li=1
XCMP5 INP INN T11 T5  CKL R4 QB5 VDD  0 strongarm wi=2 li=1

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
let base = 327m
let threshold = 375m
set tapp = t13
set tapn = t3
set clock = ckl
.endc
.include $ROOT/benches/comparator_search.inc

.end
