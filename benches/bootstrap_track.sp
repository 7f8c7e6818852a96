bootstrapped switch tracking a full-scale 1.2 MHz sine
*------------------------------------------------------------------------------
* bootstrap_track.sp  bootstrap switch on the stage-1 sampling array
*------------------------------------------------------------------------------

.param period = 400n
.param first  = 50n
.param high   = 197n
.param fin    = 1.2meg

VDD  VDD   0 {vdd}

* input, 0.6 to 1.2 V through 50 ohm, steepest at the first sample
VSIG SIG   0 SIN(0.9 0.3 {fin} 0 0 80.5)
RSIG SIG   IN 50

* phases: PH high for 197 ns from first + k period, PHB its complement
VPH  PHS   0 PULSE(0 {vdd} {first-0.5n} 1n 1n {high-1n} {period})
VPHB PHBS  0 PULSE({vdd} 0 {first-0.5n} 1n 1n {high-1n} {period})
RPH  PHS   PH 50
RPHB PHBS  PHB 50

XDUT IN OUT PH PHB VDD 0 bootstrap

* sixteen 40 fF sampling halves, top plates on VCM
VCM  CMS   0 0.9
RCM  CMS   TP 20
XC1  TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2  TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC3  TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC4  TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC5  TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC6  TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC7  TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC8  TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC9  TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC10 TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC11 TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC12 TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC13 TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC14 TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC15 TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC16 TP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
* estimated bottom-plate and wiring parasitics
CPAR OUT   0 60f

.options klu num_threads=1 reltol=1e-4
* 1 ns largest step: the tracking error is read on a sub-ns gate edge
.tran 0.01n 5.25u 0 1n

.control
set num_threads=1
set xtrtol=7
run
let half = v(vdd)[0]/2
let edge = 0.95*v(vdd)[0]
let gs   = v(xdut.g) - v(in)
let go   = v(xdut.g) - v(out)
let err  = (v(out) - v(in))*1000

* twelve samples after one settled period, each taken as PH starts to fall
let worst = 0
let od    = 10
let toff  = 0
let k = 1
while k < 13
  let ton  = 50n + k*400n + 10n
  let tph  = 50n + k*400n + 150n
  meas tran tsam when v(ph)=$&edge fall=1 from=$&tph
  meas tran tmid when v(ph)=$&half fall=1 from=$&tph
  meas tran esam find err at=$&tsam
  meas tran gmin min gs from=$&ton to=$&tsam
  meas tran tcut when go=0.3 fall=1 from=$&tsam
  let worst = max(worst, abs(esam))
  let od    = min(od, gmin)
  let toff  = max(toff, (tcut - tmid)*1e9)
  let k = k + 1
end
echo "track_error_mv = $&worst"
echo "gate_overdrive_v = $&od"
echo "off_ns = $&toff"
.endc

.end
