* base headroom and swing at the top of each range
.param hi=0
.param freq=2.4e9
.param code=511
* 0 dBm, or +6 dBm in the high range, at the board's coupler
.param emfrf={0.16*pwr(10, 6*hi/20)}
.param emfref={0.16*(1+hi)}

* supplies and reference current
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg

* control inputs through kit buffers
ven enpad 0 {vdd}
rven enpad enin 50
xbufen en enin vdd 0 sg13g2_buf_1
vhi hipad 0 {hi*vdd}
rvhi hipad hiin 50
xbufhi hisel hiin vdd 0 sg13g2_buf_1

* window opens at 10 ns, after the RF has ramped up
vbl blpad 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rvbl blpad blin 50
xbufbl blank blin vdd 0 sg13g2_buf_2

* code bits through kit buffers
.include code_bits.inc

* host reference runs throughout, RF ramps up over 1 ns from 5 ns, 90 degrees behind
vamp envelope 0 pwl(0 0 5n 0 6n 1)
bref refemf 0 v = {emfref}*cos(2*pi*{freq}*time)
rhost refemf refin 10
brf rfemf 0 v = {emfrf}*v(envelope)*sin(2*pi*{freq}*time)
rrf rfemf rfin 25

* front end
xbias iref en vbn vbp vcm vcmc vdd 0 bias
xatt refin rfin b0 b1 b2 b3 b4 b5 b6 b7 b8 vcm tone rfm vdd 0 atten
xrnrf rfm brf hisel blank vcm 0 rangenet
xrntn tone btn hisel blank vcm 0 rangenet
xdet brf btn vbn outrf outtn vdd 0 detpair

* next stage: the S/H of each side, tracking
vhold holdpad 0 0
rvhold holdpad holdin 50
xbufhold hold holdin vdd 0 sg13g2_buf_1
vholdb holdbpad 0 {vdd}
rvholdb holdbpad holdbin 50
xbufholdb holdb holdbin vdd 0 sg13g2_buf_1
xshrf outrf shrf hold holdb vbp vdd 0 sh
xshtn outtn shtn hold holdb vbp vdd 0 sh

.control
save v(brf) v(btn) v(vdd)
tran 5p 30n 0 5p
meas tran toprf max v(brf) from=5n to=30n
meas tran toptn max v(btn) from=5n to=30n
meas tran peakrf max v(brf) from=25n to=30n
meas tran peaktn max v(btn) from=25n to=30n
meas tran levelrf avg v(brf) from=25n to=30n
meas tran leveltn avg v(btn) from=25n to=30n
meas tran supply avg v(vdd) from=25n to=30n
let vbc = toprf - supply
if toptn gt toprf
  let vbc = toptn - supply
end
let swingrf = 1000*(peakrf - levelrf)
let swingtn = 1000*(peaktn - leveltn)
let swing = swingrf
if swingtn gt swingrf
  let swing = swingtn
end
echo "vbc_v = $&vbc"
echo "base_mv = $&swing"
echo "base_rf_mv = $&swingrf"
echo "base_tn_mv = $&swingtn"
.endc
.end
