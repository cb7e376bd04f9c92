* detector pair in 5 ns bursts: window settling and carrier phase at release
* Ten slots of 100 ns from 20 ns: eight 5 ns bursts with the carrier phase
* stepped by 45 degrees, one with the tone 5% higher for the slope, and one
* 50 ns burst for the settled increment. High range, -4 dBm, tone matched.
.param hi=1
.param freq=2.4e9
.param emf={0.16*pwr(10, -4/20)}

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

* PA model and gated tone envelopes, carrier phase and tone gain per slot
vrf rfenvelope 0 pwl(
+ 0n 0 21n 0 22n 1 26n 1 27n 0 121n 0 122n 1 126n 1
+ 127n 0 221n 0 222n 1 226n 1 227n 0 321n 0 322n 1 326n 1
+ 327n 0 421n 0 422n 1 426n 1 427n 0 521n 0 522n 1 526n 1
+ 527n 0 621n 0 622n 1 626n 1 627n 0 721n 0 722n 1 726n 1
+ 727n 0 821n 0 822n 1 826n 1 827n 0 921n 0 922n 1 971n 1
+ 972n 0)
vtone tnenvelope 0 pwl(
+ 0n 0 20.2n 0 20.3n 1 26n 1 26.1n 0 120.2n 0 120.3n 1 126n 1
+ 126.1n 0 220.2n 0 220.3n 1 226n 1 226.1n 0 320.2n 0 320.3n 1 326n 1
+ 326.1n 0 420.2n 0 420.3n 1 426n 1 426.1n 0 520.2n 0 520.3n 1 526n 1
+ 526.1n 0 620.2n 0 620.3n 1 626n 1 626.1n 0 720.2n 0 720.3n 1 726n 1
+ 726.1n 0 820.2n 0 820.3n 1 826n 1 826.1n 0 920.2n 0 920.3n 1 971n 1
+ 971.1n 0)
vgain tngain 0 pwl(
+ 0n 1 10n 1 35n 1 110n 1 135n 1 210n 1 235n 1 310n 1
+ 335n 1 410n 1 435n 1 510n 1 535n 1 610n 1 635n 1 710n 1
+ 735n 1 810n 1.05 835n 1.05 910n 1 980n 1)
vphase carrierphase 0 pwl(
+ 0n 0 10n 0 35n 0 110n 45 135n 45 210n 90 235n 90 310n 135
+ 335n 135 410n 180 435n 180 510n 225 535n 225 610n 270 635n 270 710n 315
+ 735n 315 810n 0 835n 0 910n 0 980n 0)

* window: BLANK falls at PA_EN + 2.5 ns and rises at the fall of PA_EN
vbl blpad 0 pwl(
+ 0n {vdd} 22.5n {vdd} 22.6n 0 25n 0 25.1n {vdd} 122.5n {vdd} 122.6n 0 125n 0
+ 125.1n {vdd} 222.5n {vdd} 222.6n 0 225n 0 225.1n {vdd} 322.5n {vdd} 322.6n 0 325n 0
+ 325.1n {vdd} 422.5n {vdd} 422.6n 0 425n 0 425.1n {vdd} 522.5n {vdd} 522.6n 0 525n 0
+ 525.1n {vdd} 622.5n {vdd} 622.6n 0 625n 0 625.1n {vdd} 722.5n {vdd} 722.6n 0 725n 0
+ 725.1n {vdd} 822.5n {vdd} 822.6n 0 825n 0 825.1n {vdd} 922.5n {vdd} 922.6n 0 970n 0
+ 970.1n {vdd})
rvbl blpad blin 50
xbufbl blank blin vdd 0 sg13g2_buf_2

* hold from the fall of PA_EN + 0.2 ns for 40 ns
vhold holdpad 0 pwl(
+ 0n 0 25.2n 0 25.3n {vdd} 65n {vdd} 65.1n 0 125.2n 0 125.3n {vdd} 165n {vdd}
+ 165.1n 0 225.2n 0 225.3n {vdd} 265n {vdd} 265.1n 0 325.2n 0 325.3n {vdd} 365n {vdd}
+ 365.1n 0 425.2n 0 425.3n {vdd} 465n {vdd} 465.1n 0 525.2n 0 525.3n {vdd} 565n {vdd}
+ 565.1n 0 625.2n 0 625.3n {vdd} 665n {vdd} 665.1n 0 725.2n 0 725.3n {vdd} 765n {vdd}
+ 765.1n 0 825.2n 0 825.3n {vdd} 865n {vdd} 865.1n 0 970.2n 0 970.3n {vdd} 1010n {vdd}
+ 1010.1n 0)
rvhold holdpad holdin 50
xbufhold hold holdin vdd 0 sg13g2_buf_1
xinvhold holdb hold vdd 0 sg13g2_inv_1

* RF from 25 ohm plus R_M, tone from the ladder's R_U on VCM, 90 degrees apart
brf rfemf 0 v = {emf}*v(rfenvelope)*sin(2*pi*{freq}*time + v(carrierphase)*pi/180)
rrf rfemf rfin 600
btn tnemf vcm v = {emf}*v(tngain)*v(tnenvelope)*cos(2*pi*{freq}*time + v(carrierphase)*pi/180)
rtn tnemf tnin 600

* front end
xbias iref en vbn vbp vcm vcmc vdd 0 bias
xrnrf rfin brf hisel blank 0 0 rangenet
xrntn tnin btn hisel blank vcm 0 rangenet
xdet brf btn vbn outrf outtn vdd 0 detpair
xshrf outrf shrf hold holdb vbp vdd 0 sh
xshtn outtn shtn hold holdb vbp vdd 0 sh

* the ladder's VCM decoupling, 2 x 5 pF
xcvcm1 vcm 0 cap_cmim w=58u l=58u
xcvcm2 vcm 0 cap_cmim w=58u l=58u

.control
save v(shrf) v(shtn) v(outrf) v(outtn) v(brf) v(btn)
tran 5p 985n 0 10p

* increments over rest, rest 1 ns before PA_EN, held 3 ns after its fall
let incrf = vector(10)
let inctn = vector(10)
let on = vector(10)
let on = 0*on + 5e-9
let on[9] = 50e-9
foreach k 0 1 2 3 4 5 6 7 8 9
  let start = 20e-9 + $k*100e-9
  let before = start - 1e-9
  let after = start + on[$k] + 3e-9
  meas tran restrf find v(shrf) at=$&before
  meas tran resttn find v(shtn) at=$&before
  meas tran heldrf find v(shrf) at=$&after
  meas tran heldtn find v(shtn) at=$&after
  let incrf[$k] = heldrf - restrf
  let inctn[$k] = heldtn - resttn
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
echo "phase_spread_pct = $&spread_pct"
echo "long_difference_pct = $&long_difference_pct"
foreach k 0 1 2 3 4 5 6 7
  let phase_difference = difference[$k]
  echo "difference_pct_$k = $&phase_difference"
end
wrdata window.txt v(shrf) v(shtn) v(outrf) v(outtn) v(brf) v(btn)
.endc
.end
