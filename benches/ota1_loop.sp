ota1_loop: stage-1 OTA hold-phase loop gains
*------------------------------------------------------------------------------
* ota1_loop.sp  stage-1 OTA loop gains in the hold phase
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Capacitor network
*------------------------------------------------------------------------------
.subckt unit_sw TOP REF
XC TOP B sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
RS B REF 180   $ switch and reference wiring
CB B 0 1f      $ bottom plate and switch junction, estimate
.ends unit_sw

.subckt hold_side TOP OUT VRP VRN VCM

* feedback, 4 x 40 fF
XF1 TOP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XF2 TOP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XF3 TOP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XF4 TOP OUT sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
CFB OUT 0 4f   $ bottom plates, estimate

* sampling halves, 16 x 40 fF
XS1 TOP VRP unit_sw
XS2 TOP VRN unit_sw
XS3 TOP VRP unit_sw
XS4 TOP VRN unit_sw
XS5 TOP VRP unit_sw
XS6 TOP VRN unit_sw
XS7 TOP VRP unit_sw
XS8 TOP VRN unit_sw
XS9 TOP VRP unit_sw
XS10 TOP VRN unit_sw
XS11 TOP VRP unit_sw
XS12 TOP VRN unit_sw
XS13 TOP VRP unit_sw
XS14 TOP VRN unit_sw
XS15 TOP VRP unit_sw
XS16 TOP VRN unit_sw

* sub-DAC, 16 x 40 fF
XD1 TOP VRP unit_sw
XD2 TOP VRP unit_sw
XD3 TOP VRP unit_sw
XD4 TOP VRP unit_sw
XD5 TOP VRP unit_sw
XD6 TOP VRP unit_sw
XD7 TOP VRP unit_sw
XD8 TOP VRP unit_sw
XD9 TOP VRN unit_sw
XD10 TOP VRN unit_sw
XD11 TOP VRN unit_sw
XD12 TOP VRN unit_sw
XD13 TOP VRN unit_sw
XD14 TOP VRN unit_sw
XD15 TOP VRN unit_sw
XD16 TOP VRN unit_sw

CTOP TOP 0 62f   $ top-plate wiring and its join to the OTA input, as in mdac1

* next stage, 16 x 20 fF to a node at VCM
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
CCMP OUT 0 120f   $ six comparator inputs, estimate
XKR OUT 0 sky130_fd_pr__cap_mim_m3_1 W=21 L=21   $ stage-2 kick reservoir
CSH OUT 0 38f   $ stage-2 short switch junctions, estimate at ss
CWIR OUT 0 310f   $ wiring and array bottom plates, estimate
.ends hold_side

*------------------------------------------------------------------------------
* Supplies, references and phases
*------------------------------------------------------------------------------
.param voff=0

VDD VDD 0 {vdd}
IB VDD IBIAS 20u
RIB VDD IBIAS 1Meg

VRPS VRPS 0 1.2
RRP VRPS VRP 20
VRNS VRNS 0 0.6
RRN VRNS VRN 20
VCMS VCMS 0 0.9
RCM VCMS VCM 20

* amplifying phase held
VPHA PHAS 0 0
RPHA PHAS PHA 50
VPHAB PHABS 0 {vdd}
RPHAB PHABS PHAB 50
VPHB PHBS 0 {vdd}
RPHB PHBS PHB 50
VPHBB PHBBS 0 0
RPHBB PHBBS PHBB 50

XBIAS IBIAS VBN VBP VCN VCP VSN VSP VBCM VDD 0 bias

*------------------------------------------------------------------------------
* Loop A: the OTA cell, differential and common-mode probes at its outputs
*------------------------------------------------------------------------------
XOTA INPA INNA OUTPAO OUTNAO CMCA VBN VBP VCN VCP VSN VSP VDD 0 ota_fc scale=1

* Tian probes: series sources toward the network, currents into the OTA side
VTPA OUTPA OUTPAO DC 0 AC 0
VTNA OUTNA OUTNAO DC 0 AC 0
ITPA 0 OUTPAO DC 0 AC 0
ITNA 0 OUTNAO DC 0 AC 0

XSPA INNA OUTPA VRP VRN VCM hold_side
XSNA INPA OUTNA VRP VRN VCM hold_side
XCMA OUTPA OUTNA VCM VBCM CMCA PHA PHAB PHB PHBB VDD 0 cmfb_sc

* operating point: the top plates sit voff from the outputs and CMC holds the
* charge the CMFB settles to; the 1 TH chokes open far below every crossing
VOPA OUTPA LPA {voff}
LPA LPA INNA 1T
VONA LNA OUTNA {voff}
LNA LNA INPA 1T
BCMA LCA 0 V=0.5*(v(OUTPA)+v(OUTNA))-v(VCM)+v(VBCM)
LCA LCA CMCA 1T

