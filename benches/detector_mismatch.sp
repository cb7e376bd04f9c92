* detector pair mismatch, RF against tone at 50 mV peak at the bases
.param hi=0
.param emf=0.0611
.param freq=2.4e9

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

* carrier envelope: rest, 50 mV at the bases, then 10% more for the slope
vamp envelope 0 pwl(0 0 10n 0 10.1n 1 30n 1 30.1n 1.1 50n 1.1)

* RF from 25 ohm plus R_M, tone from the ladder's R_U at VCM, 90 degrees apart
brf rfemf 0 v = {emf}*v(envelope)*sin(2*pi*{freq}*time)
rrf rfemf rfin 600
btn tnemf 0 v = 0.35 + {emf}*v(envelope)*cos(2*pi*{freq}*time)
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
tran 5p 50n 0 5p
linearize v(outrf) v(outtn) v(brf) v(btn)
wrdata detector.txt v(outrf) v(outtn) v(brf) v(btn)
.endc
.end
