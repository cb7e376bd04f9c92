* wake from sleep: bias and detector outputs settling after EN rises
.param hi=0
* the control presents code 0 until its first SAR clock
.param code=0

* supplies and reference current
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg

* EN rises at 100 ns with a 100 ps edge, through a kit buffer
ven enpad 0 pwl(0 0 100n 0 100.1n {vdd})
rven enpad enin 50
xbufen en enin vdd 0 sg13g2_buf_1
vhi hipad 0 {hi*vdd}
rvhi hipad hiin 50
xbufhi hisel hiin vdd 0 sg13g2_buf_1

* detectors blanked at rest
vbl blpad 0 {vdd}
rvbl blpad blin 50
xbufbl blank blin vdd 0 sg13g2_buf_2

* code bits through kit buffers
.include code_bits.inc

* quiet carriers: host buffer and board coupler idle
vref refemf 0 0
rhost refemf refin 10
vrf rfemf 0 0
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
save v(vbn) v(vbp) v(vcm) v(vcmc) v(outrf) v(outtn)
tran 1n 3.6u 0 2n
wrdata wake.txt v(vbn) v(vbp) v(vcm) v(vcmc) v(outrf) v(outtn)
.endc
.end