*------------------------------------------------------------------------------
* Loop B: the same OTA assembled from its parts, probes at the booster outputs
*------------------------------------------------------------------------------
XMAIN INPB INNB OUTPB OUTNB CMCB GNPB GNNB GPPB GPNB SNPB SNNB SPPB SPNB VBN VBP VDD 0 ota_fc_main scale=1
XBNP SNPB VSN GNPO VBN VBP VCN VDD 0 ota_fc_boostn scale=1
XBNN SNNB VSN GNNO VBN VBP VCN VDD 0 ota_fc_boostn scale=1
XBPP SPPB VSP GPPO VBN VBP VCP VDD 0 ota_fc_boostp scale=1
XBPN SPNB VSP GPNO VBN VBP VCP VDD 0 ota_fc_boostp scale=1

* Tian probes between each booster output and its cascode gate
VBNP GNPB GNPO DC 0 AC 0
IBNP 0 GNPO DC 0 AC 0
VBNN GNNB GNNO DC 0 AC 0
IBNN 0 GNNO DC 0 AC 0
VBPP GPPB GPPO DC 0 AC 0
IBPP 0 GPPO DC 0 AC 0
VBPN GPNB GPNO DC 0 AC 0
IBPN 0 GPNO DC 0 AC 0

XSPB INNB OUTPB VRP VRN VCM hold_side
XSNB INPB OUTNB VRP VRN VCM hold_side
XCMB OUTPB OUTNB VCM VBCM CMCB PHA PHAB PHB PHBB VDD 0 cmfb_sc

* operating point: the top plates sit voff from the outputs and CMC holds the
* charge the CMFB settles to; the 1 TH chokes open far below every crossing
VOPB OUTPB LPB {voff}
LPB LPB INNB 1T
VONB LNB OUTNB {voff}
LNB LNB INPB 1T
BCMB LCB 0 V=0.5*(v(OUTPB)+v(OUTNB))-v(VCM)+v(VBCM)
LCB LCB CMCB 1T


.control
save outpao outnao outpa outna inpa inna i(vtpa) i(vtna) gnpo gnno gppo gpno gnpb gnnb gppb gpnb i(vbnp) i(vbnn) i(vbpp) i(vbpn)
let gain_db = 1000
let pm_main = 1000
let pm_boost = 1000
let pm_cm = 1000
let ugf = 0
let misses = 0

* the same loops at differential outputs of 0, +0.6 V and -0.6 V
foreach level 0 0.3 -0.3
  alterparam voff = $level
  reset

  * differential loop, loop A; the gain is read at 1 Hz, far below the first pole
  alter vtpa acmag=1
  alter vtna acmag=1
  alter vtna acphase=180
  ac dec 20 1 10G
  set vrun = $curplot
  let tv = -(v(outpao)-v(outnao))/(v(outpa)-v(outna))
  let gain = abs((v(outpao)-v(outnao))/(v(inpa)-v(inna)))
  alter vtpa acmag=0
  alter vtna acmag=0
  alter itpa acmag=1
  alter itna acmag=1
  alter itna acphase=180
  ac dec 20 1 10G
  let ti = (2+i(vtpa)-i(vtna))/(i(vtna)-i(vtpa))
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
  alter itpa acmag=0
  alter itna acmag=0

  * common-mode loop, loop A
  alter vtpa acmag=1
  alter vtna acmag=1
  alter vtna acphase=0
  ac dec 20 1 10G
  set vrun = $curplot
  let tv = -(v(outpao)+v(outnao))/(v(outpa)+v(outna))
  alter vtpa acmag=0
  alter vtna acmag=0
  alter itpa acmag=1
  alter itna acmag=1
  alter itna acphase=0
  ac dec 20 1 10G
  let ti = (2+i(vtpa)+i(vtna))/(-i(vtna)-i(vtpa))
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
  alter itpa acmag=0
  alter itna acmag=0

  * booster loops, loop B
  foreach b np nn pp pn
    alter vb$b acmag=1
    ac dec 20 1 10G
    set vrun = $curplot
    let tv = -v(g{$b}o)/v(g{$b}b)
    alter vb$b acmag=0
    alter ib$b acmag=1
    ac dec 20 1 10G
    let ti = (1+i(vb$b))/(-i(vb$b))
    let t = ({$vrun}.tv*ti-1)/({$vrun}.tv+ti+2)
    let tmag = abs(t)
    let tph = 180/pi*cph(t)
    let fu = 0
    let ph = -1000
    meas ac fu when tmag=1 fall=1
    meas ac ph find tph at=fu
    if fu > 0 & ph > -999
      let pm = 180+ph
      echo "level $level booster $b: unity $&fu Hz, margin $&pm deg"
      if pm < pm_boost
        let pm_boost = pm
      end
    else
      let misses = misses+1
    end
    alter ib$b acmag=0
  end
end

* figures, printed only when every crossing was found
if misses = 0
  let pm_all = pm_main
  if pm_boost < pm_all
    let pm_all = pm_boost
  end
  let ugf_mhz = ugf/1e6
  echo "dc_gain_db = $&gain_db"
  echo "phase_margin_deg = $&pm_all"
  echo "main_phase_margin_deg = $&pm_main"
  echo "booster_phase_margin_deg = $&pm_boost"
  echo "unity_gain_mhz = $&ugf_mhz"
  echo "cm_phase_margin_deg = $&pm_cm"
else
  echo "$&misses loop gains found no unity crossing"
end
.endc
.end
