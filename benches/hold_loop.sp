hold_loop: stage-1 core in its hold-phase loop
*------------------------------------------------------------------------------
* hold_loop.sp  stage-1 core loop gain in the hold phase
*------------------------------------------------------------------------------
.include $ROOT/analog/gates.sp
.include $ROOT/analog/mdac1.sp

*------------------------------------------------------------------------------
* Stage-2 load, one side
*------------------------------------------------------------------------------
.subckt stage2_load OUT VCM

* sampling array, 16 x 20 fF to a top plate at VCM
RLB OUT LB 100
XL1 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL2 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL3 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL4 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL5 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL6 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL7 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL8 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL9 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL10 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL11 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL12 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL13 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL14 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL15 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
XL16 LT LB sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01
RLT LT VCM 200

* comparators, reservoir, short switch, wiring
CCMP OUT 0 120f                                            $ six comparator inputs, estimate
XKR  OUT 0 sky130_fd_pr__cap_mim_m3_1 W=21 L=21            $ kick reservoir, 895 fF
CSH  OUT 0 38f                                             $ short-switch junctions, estimate at ss
CWIR OUT 0 294f                                            $ wiring and bottom plates, less mdac1's own 20 fF
.ends stage2_load

*------------------------------------------------------------------------------
* Supplies, references and bias
*------------------------------------------------------------------------------
.param voff=0

VDD  VDD  0 {vdd}
IB   VDD  IBIAS 20u
RIB  VDD  IBIAS 1Meg

VRPS VRPS 0 1.2
RRP  VRPS VRP 20
VRNS VRNS 0 0.6
RRN  VRNS VRN 20
VCMS VCMS 0 0.9
RCM  VCMS VCM 20

XBIAS IBIAS VBN VBP VCN VCP VSN VSP VBCM VDD 0 bias

*------------------------------------------------------------------------------
* Core at its hold-phase gate levels
*------------------------------------------------------------------------------
* Halves a on VRP and b on VRN. The sub-DAC holds the middle code: C0 to C3 of
* the P side on VRP and C4 to C7 on VRN, the N side the other way round.
XCORE BAP BBP B0AP B0BP BAN BBN B0AN B0BN
+ 0 VDD 0 0 VDD VDD 0 0 VDD VDD
+ 0 0 0 0 VDD VDD VDD VDD 0 0 0 0 VDD VDD VDD VDD
+ VDD VDD VDD VDD 0 0 0 0 VDD VDD VDD VDD 0 0 0 0
+ 0 VDD 0 VDD VDD 0 VDD 0
+ TOPP TOPN SUMP SUMN OAP OAN OUTP OUTN CMC CMC
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM VDD 0 mdac1

XLP OUTP VCM stage2_load
XLN OUTN VCM stage2_load

*------------------------------------------------------------------------------
* Loop breaks
*------------------------------------------------------------------------------
* differential: Tian probes between top plates and OTA inputs
VTP SUMP TOPP DC 0 AC 0
VTN SUMN TOPN DC 0 AC 0
ITP 0 TOPP DC 0 AC 0
ITN 0 TOPN DC 0 AC 0

* common mode: Tian probes at the OTA outputs
VOP OUTP OAP DC 0 AC 0
VON OUTN OAN DC 0 AC 0
IOP 0 OAP DC 0 AC 0
ION 0 OAN DC 0 AC 0

* Chokes set the operating point, because the top plates float in the hold
* phase: each top plate sits voff from its output, and CMC holds the charge
* that the CMFB settles to. The 1 TH chokes open far below every crossing.
VOFP OUTP LP {voff}
LP   LP   TOPP 1T
VOFN LN   OUTN {voff}
LN   LN   TOPN 1T
BCM  LC   0 V=0.5*(v(OUTP)+v(OUTN))-v(VCM)+v(VBCM)
LC   LC   CMC 1T

.control
set num_threads=1
save oap oan outp outn topp topn sump sumn i(vtp) i(vtn) i(vop) i(von)
let gain_db = 1000
let pm_main = 1000
let pm_cm = 1000
let ugf = 0
let misses = 0

* differential outputs of 0, +0.6 V and -0.6 V
foreach level 0 0.3 -0.3
  alterparam voff = $level
  reset

  * differential loop; the gain is read at 1 Hz, far below the first pole
  alter vtp acmag=1
  alter vtn acmag=1
  alter vtn acphase=180
  ac dec 20 1 10G
  set vrun = $curplot
  let tv = -(v(topp)-v(topn))/(v(sump)-v(sumn))
  let gain = abs((v(oap)-v(oan))/(v(sump)-v(sumn)))
  alter vtp acmag=0
  alter vtn acmag=0
  alter itp acmag=1
  alter itn acmag=1
  alter itn acphase=180
  ac dec 20 1 10G
  let ti = (2+i(vtp)-i(vtn))/(i(vtn)-i(vtp))
  let t = ({$vrun}.tv*ti-1)/({$vrun}.tv+ti+2)
  let tmag = abs(t)
  let tph = 180/pi*cph(t)
  let fu = 0
  let ph = -1000
  meas ac fu when tmag=1 fall=1
  meas ac ph find tph at=fu
  if fu > 0 & ph > -999
    let pm = 180+ph
    let a0 = 20*log10({$vrun}.gain[0])
    echo "level $level differential: gain $&a0 dB, unity $&fu Hz, margin $&pm deg"
    if pm < pm_main
      let pm_main = pm
    end
    if a0 < gain_db
      let gain_db = a0
    end
    if $level = 0
      let ugf = fu
    end
  else
    let misses = misses+1
  end
  alter itp acmag=0
  alter itn acmag=0

  * common-mode loop
  alter vop acmag=1
  alter von acmag=1
  alter von acphase=0
  ac dec 20 1 10G
  set vrun = $curplot
  let tv = -(v(oap)+v(oan))/(v(outp)+v(outn))
  alter vop acmag=0
  alter von acmag=0
  alter iop acmag=1
  alter ion acmag=1
  alter ion acphase=0
  ac dec 20 1 10G
  let ti = (2+i(vop)+i(von))/(-i(von)-i(vop))
  let t = ({$vrun}.tv*ti-1)/({$vrun}.tv+ti+2)
  let tmag = abs(t)
  let tph = 180/pi*cph(t)
  let fu = 0
  let ph = -1000
  meas ac fu when tmag=1 fall=1
  meas ac ph find tph at=fu
  if fu > 0 & ph > -999
    let pm = 180+ph
    echo "level $level common mode: unity $&fu Hz, margin $&pm deg"
    if pm < pm_cm
      let pm_cm = pm
    end
  else
    let misses = misses+1
  end
  alter iop acmag=0
  alter ion acmag=0
end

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
