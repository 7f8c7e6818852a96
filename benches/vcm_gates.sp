vcm_gates: time constants of the VCM resets and the loop switches
*------------------------------------------------------------------------------
* vcm_gates.sp  VCM resets and loop switches on their loads
*------------------------------------------------------------------------------
* Each plain reset closes on a node held 50 mV above VCM and loaded as in its
* stage. The figure is the time to fall to 1/e of the first difference.
.include $ROOT/analog/gates.sp

VDD vdd 0 {vdd}
VCMS vcms 0 0.9
RVCM vcms vcm 20
VEN en 0 PWL(0 0 10n 0 10.2n {vdd})
VENB enb 0 PWL(0 {vdd} 10n {vdd} 10.2n 0)

*==============================================================================
* Plain resets
*==============================================================================
*--- loads, MIM at 2 fF/um2 ---------------------------------------------------
* stage-2 top plate 0.8 pF, stage-2 output 0.2 pF (cell 3 amplifying),
* 1.5-bit cell top plate 0.13 pF and output 0.09 pF
XL1 n1 0 sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85
XL2 n2 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XL3 n3 0 sky130_fd_pr__cap_mim_m3_1 W=7.92 L=7.92
XL4 n4 0 sky130_fd_pr__cap_mim_m3_1 W=6.56 L=6.56

*--- gates as drawn in the stages ----------------------------------------------
XG1 n1 vcm en enb vdd 0 tgate wn=8 wp=16
XG2 n2 vcm en enb vdd 0 tgate wn=4 wp=8
XG3 n3 vcm en enb vdd 0 tgate wn=2 wp=4
XG4 n4 vcm en enb vdd 0 tgate wn=2 wp=4

*==============================================================================
* Loop switches, on-resistance
*==============================================================================
* Each switch inside a hold-phase loop passes 10 mV with its gate at the rail
* that its static driver gives. level is the voltage of both terminals.
VLEVEL level 0 0.9
VRPS vrp 0 1.2
VRNS vrn 0 0.6

* stage-2 sampling-plate short (XSHORT), cell flip (XFLP) and Cs short (XMID)
VSHA sha level 5m
XSH sha shb vdd 0 vdd 0 tgate wn=24 wp=48
VSHB shb level -5m
VFLA fla level 5m
XFL fla flb vdd 0 vdd 0 tgate wn=12 wp=24
VFLB flb level -5m
VMIA mia level 5m
XMI mia mib vdd 0 vdd 0 tgate wn=6 wp=12
VMIB mib level -5m

* reference switches on VRP of the stage-2 sub-DAC (XU0P) and of the cell
* (XUP), and on VRN of both (XD0P, XDP)
VUPA upa vrp 5m
XUP upa upb 0 vdd psw wp=1
VUPB upb vrp -5m
VCUA cua vrp 5m
XCU cua cub 0 vdd psw wp=2
VCUB cub vrp -5m
VDNA dna vrn 5m
XDN dna dnb vdd 0 nsw wn=0.5
VDNB dnb vrn -5m

*==============================================================================
* Loop switches, plate capacitance
*==============================================================================
* Each plate is driven at its hold-phase level with every switch on it open.
* The far plates of the units sit on a top plate, an AC ground in the loop.

*--- stage-2 sampling plate, 16 x 20 fF --------------------------------------
VCSB csb 0 0.9 AC 1
XCSB1 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB2 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB3 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB4 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB5 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB6 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB7 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB8 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB9 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB10 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB11 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB12 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB13 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB14 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB15 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCSB16 csb 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
CPSB csb 0 20f
XCSBI csb vcm 0 vdd vdd 0 tgate wn=2 wp=4
XCSBS csb vcm 0 vdd vdd 0 tgate wn=24 wp=48

*--- stage-2 sub-DAC plate, 2 x 20 fF ----------------------------------------
VCDA cda 0 1.2 AC 1
XCDA1 cda 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XCDA2 cda 0 sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
CPDA cda 0 3f
XCDAU cda vrp vdd vdd psw wp=1
XCDAD cda vrn 0 0 nsw wn=0.5

*--- cell feedback plate, 2 x 25 fF -------------------------------------------
VCFL cfl 0 0.9 AC 1
XCFL1 cfl 0 sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCFL2 cfl 0 sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
CPFL cfl 0 4f
XCFLI cfl vcm 0 vdd vdd 0 tgate wn=0.5 wp=1
XCFLF cfl vcm 0 vdd vdd 0 tgate wn=12 wp=24

*--- cell sampling plate, 2 x 25 fF -------------------------------------------
VCCS ccs 0 0.9 AC 1
XCCS1 ccs 0 sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCCS2 ccs 0 sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
CPCS ccs 0 4f
XCCSI ccs vcm 0 vdd vdd 0 tgate wn=0.5 wp=1
XCCSM ccs vcm 0 vdd vdd 0 tgate wn=6 wp=12
XCCSU ccs vrp vdd vdd psw wp=2
XCCSD ccs vrn 0 0 nsw wn=0.5

