*------------------------------------------------------------------------------
* comparator_search.inc  trip-point search of a clocked comparator
*------------------------------------------------------------------------------
* The deck sets the coarse start (base), the nominal threshold, the tap names
* tapp and tapn, and the latch clock's node (clock) before this block runs.
.control
set num_threads=1
set xtrtol=7
save v(q) v(vdd) v($clock) v($tapp) v($tapn) i(vddc) i(vrp)

* Each pass holds its start for two periods, then raises the input by one
* step a period, and finds the first clock edge that latches a 1. The trip
* point lies between the levels at that edge and at the one before. Passes of
* 8, 1 and 0.25 mV steps reach 0.25 mV over a 96 mV range in 39 periods.

* coarse pass, 8 mV steps over 96 mV from base
let level = base
set level = $&level
alterparam start = $level
alterparam step = 8m
reset
tran 0.2n 5.85u 0 5n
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

* middle pass, 1 mV steps from 9 mV below the first coarse level of 1
if found = 1
  let edge  = floor((flip1 - 50n)/400n)
  let level = $level + (edge - 2)*8m - 9m
  set level = $&level
  alterparam start = $level
  alterparam step = 1m
  reset
  tran 0.2n 5.05u 0 5n
  let half  = v(vdd)[0]/2
  let tdone = 50n + 2*400n + 190n
  meas tran qlow2 find v(q) at=$&tdone
  meas tran flip2 when v(q)=$&half rise=1 from=$&tdone
  let found = 0
  if qlow2 < half
    if flip2 > tdone
      let found = 2
    end
  end
end

* fine pass, 0.25 mV steps from 1.5 mV below the first middle level of 1
if found = 2
  let edge  = floor((flip2 - 50n)/400n)
  let level = $level + (edge - 2)*1m - 1.5m
  set level = $&level
  alterparam start = $level
  alterparam step = 0.25m
  reset
  tran 0.2n 4.25u 0 5n
  let half  = v(vdd)[0]/2
  let tdone = 50n + 2*400n + 190n
  meas tran qlow3 find v(q) at=$&tdone
  meas tran flip3 when v(q)=$&half rise=1 from=$&tdone
  if qlow3 < half
    if flip3 > tdone
      let edge = floor((flip3 - 50n)/400n)
      let trip = $level + (edge - 2)*0.25m - 0.125m
      let offset = (trip - threshold)*1000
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
  let kick  = v($tapp) - v($tapn)
  meas tran rise3 when v(q)=$&half rise=1 from=$&edge3
  meas tran ck3 when v($clock)=$&half rise=1 from=$&pre3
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
  meas tran ck3 when v($clock)=$&half rise=1 from=$&pre3
  let slow = max($rise_ns - $clk_ns, fall3 - ck3)*1e9
  echo "decision_ns = $&slow"
end
.endc
