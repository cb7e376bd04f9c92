* detector pair alone, RF against tone at 50 mV peak at the bases
.include ../spice/bias.spice
.include ../spice/sh.spice
.param freq=2.4e9
* EMF behind the range net's R' and C_S that puts 50 mV peak on each base
.param emf=0.0558

* supplies and reference current
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg

* enable through a kit buffer
ven enpad 0 {vdd}
rven enpad enin 50
xbufen en enin vdd 0 sg13g2_buf_1

* carrier envelopes
* The RF ramps up before 10 ns, then both step by 10% over one carrier
* period from 30 ns for the slope.
vrfamp rfenvelope 0 pwl(0 0 9n 0 10n 1 30n 1 30.41667n 1.1)
vtnamp tnenvelope 0 pwl(0 0 9n 0 10n 1 30n 1 30.41667n 1.1)

* range net sources: R' about 617 ohm into C_S
brf rfemf 0 v = 0.35 + {emf}*v(rfenvelope)*sin(2*pi*{freq}*time)
rrf rfemf rfm 617
xcsrf rfm brf cap_cmim w=9u l=9u
btn tnemf 0 v = 0.35 + {emf}*v(tnenvelope)*cos(2*pi*{freq}*time)
rtn tnemf tone 617
xcstn tone btn cap_cmim w=9u l=9u

* bias and the pair
xbias iref en vbn vbp vcm vcmc vdd 0 bias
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
tran 5p 50n 0 5p
linearize v(outrf) v(outtn) v(brf) v(btn)
wrdata detector.txt v(outrf) v(outtn) v(brf) v(btn)
.endc
.end
