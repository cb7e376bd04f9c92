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
.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
vb0 bpad0 0 {vdd*bit(0)}
vb1 bpad1 0 {vdd*bit(1)}
vb2 bpad2 0 {vdd*bit(2)}
vb3 bpad3 0 {vdd*bit(3)}
vb4 bpad4 0 {vdd*bit(4)}
vb5 bpad5 0 {vdd*bit(5)}
vb6 bpad6 0 {vdd*bit(6)}
vb7 bpad7 0 {vdd*bit(7)}
vb8 bpad8 0 {vdd*bit(8)}
rb0 bpad0 bin0 50
rb1 bpad1 bin1 50
rb2 bpad2 bin2 50
rb3 bpad3 bin3 50
rb4 bpad4 bin4 50
rb5 bpad5 bin5 50
rb6 bpad6 bin6 50
rb7 bpad7 bin7 50
rb8 bpad8 bin8 50
xbufb0 b0 bin0 vdd 0 sg13g2_buf_2
xbufb1 b1 bin1 vdd 0 sg13g2_buf_2
xbufb2 b2 bin2 vdd 0 sg13g2_buf_2
xbufb3 b3 bin3 vdd 0 sg13g2_buf_2
xbufb4 b4 bin4 vdd 0 sg13g2_buf_2
xbufb5 b5 bin5 vdd 0 sg13g2_buf_2
xbufb6 b6 bin6 vdd 0 sg13g2_buf_2
xbufb7 b7 bin7 vdd 0 sg13g2_buf_2
xbufb8 b8 bin8 vdd 0 sg13g2_buf_2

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
