* decision  stage-1 aperture skew, stage-2 kickback and residue at zero input
*------------------------------------------------------------------------------
* decision.sp  stage-1 and stage-2 decision error terms
*------------------------------------------------------------------------------
.include $ROOT/analog/gates.sp
.include $ROOT/analog/mdac1.sp
.include $ROOT/analog/stage1.sp
.include $ROOT/analog/stage2.sp

* Four lead-in cycles (the preset start-up takes two at tt and ff, four at
* ss), then five held inputs that put the stage-1 output near 0, +-150 and
* +-290 mV, then one ramp through the sampling instant at 4 V/us, the steepest
* slope of a 1.2 MHz input at -1 dBFS.
.param tr=0.3u per=400n slope=4e6
.param t4={tr+4*per} t9={tr+9*per}
.param tc={t9+197n}

*--- supply, references, bias -------------------------------------------------
VVDD vdd 0 PWL(0 0 {tr} {vdd})
VRPS vrps 0 1.2
RVRP vrps vrp 20
VRNS vrns 0 0.6
RVRN vrns vrn 20
VCMS vcms 0 0.9
RVCM vcms vcm 20
IBIAS vdd ibias PWL(0 0 {tr} 20u)
RBIAS vdd ibias 1meg

*--- clock and reset, as the logic drives them --------------------------------
VCLK clks 0 PULSE(0 {vdd} {tr} 1n 1n 199n {per})
RCLK clks clk 50
VRST rsts 0 PWL(0 0 {tr+2*per} 0 {tr+2*per+1n} {vdd})
RRST rsts rstn 1k

*--- input: held levels, then the ramp ------------------------------------------
* Each level is set 300 ns into the cycle before the one that samples it.
.param d4=0 d5=37.5m d6=-37.5m d7=72.5m d8=-72.5m
.param r0={-slope*40n} r1={slope*40n}
VIND ind 0 PWL(0 0
+ {t4-100n} 0      {t4-98n} {d4}
+ {t4+300n} {d4}   {t4+302n} {d5}
+ {t4+700n} {d5}   {t4+702n} {d6}
+ {t4+1100n} {d6}  {t4+1102n} {d7}
+ {t4+1500n} {d7}  {t4+1502n} {d8}
+ {t4+1900n} {d8}  {t4+1902n} {r0}
+ {tc-40n} {r0}    {tc+40n} {r1})
EINP inps vcms ind 0 0.5
EINN inns vcms ind 0 -0.5
RINP inps inp 50
RINN inns inn 50

*--- blocks -------------------------------------------------------------------
XCLK clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkd vdd 0 clkgen
XBIAS ibias vbn vbp vcn vcp vsn vsp vbcm vdd 0 bias
XLAD vrp vrn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
XS1 inp inn o1p o1n t3 t5 t7 t9 t11 t13
+ 0 0 0 0 0 0 0 0 0 0 0
+ r0 r1 r2 r3 r4 r5
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ vrp vrn vcm vbn vbp vcn vcp vsn vsp vbcm rstn vdd 0 stage1
XS2 o1p o1n o2p o2n t3 t5 t7 t9 t11 t13
+ 0 0 0 0 0 0 0 0 0 0 0
+ r6 r7 r8 r9 r10 r11
+ ph1 ph1b ph2 ph2b ph2e ph2eb
+ vrp vrn vcm vbn vbp vcn vcp vsn vsp vbcm rstn vdd 0 stage2

* stage 2's own sampling array and reservoirs load the stage-1 output; the
* 1.5-bit cell after stage 2 is left out, because nothing here reads o2
* reltol 1e-4, so that no step crosses a latch edge whole (as in backend)
.options klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.control
set num_threads=1
save vdd o1p o1n inps inns inp inn ph1e ph1b ph2 xs2.ckl
+ xs1.bap xs1.ban xs1.topp xs1.topn
tran 0.2n 4.35u 0 5n

* times below repeat tr and per as numbers: t4 = 1.9 us, tc = 4.097 us
let half = v(vdd)[length(v(vdd))-1]/2
let o1d  = v(o1p) - v(o1n)
let o1c  = (v(o1p) + v(o1n))/2
let src  = v(inps) - v(inns)
let pin  = v(inp) - v(inn)
let held = v(xs1.bap) - v(xs1.topp) - v(xs1.ban) + v(xs1.topn)
let failed = 0

* kickback on the stage-1 output, from the stage-2 latch to the end of the
* stage-1 hold phase
let kick_d = 0
let kick_c = 0
let cm_low = 10
let cm_high = -10
let cm_min = 10
let n = 0
while n < 5
  let from = 1.9u + n*400n + 300n
  meas tran tl when v(xs2.ckl)=$&half rise=1 from=$&from
  if tl < from
    let failed = 1
  end
  meas tran tf when v(ph2)=$&half fall=1 from=$&tl
  if tf < tl
    let failed = 1
  end
  let pre  = tl - 0.5n
  let post = tf
  meas tran d0 find o1d at=$&pre
  meas tran dmax max o1d from=$&tl to=$&post
  meas tran dmin min o1d from=$&tl to=$&post
  meas tran c0 find o1c at=$&pre
  meas tran cmax max o1c from=$&tl to=$&post
  meas tran cmin min o1c from=$&tl to=$&post
  let kick_d = max(kick_d, max(abs(dmax - d0), abs(dmin - d0)))
  let kick_c = max(kick_c, max(abs(cmax - c0), abs(cmin - c0)))
  let cm_low = min(cm_low, c0)
  let cm_high = max(cm_high, c0)
  let cm_min = min(cm_min, cmin)
  if n = 0
    let residue0 = d0
  end
  let n = n + 1
end

* aperture skew: each side's sampling instant, less its lag behind the source
let from = 4.097u - 20n
meas tran t_open when v(ph1e)=$&half fall=1 from=$&from
meas tran t_latch when v(ph1b)=$&half rise=1 from=$&from
meas tran s_open find src at=t_open
meas tran h_open find held at=t_open
meas tran s_latch find src at=t_latch
meas tran p_latch find pin at=t_latch
if t_open < from
  let failed = 1
end
if t_latch < from
  let failed = 1
end
let array_lag = (s_open - h_open)/4e6
let pin_lag = (s_latch - p_latch)/4e6
let skew = (t_latch - pin_lag) - (t_open - array_lag)

if failed = 0
  let skew_ns = skew*1e9
  let skew_mv = skew*4e6*1e3
  let array_lag_ns = array_lag*1e9
  let kick_diff_mv = kick_d*1e3
  let kick_cm_mv = kick_c*1e3
  let cm_low_v = cm_low
  let cm_high_v = cm_high
  let cm_min_v = cm_min
  let residue0_mv = residue0*1e3
  echo "skew_ns = $&skew_ns"
  echo "skew_mv = $&skew_mv"
  echo "array_lag_ns = $&array_lag_ns"
  echo "kick_diff_mv = $&kick_diff_mv"
  echo "kick_cm_mv = $&kick_cm_mv"
  echo "latch_cm_low_v = $&cm_low_v"
  echo "latch_cm_high_v = $&cm_high_v"
  echo "kicked_cm_min_v = $&cm_min_v"
  echo "residue0_mv = $&residue0_mv"
else
  echo "decision: an edge was not found"
end
.endc
.end
