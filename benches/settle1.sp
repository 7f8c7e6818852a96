* settle1  stage-1 residue settling to a full-scale step, stage 2 as load
*------------------------------------------------------------------------------
* settle1.sp  stage-1 settling bench
*------------------------------------------------------------------------------
* Four normal cycles after a 0.3 us supply ramp, then cycle A with a
* full-scale input whose residue is read 180 ns into PH2, then cycle B with the
* same input and a 1.5 us PH2 whose end gives the value the same circuit
* settles to. The tran stop (4.05 us) is tb + 1.75 us.
.include $ROOT/analog/gates.sp
.include $ROOT/analog/mdac1.sp
.include $ROOT/analog/stage1.sp
.include $ROOT/analog/stage2.sp

.param tr=0.3u per=400n
.param ta={tr+4*per} tb={tr+5*per}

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

*--- clock: normal cycles, then a 1.5 us low phase -----------------------------
VCLK clks 0 PWL(0 0 {tr} 0 {tr+1n} {vdd}
+ {tr+0*per+200n} {vdd} {tr+0*per+201n} 0 {tr+1*per} 0 {tr+1*per+1n} {vdd}
+ {tr+1*per+200n} {vdd} {tr+1*per+201n} 0 {tr+2*per} 0 {tr+2*per+1n} {vdd}
+ {tr+2*per+200n} {vdd} {tr+2*per+201n} 0 {tr+3*per} 0 {tr+3*per+1n} {vdd}
+ {tr+3*per+200n} {vdd} {tr+3*per+201n} 0 {ta} 0 {ta+1n} {vdd}
+ {ta+200n} {vdd} {ta+201n} 0 {tb} 0 {tb+1n} {vdd}
+ {tb+200n} {vdd} {tb+201n} 0)
RCLK clks clk 50

*--- input: mid-scale, then plus full scale for cycles A and B ------------------
VINP inps 0 PWL(0 0.9 {ta-100n} 0.9 {ta-98n} 1.1975)
VINN inns 0 PWL(0 0.9 {ta-100n} 0.9 {ta-98n} 0.6025)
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
+ vrp vrn vcm vbn vbp vcn vcp vsn vsp vbcm vdd vdd 0 stage1
XS2 o1p o1n o2p o2n t3 t5 t7 t9 t11 t13
+ 0 0 0 0 0 0 0 0 0 0 0
+ r6 r7 r8 r9 r10 r11
+ ph1 ph1b ph2 ph2b ph2e ph2eb
+ vrp vrn vcm vbn vbp vcn vcp vsn vsp vbcm vdd vdd 0 stage2

.options klu method=gear reltol=1e-4 vntol=1e-6
.control
set num_threads=1
set xtrtol=7
save o1p o1n ph2
tran 0.2n 4.05u 0 5n
let residue = v(o1p) - v(o1n)
meas tran t_a when v(ph2)=0.85 rise=1 td=1.95u
meas tran t_b when v(ph2)=0.85 rise=1 td=2.35u
let at_a = t_a + 180n
let at_b = t_b + 180n
let end_b = t_b + 1.45u
meas tran v_a find residue at=$&at_a
meas tran v_b find residue at=$&at_b
meas tran v_end find residue at=$&end_b
let error_a = abs(v_a - v_end) / 1.2 * 100
let error_b = abs(v_b - v_end) / 1.2 * 100
echo "residue_v = $&v_end"
echo "error_pct = $&error_a"
echo "error_b_pct = $&error_b"
.endc
.end