.ic v(n1)=0.95 v(n2)=0.95 v(n3)=0.95 v(n4)=0.95
.options klu method=gear reltol=1e-4
.control
set num_threads=1
set xtrtol=7
set complete = 1

*--- plain resets ---------------------------------------------------------------
tran 0.05n 200n 0 0.5n uic
let level = 0.9 + 0.05*exp(-1)
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
meas tran t1 when v(n1)=$&level fall=1 from=10n
meas tran t2 when v(n2)=$&level fall=1 from=10n
meas tran t3 when v(n3)=$&level fall=1 from=10n
meas tran t4 when v(n4)=$&level fall=1 from=10n
if t1 = 0 | t2 = 0 | t3 = 0 | t4 = 0
  set complete = 0
end
let rc1 = (t1 - 10.1n)*1e9
let rc2 = (t2 - 10.1n)*1e9
let rc3 = (t3 - 10.1n)*1e9
let rc4 = (t4 - 10.1n)*1e9
set stage2_top = $&rc1
set stage2_out = $&rc2
set cell_top = $&rc3
set cell_out = $&rc4

*--- loop switch resistance -------------------------------------------------------
* The flip passes the output (0.6 to 1.2 V). The shorts pass the sampled
* common mode, which the previous stage's CMFB holds within 20 mV of VCM.
dc vlevel 0.6 1.2 0.005
let r_short2 = 0.01/abs(i(vsha))
let r_flip = 0.01/abs(i(vfla))
let r_mid = 0.01/abs(i(vmia))
let r_up = 0.01/abs(i(vupa))
let r_cell_up = 0.01/abs(i(vcua))
let r_down = 0.01/abs(i(vdna))
let r_short2_max = 0
let r_flip_max = 0
let r_mid_max = 0
meas dc r_short2_max max r_short2 from=0.88 to=0.92
meas dc r_flip_max max r_flip
meas dc r_mid_max max r_mid from=0.88 to=0.92
if r_short2_max = 0 | r_flip_max = 0 | r_mid_max = 0
  set complete = 0
end
let r_ref2 = vecmax(r_up)
let r_ref = vecmax(r_cell_up)
if vecmax(r_down) > r_ref2
  let r_ref2 = vecmax(r_down)
end
if vecmax(r_down) > r_ref
  let r_ref = vecmax(r_down)
end
set r_short2 = $&r_short2_max
set r_flip = $&r_flip_max
set r_mid = $&r_mid_max
set r_ref2 = $&r_ref2
set r_ref = $&r_ref

*--- plate capacitance ------------------------------------------------------------
ac lin 1 1meg 1meg
let c_sample2 = abs(imag(i(vcsb))/(2*pi*1meg))
let c_dac2 = abs(imag(i(vcda))/(2*pi*1meg))
let c_feedback = abs(imag(i(vcfl))/(2*pi*1meg))
let c_sample = abs(imag(i(vccs))/(2*pi*1meg))

*--- figures ----------------------------------------------------------------------
* A short sees the two plates it joins in series.
if $complete
  let short2_rc = $r_short2*c_sample2/2*1e9
  let dac2_rc = $r_ref2*c_dac2*1e9
  let flip_rc = $r_flip*c_feedback*1e9
  let mid_rc = $r_mid*c_sample/2*1e9
  let ref_rc = $r_ref*c_sample*1e9
  let short2_kohm = $r_short2/1000
  let flip_kohm = $r_flip/1000
  let mid_kohm = $r_mid/1000
  let ref_kohm = $r_ref/1000
  let plate2_ff = c_sample2*1e15
  let feedback_ff = c_feedback*1e15
  let sample_ff = c_sample*1e15
  echo "stage2_top_rc_ns = $stage2_top"
  echo "stage2_out_rc_ns = $stage2_out"
  echo "cell_top_rc_ns = $cell_top"
  echo "cell_out_rc_ns = $cell_out"
  echo "stage2_short_kohm = $&short2_kohm"
  echo "stage2_sample_plate_ff = $&plate2_ff"
  echo "stage2_short_rc_ns = $&short2_rc"
  echo "stage2_dac_switch_rc_ns = $&dac2_rc"
  echo "cell_flip_kohm = $&flip_kohm"
  echo "cell_feedback_plate_ff = $&feedback_ff"
  echo "cell_flip_rc_ns = $&flip_rc"
  echo "cell_short_kohm = $&mid_kohm"
  echo "cell_sample_plate_ff = $&sample_ff"
  echo "cell_short_rc_ns = $&mid_rc"
  echo "cell_ref_switch_kohm = $&ref_kohm"
  echo "cell_ref_switch_rc_ns = $&ref_rc"
else
  echo "a reset crossing or a switch resistance was not found"
end
.endc
.end
