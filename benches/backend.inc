*------------------------------------------------------------------------------
* backend.inc  cell 5, cell 6 and flash decisions at known residues
*------------------------------------------------------------------------------
* Cell 5 samples one held input a cycle. Each input puts every comparator
* input 25 mV or more from its threshold, so the decisions are known. The
* logic reset presets the common mode for the first two cycles.
.include $ROOT/analog/gates.sp
.include $ROOT/analog/stage15.sp
.include $ROOT/analog/flash3.sp

.param tr=0.3u per=400n lead=3
.param t0={tr+(lead-1)*per+300n}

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

VCLK clks 0 PULSE(0 {vdd} {tr} 1n 1n 199n {per})
RCLK clks clk 50
VRST rsts 0 PWL(0 0 {tr+2*per} 0 {tr+2*per+1n} {vdd})
RRST rsts rstn 50

*--- cell 5 input, changed in the middle of each PH2 ---------------------------
* differential input (V): -0.45 -0.3 -0.2625 -0.2125 -0.195 -0.105 -0.0875
*                         -0.0375 0.0375 0.105 0.195 0.2625 0.3 0.45
.param v0=-0.45 v1=-0.3 v2=-0.2625 v3=-0.2125 v4=-0.195 v5=-0.105 v6=-0.0875
.param v7=-0.0375 v8=0.0375 v9=0.105 v10=0.195 v11=0.2625 v12=0.3 v13=0.45
VINP inps 0 PWL(0 0.9 {t0} 0.9 {t0+2n} {0.9+v0/2}
+ {t0+1*per} {0.9+v0/2} {t0+1*per+2n} {0.9+v1/2} {t0+2*per} {0.9+v1/2} {t0+2*per+2n} {0.9+v2/2}
+ {t0+3*per} {0.9+v2/2} {t0+3*per+2n} {0.9+v3/2} {t0+4*per} {0.9+v3/2} {t0+4*per+2n} {0.9+v4/2}
+ {t0+5*per} {0.9+v4/2} {t0+5*per+2n} {0.9+v5/2} {t0+6*per} {0.9+v5/2} {t0+6*per+2n} {0.9+v6/2}
+ {t0+7*per} {0.9+v6/2} {t0+7*per+2n} {0.9+v7/2} {t0+8*per} {0.9+v7/2} {t0+8*per+2n} {0.9+v8/2}
+ {t0+9*per} {0.9+v8/2} {t0+9*per+2n} {0.9+v9/2} {t0+10*per} {0.9+v9/2} {t0+10*per+2n} {0.9+v10/2}
+ {t0+11*per} {0.9+v10/2} {t0+11*per+2n} {0.9+v11/2} {t0+12*per} {0.9+v11/2} {t0+12*per+2n} {0.9+v12/2}
+ {t0+13*per} {0.9+v12/2} {t0+13*per+2n} {0.9+v13/2})
VINN inns 0 PWL(0 0.9 {t0} 0.9 {t0+2n} {0.9-v0/2}
+ {t0+1*per} {0.9-v0/2} {t0+1*per+2n} {0.9-v1/2} {t0+2*per} {0.9-v1/2} {t0+2*per+2n} {0.9-v2/2}
+ {t0+3*per} {0.9-v2/2} {t0+3*per+2n} {0.9-v3/2} {t0+4*per} {0.9-v3/2} {t0+4*per+2n} {0.9-v4/2}
+ {t0+5*per} {0.9-v4/2} {t0+5*per+2n} {0.9-v5/2} {t0+6*per} {0.9-v5/2} {t0+6*per+2n} {0.9-v6/2}
+ {t0+7*per} {0.9-v6/2} {t0+7*per+2n} {0.9-v7/2} {t0+8*per} {0.9-v7/2} {t0+8*per+2n} {0.9-v8/2}
+ {t0+9*per} {0.9-v8/2} {t0+9*per+2n} {0.9-v9/2} {t0+10*per} {0.9-v9/2} {t0+10*per+2n} {0.9-v10/2}
+ {t0+11*per} {0.9-v10/2} {t0+11*per+2n} {0.9-v11/2} {t0+12*per} {0.9-v11/2} {t0+12*per+2n} {0.9-v12/2}
+ {t0+13*per} {0.9-v12/2} {t0+13*per+2n} {0.9-v13/2})
RINP inps inp 200
RINN inns inn 200

*--- blocks -------------------------------------------------------------------
XCLK clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkd vdd 0 clkgen
XBIAS ibias vbn vbp vcn vcp vsn vsp vbcm vdd 0 bias
XLAD vrp vrn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
XS5 inp inn o5p o5n t6 t10 r5l r5h ph1 ph1b ph1e ph1eb ph2 ph2b
+ vrp vrn vcm vbn vbp vcn vcp vsn vsp vbcm rstn vdd 0 stage15
XS6 o5p o5n o6p o6n t6 t10 r6l r6h ph2 ph2b ph2e ph2eb ph1 ph1b
+ vrp vrn vcm vbn vbp vcn vcp vsn vsp vbcm rstn vdd 0 stage15
XS7 o6p o6n t1 t3 t5 t7 t9 t11 t13 t15 f0 f1 f2 f3 f4 f5 f6 ph1e vdd 0 flash3

* The latch clocks come through the clock generator's RC delays and make no
* breakpoint, so at reltol 1e-3 one step of 0.2 to 0.3 ns can cross a 0.12 ns
* latch edge and land a decision near its threshold on the wrong side.
.options klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.control
set num_threads=1
set xtrtol=7
tran 0.2n 8u 0 5n

* expected comparators tripped in each cell and in the flash
compose k5exp values 0 0 0 0 0 1 1 1 1 1 2 2 2 2
compose k6exp values 0 1 1 2 2 0 0 1 1 2 0 1 1 2
compose fexp  values 3 3 4 1 2 4 5 2 4 2 4 2 3 3

let out5 = v(o5p) - v(o5n)
let out6 = v(o6p) - v(o6n)
let half = 0.9
let errors = 0
let i = 0
while i < 14
  let c = 3 + i
  let t5 = 0.3u + c*400n + 300n
  let t6 = 0.3u + (c+1)*400n + 100n
  let tf = 0.3u + (c+1)*400n + 300n
  let ta5 = 0.3u + (c+1)*400n - 1n
  let ta6 = 0.3u + (c+1)*400n + 199n
  meas tran a5 find out5 at=$&ta5
  meas tran a6 find out6 at=$&ta6
  meas tran l5 find v(r5l) at=$&t5
  meas tran h5 find v(r5h) at=$&t5
  meas tran l6 find v(r6l) at=$&t6
  meas tran h6 find v(r6h) at=$&t6
  let k5 = (l5 gt half) + (h5 gt half)
  let k6 = (l6 gt half) + (h6 gt half)
  let flash = 0
  foreach node f0 f1 f2 f3 f4 f5 f6
    meas tran fb find v($node) at=$&tf
    let flash = flash + (fb gt half)
  end
  let e5 = k5exp[i]
  let e6 = k6exp[i]
  let ef = fexp[i]
  let wrong = (k5 ne e5) + (k6 ne e6) + (flash ne ef)
  let errors = errors + (wrong gt 0)
  echo "point $&i: tripped $&k5 $&k6 $&flash, expected $&e5 $&e6 $&ef; residues $&a5 $&a6"
  let i = i + 1
end
echo "wrong_points = $&errors"
.endc
