* settle1  stage-1 residue settling to a full-scale step, stage 2 as load
*------------------------------------------------------------------------------
* settle1.sp  stage-1 settling bench
*------------------------------------------------------------------------------
.include $ROOT/analog/gates.sp
.include $ROOT/analog/mdac1.sp
.include $ROOT/analog/stage1.sp
.include $ROOT/analog/stage2.sp

*==============================================================================
* Timing
*==============================================================================
* RSTN is released after two cycles, as in the converter, and the step comes
* two cycles later, in the cycle of the converter's first conversion. After
* the preset the output common mode halves its distance to its settled level
* every cycle, and two cycles bring its change over the last cycle
* (cm_change_mv) under 2 mV at every corner, against about 3 mV after one cycle
* at ff and 85 C. Both readings come from one PH2, so what is left of that
* settling barely reaches error_pct: one cycle fewer moved it by under
* 0.00001% at ff and 85 C.
.param tr     = 0.3u
.param period = 400n
.param reset  = 2
.param lead   = 2
.param hold   = 1.5u
.param tstep  = {tr+(reset+lead)*period}

.csparam tstep  = {tstep}
.csparam period = {period}
.csparam hold   = {hold}
.csparam tstop  = {tstep+period/2+hold+50n}
.csparam half   = {vdd/2}

*==============================================================================
* Sources
*==============================================================================
*--- supply, references, bias --------------------------------------------------
VVDD  vdd  0 PWL(0 0 {tr} {vdd})
VRPS  vrps 0 1.2
RVRP  vrps vrp 20
VRNS  vrns 0 0.6
RVRN  vrns vrn 20
VCMS  vcms 0 0.9
RVCM  vcms vcm 20
IBIAS vdd  ibias PWL(0 0 {tr} 20u)
RBIAS vdd  ibias 1meg

*--- clock: normal cycles, then the step cycle's PH1 and a long PH2 ------------
VCLK clks 0 PULSE(0 {vdd} {tr} 1n 1n 199n {period} {reset+lead+1})
RCLK clks clk 50

*--- reset, released on a clock edge as in the converter -----------------------
VRST rsts 0 PWL(0 0 {tr+reset*period} 0 {tr+reset*period+1n} {vdd})
RRST rsts rstn 1k

*--- input: mid-scale, then plus full scale from the step cycle on -------------
VINP inps 0 PWL(0 0.9 {tstep} 0.9 {tstep+2n} 1.1975)
VINN inns 0 PWL(0 0.9 {tstep} 0.9 {tstep+2n} 0.6025)
RINP inps inp 50
RINN inns inn 50

*==============================================================================
* Blocks
*==============================================================================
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

*==============================================================================
* Analysis
*==============================================================================
* Against reltol 1e-4, reltol 1e-3 moved error_pct by 0.00002% at most at tt,
* ss and ff, each at 0 and 85 C.
.options klu method=gear reltol=1e-3 vntol=1e-6
.control
set num_threads=1
set xtrtol=7
save o1p o1n ph2
tran 0.2n $&tstop 0 5n
let residue = v(o1p) - v(o1n)
let common  = (v(o1p) + v(o1n))/2

* A failed meas leaves its vector as it was, so each starts at -9, a value
* no time or node voltage here can take.
let t_prior = -9
let t_last  = -9
let t_hold  = -9
let cm_prior = -9
let cm_last  = -9
let v_180 = -9
let v_mid = -9
let v_end = -9

*--- hold phases, from PH2 at the stages ---------------------------------------
let from = tstep - 2*period + 100n
meas tran t_prior when v(ph2)=$&half rise=1 td=$&from
let from = tstep - period + 100n
meas tran t_last when v(ph2)=$&half rise=1 td=$&from
let from = tstep + 100n
meas tran t_hold when v(ph2)=$&half rise=1 td=$&from

*--- output common mode in the last two cycles before the step -----------------
let at = t_prior + 180n
meas tran cm_prior find common at=$&at
let at = t_last + 180n
meas tran cm_last find common at=$&at

*--- residue 180 ns into the long PH2, and 1 us and 1.5 us into it -------------
let at = t_hold + 180n
meas tran v_180 find residue at=$&at
let at = t_hold + hold - 500n
meas tran v_mid find residue at=$&at
let at = t_hold + hold
meas tran v_end find residue at=$&at

*--- checks --------------------------------------------------------------------
let missing = (t_prior eq -9) + (t_last eq -9) + (t_hold eq -9)
let missing = missing + (cm_prior eq -9) + (cm_last eq -9)
let missing = missing + (v_180 eq -9) + (v_mid eq -9) + (v_end eq -9)
if missing > 0
  echo "error: $&missing measures found nothing"
  quit 1
end

* PH2 must rise within 50 ns of the clock's falling edge in the step cycle.
let delay = t_hold - tstep - period/2
if (delay lt 0) + (delay gt 50n) > 0
  echo "error: the long PH2 starts $&delay s after the clock falls"
  quit 1
end

* All six comparators trip here, so the residue is 4 x 0.595 - 3 x 0.6 V.
if abs(v_end - 0.58) > 10m
  echo "error: the residue settles to $&v_end V, not to the full-scale 0.58 V"
  quit 1
end

*--- figures -------------------------------------------------------------------
let error  = abs(v_180 - v_end)/1.2*100
let drift  = abs(v_mid - v_end)/1.2*100
let cm_err = (cm_last - 0.9)*1000
let cm_chg = (cm_last - cm_prior)*1000
echo "error_pct = $&error"
echo "residue_v = $&v_end"
echo "drift_pct = $&drift"
echo "cm_error_mv = $&cm_err"
echo "cm_change_mv = $&cm_chg"
.endc
.end
