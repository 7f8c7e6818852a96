ota3_loop: 1.5-bit cell OTA hold-phase loop gains
*------------------------------------------------------------------------------
* ota3_loop.sp  1.5-bit cell OTA loop gains in the hold phase
*------------------------------------------------------------------------------
.include $ROOT/analog/gates.sp
.include $ROOT/analog/stage15.sp

*------------------------------------------------------------------------------
* Hold network
*------------------------------------------------------------------------------
* Everything around the OTA in the cell's hold phase. Each loop below has its
* own copy with its own bias, references and phases, so the two loops share
* nothing but VDD and one AC run can excite a probe in each.
.subckt hold_network TOPP TOPN OUTP OUTN CMC VBN VBP VCN VCP VSN VSP VDD

* bias, references and ladder
IB VDD IBIAS 20u
RIB VDD IBIAS 1Meg
XBIAS IBIAS VBN VBP VCN VCP VSN VSP VBCM VDD 0 bias
VRPS VRPS 0 1.2
RRP VRPS VRP 20
VRNS VRNS 0 0.6
RRN VRNS VRN 20
VCMS VCMS 0 0.9
RCM VCMS VCM 20
XLAD VRP VRN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 0 ladder

* the cell amplifies in PH1, the next cell samples in it
VPH1 PH1S 0 {vdd}
RPH1 PH1S PH1 50
VPH1B PH1BS 0 0
RPH1B PH1BS PH1B 50
VPH1E PH1ES 0 {vdd}
RPH1E PH1ES PH1E 50
VPH1EB PH1EBS 0 0
RPH1EB PH1EBS PH1EB 50
VPH2 PH2S 0 0
RPH2 PH2S PH2 50
VPH2B PH2BS 0 {vdd}
RPH2B PH2BS PH2B 50
VPH2E PH2ES 0 0
RPH2E PH2ES PH2E 50
VPH2EB PH2EBS 0 {vdd}
RPH2EB PH2EBS PH2EB 50

* the cell's decision, and the next cell's logic reset
VRL RLS 0 {vdd}
RRL RLS RL 50
VRH RHS 0 0
RRH RHS RH 50
VRST RSTS 0 0
RRST RSTS RSTN 50

* the cell's own array in its hold phase; the previous stage holds VCM
XARR VCM VCM TOPP TOPN CSP CSN OUTP OUTN RL RH PH2 PH2B PH2E PH2EB PH1 PH1B
+ VRP VRN VCM VDD 0 stage15_array
XCMFB OUTP OUTN VCM VBCM CMC PH2 PH2B PH1 PH1B VDD 0 CMRP CMRN cmfb_sc
* CMFB bottom plates to substrate, estimate
CBP1 OUTP 0 2f
CBP2 OUTN 0 2f
CBP3 CMRP 0 2f
CBP4 CMRN 0 2f

* next cell sampling; its logic reset ties its CMC, which has no other DC path
XLOAD OUTP OUTN LOP LON T6 T10 LRL LRH PH1 PH1B PH1E PH1EB PH2 PH2B
+ VRP VRN VCM VBN VBP VCN VCP VSN VSP VBCM RSTN VDD 0 stage15

* operating point: the top plates sit half the output level from the outputs,
* CMC holds the charge the CMFB settles to, and the Cs plates sit at their
* hold-phase level, which only the chokes set when d = 0; the 1 TH chokes open
* far below every crossing
VOP OUTP LP 0
LP LP TOPP 1T
VON LN OUTN 0
LN LN TOPN 1T
BCM LC 0 V=0.5*(v(OUTP)+v(OUTN))-v(VCM)+v(VBCM)
LC LC CMC 1T
VSP SP 0 0.9
LSP SP CSP 1T
VSN SN 0 0.9
LSN SN CSN 1T
.ends hold_network

