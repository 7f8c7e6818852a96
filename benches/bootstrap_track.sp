bootstrapped switch: tracking, device stress and input current at turn-off
*------------------------------------------------------------------------------
* bootstrap_track.sp  bootstrap switch on the stage-1 sampling array
*------------------------------------------------------------------------------

.param period = 400n
.param first  = 50n
.param high   = 197n
.param fin    = 1.2meg

VDD  VDD   0 {vdd}
VSS  VSS   0 0

* phases: PH high for 197 ns from first + k period, PHB its complement
VPH  PHS   0 PULSE(0 {vdd} {first-0.5n} 1n 1n {high-1n} {period})
VPHB PHBS  0 PULSE({vdd} 0 {first-0.5n} 1n 1n {high-1n} {period})
RPH  PHS   PH 50
RPHB PHBS  PHB 50

* bottom-plate reset between phases, 2 ns clear of PH on both edges
VRS  RSS   0 PULSE({vdd} 0 {first-3.5n} 1n 1n {high+5n} {period})
VRSB RSBS  0 PULSE(0 {vdd} {first-3.5n} 1n 1n {high+5n} {period})
RRS  RSS   RS 50
RRSB RSBS  RSB 50

* references
VCM  CMS   0 0.9
VRP  RPS   0 1.2
VRN  RNS   0 0.6
RRP  RPS   VRP 20
RRN  RNS   VRN 20

*==============================================================================
* Tracking: full-scale sine into sixteen 40 fF halves
*==============================================================================
* input, 0.6 to 1.2 V through 50 ohm, steepest at the first sample
VSIG SIG   0 SIN(0.9 0.3 {fin} 0 0 80.5)
RSIG SIG   IN 50

XDUT IN OUT PH PHB VDD VSS bootstrap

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

* The array holds a sample between phases, so the run starts from one rather
* than from the 0 V that the operating point leaves on the floating plates.
.ic v(out)=1.196

*==============================================================================
* Stress: inputs at both ends of the range, seven units reset across the range
*==============================================================================
* 1.2 V in, bottom plates reset to VRN
VHI  HIS   0 1.2
RHI  HIS   INH 50
XHIGH INH OUTH PH PHB VDD VSS bootstrap
RCMH CMS   TPH 20
XH1  TPH OUTH sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XH2  TPH OUTH sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XH3  TPH OUTH sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XH4  TPH OUTH sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XH5  TPH OUTH sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XH6  TPH OUTH sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XH7  TPH OUTH sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
CPH  OUTH  0 16f
XRH  OUTH  RS   VRN  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ic v(outh)=0.6

* 0.6 V in, bottom plates reset to VRP
VLO  LOS   0 0.6
RLO  LOS   INL 50
XLOW INL OUTL PH PHB VDD VSS bootstrap
RCML CMS   TPL 20
XL1  TPL OUTL sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XL2  TPL OUTL sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XL3  TPL OUTL sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XL4  TPL OUTL sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XL5  TPL OUTL sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XL6  TPL OUTL sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XL7  TPL OUTL sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
CPL  OUTL  0 16f
XRL  OUTL  RSB  VRP  VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ic v(outl)=1.2

.options klu num_threads=1 reltol=1e-4
* 1 ns largest step: the tracking error is read on a sub-ns gate edge
.tran 0.01n 5.25u 0 1n

.control
set num_threads=1
set xtrtol=7
run
let half = v(vdd)[0]/2
let edge = 0.95*v(vdd)[0]
let missing = 0

*------------------------------------------------------------------------------
* Tracking
*------------------------------------------------------------------------------
* twelve samples after one settled period, each taken as PH starts to fall
let gs   = v(xdut.g) - v(in)
let go   = v(xdut.g) - v(out)
let err  = (v(out) - v(in))*1000
let worst = 0
let od    = 10
let toff  = 0
let k = 1
while k < 13
  let ton  = 50n + k*400n + 10n
  let tph  = 50n + k*400n + 150n
  foreach name tsam tmid tcut
    let $name = -1
  end
  foreach name esam gmin
    let $name = 1e30
  end
  meas tran tsam when v(ph)=$&edge fall=1 from=$&tph
  meas tran tmid when v(ph)=$&half fall=1 from=$&tph
  meas tran esam find err at=$&tsam
  meas tran gmin min gs from=$&ton to=$&tsam
  meas tran tcut when go=0.3 fall=1 from=$&tsam
  foreach name tsam tmid tcut
    if $name < 0
      let missing = missing + 1
    end
  end
  foreach name esam gmin
    if $name > 1e29
      let missing = missing + 1
    end
  end
  let worst = max(worst, abs(esam))
  let od    = min(od, gmin)
  let toff  = max(toff, (tcut - tmid)*1e9)
  let k = k + 1
