ota1_loop: stage-1 OTA hold-phase loop gains
*------------------------------------------------------------------------------
* ota1_loop.sp  stage-1 OTA loop gains in the hold phase
*------------------------------------------------------------------------------
.include $ROOT/analog/gates.sp
.include $ROOT/analog/bias.sp
.include $ROOT/analog/mdac1.sp
.include $ROOT/analog/ota_fc.sp
.include $ROOT/analog/cmfb_sc.sp

*------------------------------------------------------------------------------
* Loop A: the core itself, probes at its loop-break ports
*------------------------------------------------------------------------------
.include $ROOT/benches/hold_core.inc

*------------------------------------------------------------------------------
* Capacitor network of loop B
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

CTOP TOP 0 62f   $ top-plate wiring and its join to the OTA input, estimate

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
* Phases for loop B
*------------------------------------------------------------------------------
* amplifying phase held
VPHA PHAS 0 0
RPHA PHAS PHA 50
VPHAB PHABS 0 {vdd}
RPHAB PHABS PHAB 50
VPHB PHBS 0 {vdd}
RPHB PHBS PHB 50
VPHBB PHBBS 0 0
RPHBB PHBBS PHBB 50


*------------------------------------------------------------------------------
* Loop B: the same OTA assembled from its parts, probes at the booster outputs
*------------------------------------------------------------------------------
* The drawn core's netlist is flat and cannot be broken inside, so the booster
* loops run on the OTA's schematic parts in the estimated network above.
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
XCMB OUTPB OUTNB VCM VBCM CMCB PHA PHAB PHB PHBB VDD 0 CMRP CMRN cmfb_sc
* CMFB bottom plates to substrate, estimate
CBP1 OUTPB 0 2f
CBP2 OUTNB 0 2f
CBP3 CMRP 0 2f
CBP4 CMRN 0 2f

* operating point: the top plates sit voff from the outputs and CMC holds the
* charge the CMFB settles to; the 1 TH chokes open far below every crossing
VOPB OUTPB LPB {voff}
LPB LPB INNB 1T
VONB LNB OUTNB {voff}
LNB LNB INPB 1T
BCMB LCB 0 V=0.5*(v(OUTPB)+v(OUTNB))-v(VCM)+v(VBCM)
LCB LCB CMCB 1T


.include $ROOT/benches/hold_loops.inc

.control
save gnpo gnno gppo gpno gnpb gnnb gppb gpnb i(vbnp) i(vbnn) i(vbpp) i(vbpn)
setplot const
let pm_boost = 1000

* booster loops at differential outputs of 0, +0.6 V and -0.6 V
foreach level 0 0.3 -0.3
  alterparam voff = $level
  reset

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