*------------------------------------------------------------------------------
* Supply
*------------------------------------------------------------------------------
* vdd_level sets the decision sources, which the control section alters
.csparam vdd_level={vdd}
VDD VDD 0 {vdd}

*------------------------------------------------------------------------------
* Loop A: the OTA cell, differential and common-mode probes at its outputs
*------------------------------------------------------------------------------
XOTA INPA INNA OUTPAO OUTNAO CMCA VBNA VBPA VCNA VCPA VSNA VSPA VDD 0 ota_fc scale=0.25

* Tian probes: series sources toward the network, currents into the OTA side
VTPA OUTPA OUTPAO DC 0 AC 0
VTNA OUTNA OUTNAO DC 0 AC 0
ITPA 0 OUTPAO DC 0 AC 0
ITNA 0 OUTNAO DC 0 AC 0

XNETA INNA INPA OUTPA OUTNA CMCA VBNA VBPA VCNA VCPA VSNA VSPA VDD hold_network

*------------------------------------------------------------------------------
* Loop B: the same OTA assembled from its parts, probes at the booster outputs
*------------------------------------------------------------------------------
XMAIN INPB INNB OUTPB OUTNB CMCB GNPB GNNB GPPB GPNB SNPB SNNB SPPB SPNB VBNB VBPB VDD 0 ota_fc_main scale=0.25
XBNP SNPB VSNB GNPO VBNB VBPB VCNB VDD 0 ota_fc_boostn scale=0.25
XBNN SNNB VSNB GNNO VBNB VBPB VCNB VDD 0 ota_fc_boostn scale=0.25
XBPP SPPB VSPB GPPO VBNB VBPB VCPB VDD 0 ota_fc_boostp scale=0.25
XBPN SPNB VSPB GPNO VBNB VBPB VCPB VDD 0 ota_fc_boostp scale=0.25

* Tian probes between each booster output and its cascode gate
VBNP GNPB GNPO DC 0 AC 0
IBNP 0 GNPO DC 0 AC 0
VBNN GNNB GNNO DC 0 AC 0
IBNN 0 GNNO DC 0 AC 0
VBPP GPPB GPPO DC 0 AC 0
IBPP 0 GPPO DC 0 AC 0
VBPN GPNB GPNO DC 0 AC 0
IBPN 0 GPNO DC 0 AC 0

XNETB INNB INPB OUTPB OUTNB CMCB VBNB VBPB VCNB VCPB VSNB VSPB VDD hold_network

* the next cells' comparators hold a state in reset; a start point for their
* SR latches spares the operating point a search through the metastable one
.nodeset v(xneta.lrl)=0 v(xneta.lrh)=0 v(xnetb.lrl)=0 v(xnetb.lrh)=0

* Each operating point goes straight to gmin stepping. The first Newton pass
* never converges on this deck and only adds its 100 iterations. KLU read
* every figure of the deck at tt as SPARSE did (one unity frequency moved in
* its sixth digit) in 71% of the CPU time.
.options noopiter klu

.control
set num_threads=1
save outpao outnao outpa outna inpa inna i(vtpa) i(vtna) gnpo gnno gppo gpno gnpb gnnb gppb gpnb i(vbnp) i(vbnn) i(vbpp) i(vbpn)
let gain_db = 1000
let pm_main = 1000
let pm_boost = 1000
let pm_cm = 1000
let ugf = 0
let misses = 0

* differential outputs of 0, +0.6 V and -0.6 V, each with the decision that
* reaches it at full scale: d = 0, +1 and -1
set levels = ( 0 0.3 -0.3 )
set decisions = ( 0 1 -1 )

* each pair of runs excites a loop-A probe (sign -1 differential, +1 common
* mode, 0 none) and a booster probe of loop B
set signs = ( -1 1 0 0 )
set boosters = ( np nn pp pn )

