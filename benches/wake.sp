* wake from sleep: bias and detector outputs settling after EN rises
.param hi=0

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
xbufbl blank blin vdd 0 sg13g2_buf_1

* quiet carriers: the board at 0 V, the ladder output resting on VCM
rrf 0 rfin 600
rtn vcm tnin 600

* front end
xbias iref en vbn vbp vcm vcmc vdd 0 bias
xrnrf rfin brf hisel blank 0 0 rangenet
xrntn tnin btn hisel blank vcm 0 rangenet
xdet brf btn vbn outrf outtn vdd 0 detpair

* the ladder's VCM decoupling, 2 x 5 pF
xcvcm1 vcm 0 cap_cmim w=58u l=58u
xcvcm2 vcm 0 cap_cmim w=58u l=58u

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
