* detector pair mismatch, RF against tone at 50 mV peak at the bases
.param hi=0
.param freq=2.4e9
.param code=511
* EMFs that put 50 mV peak on each base in the low range
.param emfref=0.06504
.param emfrf=0.06425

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

* rest under the clamp to 10.5 ns, then one window to the end
vbl blpad 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0)
rvbl blpad blin 50
xbufbl blank blin vdd 0 sg13g2_buf_2

* code bits through kit buffers
.include code_bits.inc

* carrier envelopes
* The RF ramps up before the window opens. Both sources then step by 10% for
* the slope, ramped over exactly one carrier period from 30 ns so the AC
* coupling of REFIN picks up no DC shift.
vrfamp rfenvelope 0 pwl(0 0 9n 0 10n 1 30n 1 30.41667n 1.1)
vrefamp refenvelope 0 pwl(0 1 30n 1 30.41667n 1.1)

* host reference behind 10 ohm, board coupler behind 25 ohm, 90 degrees apart
bref refemf 0 v = {emfref}*v(refenvelope)*cos(2*pi*{freq}*time)
rhost refemf refin 10
brf rfemf 0 v = {emfrf}*v(rfenvelope)*sin(2*pi*{freq}*time)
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
save v(outrf) v(outtn) v(brf) v(btn)
* An 8 ps step runs in two thirds of the time of 5 ps and moves the slope by +0.4%
* and the offset by +6 uV at every corner. The record is still linearized to 5 ps.
tran 5p 50n 0 8p
linearize v(outrf) v(outtn) v(brf) v(btn)
wrdata detector.txt v(outrf) v(outtn) v(brf) v(btn)
.endc
.end
