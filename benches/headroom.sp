* base headroom and swing at the top of each range
.param hi=0
.param freq=2.4e9
* 0 dBm, or +6 dBm in the high range, from 25 ohm and R_M
.param emfrf={0.16*pwr(10, 6*hi/20)}
* code 511 of the 160 mV or 320 mV reference, from the ladder's R_U
.param emftn={0.16*(1+hi)*511/512}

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
vbl blpad 0 0
rvbl blpad blin 50
xbufbl blank blin vdd 0 sg13g2_buf_1

* carriers ramp up over 1 ns, 90 degrees apart
vamp envelope 0 pwl(0 0 5n 0 6n 1 30n 1)
brf rfemf 0 v = {emfrf}*v(envelope)*sin(2*pi*{freq}*time)
rrf rfemf rfin 600
btn tnemf 0 v = 0.35 + {emftn}*v(envelope)*cos(2*pi*{freq}*time)
rtn tnemf tnin 600

* front end
xbias iref en vbn vbp vcm vcmc vdd 0 bias
xrnrf rfin brf hisel blank 0 0 rangenet
xrntn tnin btn hisel blank vcm 0 rangenet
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
