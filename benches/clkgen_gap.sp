clock generator non-overlap, early lead and edges
*------------------------------------------------------------------------------
* clkgen_gap.sp  clkgen phases under their switch-gate loads
*------------------------------------------------------------------------------

.param period = 400n
.param first  = 50n

VDD  VDD   0 {vdd}
VCK  CKS   0 PULSE(0 {vdd} {first-0.5n} 1n 1n {period/2-1n} {period})
RCK  CKS   CLK 50

XDUT CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CLKD VDD 0 clkgen

* switch gates on every phase, bridge input on CLKD
CL1  PH1   0 1.5p
CL2  PH1B  0 1.5p
CL3  PH1E  0 1.5p
CL4  PH1EB 0 1.5p
CL5  PH2   0 1.5p
CL6  PH2B  0 1.5p
CL7  PH2E  0 1.5p
CL8  PH2EB 0 1.5p
RD   CLKD  BR 1k
CD   BR    0 10f

.options klu num_threads=1
* 0.1 ns largest step: the non-overlap gaps are read to a few ps
.tran 0.01n 0.9u 0 0.1n

.control
set num_threads=1
set xtrtol=7
run
let hi   = v(vdd)[0]
let half = hi/2
let p10  = 0.1*hi
let p90  = 0.9*hi
let missing = 0
set times = ( f2a fe2a b2f e2f r1 re1 b1r e1r f1 fe1 b1f e1f r2 re2 b2r e2r
+ fe2b f2b b2fb e2fb tr1 tf1 tr2 tf2 ckr cdr ckf cdf )
foreach name $times
  let $name = -1
end
let charge = 1e30

* second period: CLK rises at 450 ns and falls at 650 ns
meas tran f2a  when v(ph2)=$&half fall=1 from=420n
meas tran fe2a when v(ph2e)=$&half fall=1 from=420n
meas tran b2f  when v(ph2b)=$&half rise=1 from=420n
meas tran e2f  when v(ph2eb)=$&half rise=1 from=420n
meas tran r1   when v(ph1)=$&half rise=1 from=420n
meas tran re1  when v(ph1e)=$&half rise=1 from=420n
meas tran b1r  when v(ph1b)=$&half fall=1 from=420n
meas tran e1r  when v(ph1eb)=$&half fall=1 from=420n
meas tran f1   when v(ph1)=$&half fall=1 from=420n
meas tran fe1  when v(ph1e)=$&half fall=1 from=420n
meas tran b1f  when v(ph1b)=$&half rise=1 from=620n
meas tran e1f  when v(ph1eb)=$&half rise=1 from=620n
meas tran r2   when v(ph2)=$&half rise=1 from=620n
meas tran re2  when v(ph2e)=$&half rise=1 from=620n
meas tran b2r  when v(ph2b)=$&half fall=1 from=620n
meas tran e2r  when v(ph2eb)=$&half fall=1 from=620n
meas tran fe2b when v(ph2e)=$&half fall=1 from=820n
meas tran f2b  when v(ph2)=$&half fall=1 from=820n
meas tran b2fb when v(ph2b)=$&half rise=1 from=820n
meas tran e2fb when v(ph2eb)=$&half rise=1 from=820n

* 10-90 % edges of PH1 and PH2
meas tran tr1 trig v(ph1) val=$&p10 rise=1 from=420n targ v(ph1) val=$&p90 rise=1 from=420n
meas tran tf1 trig v(ph1) val=$&p90 fall=1 from=420n targ v(ph1) val=$&p10 fall=1 from=420n
meas tran tr2 trig v(ph2) val=$&p10 rise=1 from=620n targ v(ph2) val=$&p90 rise=1 from=620n
meas tran tf2 trig v(ph2) val=$&p90 fall=1 from=420n targ v(ph2) val=$&p10 fall=1 from=420n

* CLKD against CLK, and supply charge over one period
meas tran ckr when v(clk)=$&half rise=1 from=420n
meas tran cdr when v(clkd)=$&half rise=1 from=420n
meas tran ckf when v(clk)=$&half fall=1 from=420n
meas tran cdf when v(clkd)=$&half fall=1 from=420n
meas tran charge integ i(vdd) from=440n to=840n

foreach name $times
  if $name < 0
    let missing = missing + 1
  end
end
if charge > 1e29
  let missing = missing + 1
end

* Non-overlap over all eight outputs: a phase is active while it is high and
* its complement while it is low, so the gap runs from the last of one family
* to let go to the first of the other to take hold.
let end2   = max(max(f2a, fe2a), max(b2f, e2f))
let start1 = min(min(r1, re1), min(b1r, e1r))
let end1   = max(max(f1, fe1), max(b1f, e1f))
let start2 = min(min(r2, re2), min(b2r, e2r))
let gap    = min(start1 - end2, start2 - end1)*1e9
let lead   = min(f1 - fe1, f2a - fe2a)*1e9
let gape   = min(re1 - f2a, re2 - f1)*1e9
let edge   = max(max(tr1, tf1), max(tr2, tf2))*1e9

* complements against their phases
let s1 = max(abs(b1r - r1), abs(b1f - f1))
let s2 = max(abs(b2r - r2), abs(b2fb - f2b))
let s3 = max(abs(e1r - re1), abs(e1f - fe1))
let s4 = max(abs(e2r - re2), abs(e2fb - fe2b))
let skew = max(max(s1, s2), max(s3, s4))*1e9

let clkd  = max(cdr - ckr, cdf - ckf)*1e9
let power = -charge*hi/400n*1e6

* figures, only when every measure ran
echo "measures_failed = $&missing"
if missing = 0
  echo "gap_ns = $&gap"
  echo "early_ns = $&lead"
  echo "gap_early_ns = $&gape"
  echo "edge_ns = $&edge"
  echo "skew_ns = $&skew"
  echo "clkd_delay_ns = $&clkd"
  echo "power_uw = $&power"
end
.endc

.end
