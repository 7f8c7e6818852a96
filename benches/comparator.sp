comparator offset at the stage-1 +Vref/8 threshold
*------------------------------------------------------------------------------
* comparator.sp  stage-1 comparator trip point on its ladder taps
*------------------------------------------------------------------------------

.param period = 400n
.param first  = 50n
.param start  = 27m
.param step   = 2m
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
set num_threads=1
set xtrtol=7
save v(q) v(vdd) v(clk) v(t9) v(t7) i(vddc) i(vrp)

* coarse pass, 2 mV steps from 27 to 123 mV
tran 0.2n 20.45u 0 5n
let half  = v(vdd)[0]/2
let tdone = 50n + 2*400n + 190n
let ladder = -i(vrp)[0]*1e6
echo "ladder_ua = $&ladder"
meas tran qlow1 find v(q) at=$&tdone
meas tran flip1 when v(q)=$&half rise=1 from=$&tdone
let found = 0
if qlow1 < half
  if flip1 > tdone
    let found = 1
  end
end

* fine pass, 0.25 mV steps from 3 mV below the first coarse decision of 1
if found = 1
  let edge  = floor((flip1 - 50n)/400n)
  let fine  = 27m + (edge - 2)*2m - 3m
  set fine = $&fine
  alterparam start = $fine
  alterparam step = 0.25m
  reset
  tran 0.2n 7.65u 0 5n
  let half  = v(vdd)[0]/2
  let tdone = 50n + 2*400n + 190n
  meas tran qlow2 find v(q) at=$&tdone
  meas tran flip2 when v(q)=$&half rise=1 from=$&tdone
  if qlow2 < half
    if flip2 > tdone
      let edge = floor((flip2 - 50n)/400n)
      let trip = $fine + (edge - 2)*0.25m - 0.125m
      let offset = (trip - 75m)*1000
      echo "offset_mv = $&offset"
      set trip = $&trip
    end
  end
end

* decision time, 1 mV either side of the trip point
if $?trip
  let low = $trip - 1m
  alterparam start = $&low
  alterparam step = 2m
  reset
  tran 0.2n 1.65u 0 5n
  let half  = v(vdd)[0]/2
  let edge3 = 50n + 3*400n
  let pre3  = edge3 - 10n
  let kick3 = edge3 + 20n
  let tap3  = edge3 + 190n
  let end3  = edge3 + 390n
  let kick  = v(t9) - v(t7)
  meas tran rise3 when v(q)=$&half rise=1 from=$&edge3
  meas tran ck3 when v(clk)=$&half rise=1 from=$&pre3
  meas tran kickmax max kick from=$&edge3 to=$&kick3
  meas tran kickmin min kick from=$&edge3 to=$&kick3
  meas tran kickbase find kick at=$&pre3
  meas tran kickend find kick at=$&tap3
  meas tran charge integ i(vddc) from=$&pre3 to=$&end3
  set rise_ns = "$&rise3"
  set clk_ns = "$&ck3"
  let spread = max(abs(kickmax - kickbase), abs(kickmin - kickbase))*1000
  let tail = abs(kickend - kickbase)*1e6
  let power = -charge*v(vdd)[0]*2.5e6*1e6
  echo "kickback_mv = $&spread"
  echo "kickback_190ns_uv = $&tail"
  echo "power_uw = $&power"

  let high = $trip + 1m
  alterparam start = $&high
  alterparam step = -2m
  reset
  tran 0.2n 1.65u 0 5n
  let half  = v(vdd)[0]/2
  let edge3 = 50n + 3*400n
  let pre3  = edge3 - 10n
  meas tran fall3 when v(q)=$&half fall=1 from=$&edge3
  meas tran ck3 when v(clk)=$&half rise=1 from=$&pre3
  let slow = max($rise_ns - $clk_ns, fall3 - ck3)*1e9
  echo "decision_ns = $&slow"
end
.endc

.end
