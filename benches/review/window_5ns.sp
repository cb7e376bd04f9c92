* detector pair in 5 ns bursts: window settling and carrier phase at release
* Ten slots of 100 ns from 120 ns: eight 5 ns bursts whose start steps by an
* eighth of a carrier period, one with the reference 5% higher for the slope,
* and one 50 ns burst for the settled increment. High range, -4 dBm, code 161.
.param hi=1
.param freq=2.4e9
.param code=161
.param emfrf={0.16*pwr(10, -4/20)}
.param emfref={0.16*(1+hi)}

* supplies and reference current
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg

* static controls through kit buffers
ven enpad 0 {vdd}
rven enpad enin 50
xbufen en enin vdd 0 sg13g2_buf_1
vhi hipad 0 {hi*vdd}
rvhi hipad hiin 50
xbufhi hisel hiin vdd 0 sg13g2_buf_1

* code bits through kit buffers
.include ../code_bits.inc

* PA model: the RF follows PA_EN by 1 ns with 1 ns ramps
vrf rfenvelope 0 pwl(
+ 0.0000n 0 121.0000n 0 122.0000n 1 126.0000n 1 127.0000n 0 221.0521n 0 222.0521n 1 226.0521n 1
+ 227.0521n 0 321.1042n 0 322.1042n 1 326.1042n 1 327.1042n 0 421.1563n 0 422.1562n 1 426.1563n 1
+ 427.1562n 0 521.2083n 0 522.2083n 1 526.2083n 1 527.2083n 0 621.2604n 0 622.2604n 1 626.2604n 1
+ 627.2604n 0 721.3125n 0 722.3125n 1 726.3125n 1 727.3125n 0 821.3646n 0 822.3646n 1 826.3646n 1
+ 827.3646n 0 921.0000n 0 922.0000n 1 926.0000n 1 927.0000n 0 1021.0000n 0 1022.0000n 1 1071.0000n 1
+ 1072.0000n 0)

* window: BLANK falls at PA_EN + 2.5 ns and rises just after HOLD
vbl blpad 0 pwl(
+ 0.0000n {vdd} 122.5000n {vdd} 122.6000n 0 125.3500n 0 125.4500n {vdd} 222.5521n {vdd} 222.6521n 0 225.4021n 0
+ 225.5021n {vdd} 322.6042n {vdd} 322.7042n 0 325.4542n 0 325.5542n {vdd} 422.6562n {vdd} 422.7563n 0 425.5063n 0
+ 425.6062n {vdd} 522.7083n {vdd} 522.8083n 0 525.5583n 0 525.6583n {vdd} 622.7604n {vdd} 622.8604n 0 625.6104n 0
+ 625.7104n {vdd} 722.8125n {vdd} 722.9125n 0 725.6625n 0 725.7625n {vdd} 822.8646n {vdd} 822.9646n 0 825.7146n 0
+ 825.8146n {vdd} 922.5000n {vdd} 922.6000n 0 925.3500n 0 925.4500n {vdd} 1022.5000n {vdd} 1022.6000n 0 1070.3500n 0
+ 1070.4500n {vdd})
rvbl blpad blin 50
xbufbl blank blin vdd 0 sg13g2_buf_2

* hold from the fall of PA_EN + 0.2 ns for 40 ns
vhold holdpad 0 pwl(
+ 0.0000n 0 125.2000n 0 125.3000n {vdd} 165.0000n {vdd} 165.1000n 0 225.2521n 0 225.3521n {vdd} 265.0521n {vdd}
+ 265.1521n 0 325.3042n 0 325.4042n {vdd} 365.1042n {vdd} 365.2042n 0 425.3563n 0 425.4563n {vdd} 465.1562n {vdd}
+ 465.2563n 0 525.4083n 0 525.5083n {vdd} 565.2083n {vdd} 565.3083n 0 625.4604n 0 625.5604n {vdd} 665.2604n {vdd}
+ 665.3604n 0 725.5125n 0 725.6125n {vdd} 765.3125n {vdd} 765.4125n 0 825.5646n 0 825.6646n {vdd} 865.3646n {vdd}
+ 865.4646n 0 925.2000n 0 925.3000n {vdd} 965.0000n {vdd} 965.1000n 0 1070.2000n 0 1070.3000n {vdd} 1110.0000n {vdd}
+ 1110.1000n 0)
rvhold holdpad holdin 50
xbufhold hold holdin vdd 0 sg13g2_buf_1
xinvhold holdb hold vdd 0 sg13g2_inv_1

* reference 5% higher for slot 8
* The step is ramped over exactly one carrier period on a period boundary, so
* the AC coupling of REFIN takes up no DC shift.
vgain refgain 0 pwl(
+ 0.0000n 1 910.0000n 1 910.4167n 1.05 935.0000n 1.05 935.4167n 1)

* host reference behind 10 ohm runs throughout, board coupler behind 25 ohm, 90 degrees apart
bref refemf 0 v = {emfref}*v(refgain)*cos(2*pi*{freq}*time)
rhost refemf refin 10
brf rfemf 0 v = {emfrf}*v(rfenvelope)*sin(2*pi*{freq}*time)
rrf rfemf rfin 25