let case = 1
while case le 3
  set level = $levels[$&case]
  set decision = $decisions[$&case]

  * half the output across each top-plate choke; the plate chokes carry no
  * current unless d = 0
  let high = 0
  let low = 0
  let plate_p = 0.9
  let plate_n = 0.9
  if $decision >= 0
    let low = vdd_level
  end
  if $decision > 0
    let high = vdd_level
    let plate_p = 1.2
    let plate_n = 0.6
  end
  if $decision < 0
    let plate_p = 0.6
    let plate_n = 1.2
  end
  foreach net xneta xnetb
    alter v.{$net}.vop dc=$level
    alter v.{$net}.von dc=$level
    alter v.{$net}.vrl dc=$&low
    alter v.{$net}.vrh dc=$&high
    alter v.{$net}.vsp dc=$&plate_p
    alter v.{$net}.vsn dc=$&plate_n
  end

  foreach pair 1 2 3 4
    set sign = $signs[$pair]
    set b = $boosters[$pair]
    let phase = 90-90*$sign

    * voltage injection; the gain is read at 1 Hz, far below the first pole
    if $sign ne 0
      alter vtpa acmag=1
      alter vtna acmag=1
      alter vtna acphase=$&phase
    end
    alter vb$b acmag=1
    ac dec 20 1 10G
    set vrun = $curplot
    if $sign ne 0
      let tv1 = -(v(outpao)+$sign*v(outnao))/(v(outpa)+$sign*v(outna))
      let gain = abs((v(outpao)-v(outnao))/(v(inpa)-v(inna)))
    end
    let tv2 = -v(g{$b}o)/v(g{$b}b)
    alter vtpa acmag=0
    alter vtna acmag=0
    alter vb$b acmag=0

    * current injection
    if $sign ne 0
      alter itpa acmag=1
      alter itna acmag=1
      alter itna acphase=$&phase
    end
    alter ib$b acmag=1
    ac dec 20 1 10G
    if $sign ne 0
      let ti1 = (2+i(vtpa)+$sign*i(vtna))/-(i(vtpa)+$sign*i(vtna))
    end
    let ti2 = (1+i(vb$b))/(-i(vb$b))
    alter itpa acmag=0
    alter itna acmag=0
    alter ib$b acmag=0

    * each margin is the lower of those at the first and the last unity
    * crossing, because the zero of a switch in series with a capacitor can
    * lift the loop gain back over unity
    foreach loop 1 2
      if $loop = 2 | $sign ne 0
        let t = ({$vrun}.tv{$loop}*ti{$loop}-1)/({$vrun}.tv{$loop}+ti{$loop}+2)
        let tmag = abs(t)
        let tph = 180/pi*cph(t)
        let fu = 0
        let ph = -1000
        let fl = 0
        let pl = -1000
        meas ac fu when tmag=1 fall=1
        meas ac ph find tph at=fu
        meas ac fl when tmag=1 fall=last
        meas ac pl find tph at=fl
        if fu > 0 & ph > -999 & fl > 0 & pl > -999
          let pm = 180+ph
          if pl < ph
            let pm = 180+pl
          end
          if $loop = 2
            echo "level $level d $decision booster $b: unity $&fu Hz, margin $&pm deg"
            if pm < pm_boost
              let pm_boost = pm
            end
          end
          if $loop = 1 & $sign < 0
            let a0 = 20*log10({$vrun}.gain[0])
            echo "level $level d $decision differential: gain $&a0 dB, unity $&fu Hz, margin $&pm deg"
            if pm < pm_main
              let pm_main = pm
            end
            if a0 < gain_db
              let gain_db = a0
            end
            if case = 1
              let ugf = fu
            end
          end
          if $loop = 1 & $sign > 0
            echo "level $level d $decision common mode: unity $&fu Hz, margin $&pm deg"
            if pm < pm_cm
              let pm_cm = pm
            end
          end
        else
          let misses = misses+1
        end
      end
    end
  end
  let case = case+1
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
rusage
.endc
.end