end

*------------------------------------------------------------------------------
* Terminal voltages of every device over the whole run
*------------------------------------------------------------------------------
* The lists follow analog/bootstrap.sp (tests/test_bootstrap_bench.py checks
* them): drain, gate and source of each MOS, a leading dot for inner nets.
set devices = ( xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm9 xm10 xm11 xm12 xm13 xm14
+ xm15 xm16 xm17 xm18 xm19 xm20 xm21 xm22 xm23 xm24 xm25 xm26 xm27 xm28 xm29
+ xm30 xm31 )
set drains = ( out .top .bot .bot .bot .g .sel .sel .g .cas vdd .passp .passx
+ .passp .passp .link .link .passn .passn .passy .passn .passz .passz .disch
+ .disch .dischx .disch .dischb .dischb .ground .ground )
set gates = ( .g .g .ground .passn .passp .sel .link .link vdd .disch ph
+ .passn ph .passn ph .passp .passp .ground .passp phb .ground .passp phb ph
+ .passn ph .passn .disch .disch .dischb .dischb )
set sources = ( in vdd vss in in .top vdd .bot .cas .bot .cas .passx vss vdd
+ vdd vss vdd vss .passy vss .passz vdd vdd vss vss vdd .dischx vss vdd vss
+ vdd )
set switches = ( xdut xhigh xlow )
set inputs   = ( in inh inl )
set outputs  = ( out outh outl )

let stress = 0
set stressed = none
let i = 0
foreach switch $switches
  let i = i + 1
  set input = $inputs[$&i]
  set output = $outputs[$&i]
  let k = 0
  foreach device $devices
    let k = k + 1
    set nodes = ( )
    foreach terminal $drains[$&k] $gates[$&k] $sources[$&k]
      set node = $switch$terminal
      strcmp other $terminal in
      if $other = 0
        set node = $input
      end
      strcmp other $terminal out
      if $other = 0
        set node = $output
      end
      foreach rail ph phb vdd vss
        strcmp other $terminal $rail
        if $other = 0
          set node = $rail
        end
      end
      set nodes = ( $nodes $node )
    end
    let vgs = vecmax(abs(v($nodes[2]) - v($nodes[3])))
    let vgd = vecmax(abs(v($nodes[2]) - v($nodes[1])))
    let vds = vecmax(abs(v($nodes[1]) - v($nodes[3])))
    if vgs > stress
      let stress = vgs
      set stressed = "$device of $switch, gate to source"
    end
    if vgd > stress
      let stress = vgd
      set stressed = "$device of $switch, gate to drain"
    end
    if vds > stress
      let stress = vds
      set stressed = "$device of $switch, drain to source"
    end
  end
end
echo "largest terminal voltage: $&stress V, $stressed"

*------------------------------------------------------------------------------
* Input current at turn-off
*------------------------------------------------------------------------------
* Current from each input source in the 20 ns from PH starting to fall. A path
* from IN to a rail shows as a peak and a charge above the switch's own
* channel charge (XM1 alone puts 40 to 50 fC into IN).
let current = 0
let charge = 0
let i = 0
foreach source sig his los
  let i = i + 1
  set input = $inputs[$&i]
  let iin = (v($source) - v($input))/50
  let k = 1
  while k < 13
    let t1 = 50n + k*400n + 196n
    let t2 = t1 + 20n
    foreach name ipeak ilow qin
      let $name = 1e30
    end
    meas tran ipeak max iin from=$&t1 to=$&t2
    meas tran ilow min iin from=$&t1 to=$&t2
    meas tran qin integ iin from=$&t1 to=$&t2
    foreach name ipeak ilow qin
      if $name > 1e29
        let missing = missing + 1
      end
    end
    let current = max(current, max(abs(ipeak), abs(ilow))*1e6)
    let charge  = max(charge, abs(qin)*1e15)
    let k = k + 1
  end
end

*------------------------------------------------------------------------------
* Figures, only when every measure ran
*------------------------------------------------------------------------------
echo "measures_failed = $&missing"
if missing = 0
  echo "track_error_mv = $&worst"
  echo "gate_overdrive_v = $&od"
  echo "off_ns = $&toff"
  echo "stress_v = $&stress"
  echo "off_input_ua = $&current"
  echo "off_input_fc = $&charge"
end
.endc

.end
