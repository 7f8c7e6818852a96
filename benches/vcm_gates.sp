vcm_gates: RC of the plain VCM reset gates on their loads
*------------------------------------------------------------------------------
* vcm_gates.sp  reset time constant of each plain VCM gate
*------------------------------------------------------------------------------
* Each gate closes on a node held 50 mV above VCM and loaded as in its stage.
* The figure is the time to fall to 1/e of the first difference.
.include $ROOT/analog/gates.sp

VDD vdd 0 {vdd}
VCMS vcms 0 0.9
RVCM vcms vcm 20
VEN en 0 PWL(0 0 10n 0 10.2n {vdd})
VENB enb 0 PWL(0 {vdd} 10n {vdd} 10.2n 0)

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

.ic v(n1)=0.95 v(n2)=0.95 v(n3)=0.95 v(n4)=0.95
.options klu method=gear reltol=1e-4
.control
set num_threads=1
set xtrtol=7
tran 0.05n 200n 0 0.5n uic
let level = 0.9 + 0.05*exp(-1)
meas tran t1 when v(n1)=$&level fall=1 from=10n
meas tran t2 when v(n2)=$&level fall=1 from=10n
meas tran t3 when v(n3)=$&level fall=1 from=10n
meas tran t4 when v(n4)=$&level fall=1 from=10n
let rc1 = (t1 - 10.1n)*1e9
let rc2 = (t2 - 10.1n)*1e9
let rc3 = (t3 - 10.1n)*1e9
let rc4 = (t4 - 10.1n)*1e9
echo "stage2_top_rc_ns = $&rc1"
echo "stage2_out_rc_ns = $&rc2"
echo "cell_top_rc_ns = $&rc3"
echo "cell_out_rc_ns = $&rc4"
.endc
.end