* front end
xbias iref en vbn vbp vcm vcmc vdd 0 bias
xatt refin rfin b0 b1 b2 b3 b4 b5 b6 b7 b8 vcm tone rfm vdd 0 atten
xrnrf rfm brf hisel blank vcm 0 rangenet
xrntn tone btn hisel blank vcm 0 rangenet
xdet brf btn vbn outrf outtn vdd 0 detpair
xshrf outrf shrf hold holdb vbp vdd 0 sh
xshtn outtn shtn hold holdb vbp vdd 0 sh

.control
save v(shrf) v(shtn) v(outrf) v(outtn)
tran 5p 1085n 0 10p

* increments over rest, rest 1 ns before PA_EN, held 3 ns after its fall
let incrf = vector(10)
let inctn = vector(10)
let detrf = vector(10)
let dettn = vector(10)
let on = vector(10)
let on = 0*on + 5e-9
let on[9] = 50e-9
compose shift values 0.000000e+00 5.208333e-11 1.041667e-10 1.562500e-10 2.083333e-10 2.604167e-10 3.125000e-10 3.645833e-10 0.000000e+00 0.000000e+00
foreach k 0 1 2 3 4 5 6 7 8 9
  let start = 120e-9 + $k*100e-9 + shift[$k]
  let before = start - 1e-9
  let after = start + on[$k] + 3e-9
  meas tran restrf find v(shrf) at=$&before
  meas tran resttn find v(shtn) at=$&before
  meas tran heldrf find v(shrf) at=$&after
  meas tran heldtn find v(shtn) at=$&after
  let incrf[$k] = heldrf - restrf
  let inctn[$k] = heldtn - resttn
  let restfrom = before - 1/2.4e9
  let holdat = start + on[$k] + 0.2e-9
  let holdfrom = holdat - 1/2.4e9
  meas tran baserf avg v(outrf) from=$&restfrom to=$&before
  meas tran basetn avg v(outtn) from=$&restfrom to=$&before
  meas tran peakrf avg v(outrf) from=$&holdfrom to=$&holdat
  meas tran peaktn avg v(outtn) from=$&holdfrom to=$&holdat
  let detrf[$k] = peakrf - baserf
  let dettn[$k] = peaktn - basetn
end

* increment per unit of relative amplitude, from the 5% tone step
let perunit = (inctn[8] - inctn[0])/0.05
let perunit_mv = 1000*perunit

* (a) 5 ns window against the settled 50 ns burst
let heldshare_rf = 100*incrf[0]/incrf[9]
let heldshare_tn = 100*inctn[0]/inctn[9]
let heldshare_rf_db = 20*log10(incrf[0]/incrf[9])
let heldshare_tn_db = 20*log10(inctn[0]/inctn[9])
let shortfall_pct = 100*(incrf[9] - incrf[0])/perunit
let shortfall_db = 20*log10(1 - shortfall_pct/100)
let shortfall_tn_pct = 100*(inctn[9] - inctn[0])/perunit

* detector outputs alone, one carrier period before the hold
let detperunit = (dettn[8] - dettn[0])/0.05
let detshare_rf = 100*detrf[0]/detrf[9]
let detshare_tn = 100*dettn[0]/dettn[9]
let detshortfall_pct = 100*(detrf[9] - detrf[0])/detperunit
let detshortfall_tn_pct = 100*(dettn[9] - dettn[0])/detperunit

* (b) RF minus tone over the release phase, input-referred
let difference = 100*(incrf - inctn)/perunit
let phases = difference[0,7]
let spread_pct = vecmax(phases) - vecmin(phases)
let long_difference_pct = difference[9]

let increment_rf = 1000*incrf[0]
let increment_tn = 1000*inctn[0]
let settled_rf = 1000*incrf[9]
let settled_tn = 1000*inctn[9]
echo "increment_rf_mv = $&increment_rf"
echo "increment_tn_mv = $&increment_tn"
echo "settled_rf_mv = $&settled_rf"
echo "settled_tn_mv = $&settled_tn"
echo "held_share_rf_pct = $&heldshare_rf"
echo "held_share_tn_pct = $&heldshare_tn"
echo "held_share_rf_db = $&heldshare_rf_db"
echo "held_share_tn_db = $&heldshare_tn_db"
echo "shortfall_input_pct = $&shortfall_pct"
echo "shortfall_input_db = $&shortfall_db"
echo "shortfall_input_tn_pct = $&shortfall_tn_pct"
echo "detector_share_rf_pct = $&detshare_rf"
echo "detector_share_tn_pct = $&detshare_tn"
echo "detector_shortfall_input_pct = $&detshortfall_pct"
echo "detector_shortfall_input_tn_pct = $&detshortfall_tn_pct"
echo "phase_spread_pct = $&spread_pct"
echo "long_difference_pct = $&long_difference_pct"
foreach k 0 1 2 3 4 5 6 7
  let phase_difference = difference[$k]
  echo "difference_pct_$k = $&phase_difference"
end
.endc
.end
