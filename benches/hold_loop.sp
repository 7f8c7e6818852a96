hold_loop: stage-1 core in its hold-phase loop
*------------------------------------------------------------------------------
* hold_loop.sp  stage-1 core loop gain in the hold phase
*------------------------------------------------------------------------------
.include $ROOT/analog/gates.sp
.include $ROOT/analog/bias.sp
.include $ROOT/analog/mdac1.sp

.include $ROOT/benches/hold_core.inc
.include $ROOT/benches/hold_loops.inc

.control
* figures, printed only when every crossing was found
if misses = 0
  let ugf_mhz = ugf/1e6
  echo "dc_gain_db = $&gain_db"
  echo "phase_margin_deg = $&pm_main"
  echo "unity_gain_mhz = $&ugf_mhz"
  echo "cm_phase_margin_deg = $&pm_cm"
else
  echo "$&misses loop gains found no unity crossing"
end
.endc
.end
