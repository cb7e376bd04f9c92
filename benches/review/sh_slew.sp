* sh_slew: follower slew behind the detector pair at the top of the high range
.param hi=1
.param freq=2.4e9
* the tone at code 256 steps about half as far as the RF
.param code=256
* RF at the top of the range: +6 dBm high, 0 dBm low
.param emfrf={0.16*pwr(10, 6*hi/20)}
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

* PA model: a 5 ns burst from 100 ns and a 50 ns burst from 200 ns
* The RF follows PA_EN by 1 ns with 1 ns ramps. The first 100 ns let the base
* bias settle from the operating point, which leaves VB some 10 mV off.
vrf rfenvelope 0 pwl(0 0 101n 0 102n 1 106n 1 107n 0 201n 0 202n 1 251n 1 252n 0)

* window: BLANK falls at PA_EN + 2.5 ns and rises just after HOLD
vbl blpad 0 pwl(0 {vdd} 102.5n {vdd} 102.6n 0 105.35n 0 105.45n {vdd}
+ 202.5n {vdd} 202.6n 0 250.35n 0 250.45n {vdd})
rvbl blpad blin 50
xbufbl blank blin vdd 0 sg13g2_buf_2

* hold from the fall of PA_EN + 0.2 ns
vhold holdpad 0 pwl(0 0 105.2n 0 105.3n {vdd} 145n {vdd} 145.1n 0 250.2n 0 250.3n {vdd})
rvhold holdpad holdin 50
xbufhold hold holdin vdd 0 sg13g2_buf_4
xbufholdb holdb hold vdd 0 sg13g2_inv_4

* auto-zero until the window opens
vaz azpad 0 pwl(0 {vdd} 102.4n {vdd} 102.5n 0 145n 0 145.1n {vdd} 202.4n {vdd} 202.5n 0)
rvaz azpad azin 50
xbufaz az azin vdd 0 sg13g2_buf_1
xbufazb azb az vdd 0 sg13g2_inv_1
vazlate azlatepad 0 pwl(0 {vdd} 104.4n {vdd} 104.5n 0 145n 0 145.1n {vdd} 204.4n {vdd} 204.5n 0)
rvazlate azlatepad azlatein 50
xbufazlate azlate azlatein vdd 0 sg13g2_buf_1
xbufazlateb azlateb azlate vdd 0 sg13g2_inv_1

* strobe held low
vstrobe strobepad 0 0
rvstrobe strobepad strobein 50
xbufstrobe strobe strobein vdd 0 sg13g2_buf_1
.nodeset v(strobe)=0

* host reference behind 10 ohm, board coupler behind 25 ohm, 90 degrees apart
bref refemf 0 v = {emfref}*cos(2*pi*{freq}*time)
rhost refemf refin 10
brf rfemf 0 v = {emfrf}*v(rfenvelope)*sin(2*pi*{freq}*time)
rrf rfemf rfin 25

* front end
xbias iref en vbn vbp vcm vcmc vdd 0 bias
xatt refin rfin b0 b1 b2 b3 b4 b5 b6 b7 b8 vcm tone rfm vdd 0 atten
xrnrf rfm brf hisel blank vcm 0 rangenet
xrntn tone btn hisel blank vcm 0 rangenet
xdet brf btn vbn outrf outtn vdd 0 detpair

* sample-and-holds and their comparator load
xshrf outrf shrf hold holdb vbp vdd 0 sh
xshtn outtn shtn hold holdb vbp vdd 0 sh
xcmpnet shrf shtn pip pin pop pon lip lin az azb azlate azlateb vcmc vdd 0 cmpnet
xpreamp pip pin pop pon vbp vdd 0 preamp
xlatch lip lin strobe en cmp ready vdd 0 latch

.control
save v(outrf) v(outtn) v(xshrf.follow) v(xshtn.follow) v(shrf) v(shtn)
* An 8 ps step runs in 64% of the time of 5 ps and reads the slew 1.4 to 1.7% low.
tran 5p 260n 0 8p

* slew in the 5 ns burst's window
let slope = deriv(v(xshrf.follow))
let detslope = deriv(v(outrf))
meas tran slew max slope from=102.5n to=105.2n
meas tran detslew max detslope from=102.5n to=105.2n
let slew_mv_ns = slew * 1e-6
let det_slew_mv_ns = detslew * 1e-6

* rest and peak levels of this corner
meas tran rest_det find v(outrf) at=99n
meas tran early_det find v(outrf) at=90n
meas tran peak_det max v(outrf) from=102.5n to=105.2n
meas tran rest_follow find v(xshrf.follow) at=99n
meas tran rest_big find v(shrf) at=99n
meas tran rest_small find v(shtn) at=99n
meas tran held_big find v(shrf) at=115n
meas tran held_small find v(shtn) at=115n
meas tran before_big find v(shrf) at=199n
meas tran before_small find v(shtn) at=199n
meas tran settled_big find v(shrf) at=258n
meas tran settled_small find v(shtn) at=258n
let held_big_mv = (held_big - rest_big) * 1000
let held_small_mv = (held_small - rest_small) * 1000
let settled_big_mv = (settled_big - before_big) * 1000
let settled_small_mv = (settled_small - before_small) * 1000
let held_ratio = held_big_mv / held_small_mv
let det_step_mv = (peak_det - rest_det) * 1000

echo "slew_mv_ns = $&slew_mv_ns"
echo "det_slew_mv_ns = $&det_slew_mv_ns"
echo "rest_det_v = $&rest_det"
let drift_mv = (rest_det - early_det) * 1000
echo "rest_drift_mv = $&drift_mv"
echo "det_step_mv = $&det_step_mv"
echo "rest_follow_v = $&rest_follow"
echo "held_big_mv = $&held_big_mv"
echo "settled_big_mv = $&settled_big_mv"
echo "held_small_mv = $&held_small_mv"
echo "settled_small_mv = $&settled_small_mv"
echo "held_ratio = $&held_ratio"
.endc
.end
