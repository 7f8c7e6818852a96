*------------------------------------------------------------------------------
* hold_loops.inc  differential and common-mode loop gains of the core
*------------------------------------------------------------------------------
* Leaves gain_db, pm_main, pm_cm, ugf and misses for the deck's figures.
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

.endc
