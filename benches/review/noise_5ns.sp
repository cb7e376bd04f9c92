* noise of the held decision in 5 ns bursts, with seeded noise sources against none
* 52 bursts of 5 ns every 30 ns at -4 dBm in the high range, code 161, the window and hold
* as the phases block makes them. noise = 0 runs the same deck without its noise sources.
.param hi=1 code=161 noise=1
.param freq=2.4e9
.param emfrf={0.16*pwr(10, -4/20)}
.param emfref={0.16*(1+hi)}

* noise sources: white, sampled every 40 ps (12.5 GHz), sigma = sqrt(S / (2 dt))
* The S/H generators (hold switch, follower and its source) stand as one voltage at each
* S/H input, sized from the front end's .noise at ss_cold; its density is set with --at.
* The generators take ss_cold's temperature, where this bench is run.
.param dt=40p kelvin={273.15 - 40}
.param sh_density=0
.param vsigma_rf={noise*sqrt(4*1.380649e-23*kelvin*25/(2*dt))}
.param vsigma_host={noise*sqrt(4*1.380649e-23*kelvin*10/(2*dt))}
.param isigma_base={noise*sqrt(4*1.380649e-23*kelvin/10k/(2*dt))}
.param vsigma_sh={noise*sh_density/sqrt(2*dt)}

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

.include ../code_bits.inc

* PA model: PA_EN from 20 ns every 30 ns for 5 ns, the RF 1 ns after it with 1 ns ramps
vrf rfenvelope 0 pulse(0 1 21n 1n 1n 3n 30n)

* window from PA_EN + 2.3 ns to the hold at its fall + 0.2 ns, the hold for 12 ns, then
* auto-zero until the next window
vbl blpad 0 pulse({vdd} 0 22.3n 100p 100p 2.8n 30n)
rvbl blpad blin 50
xbufbl blank blin vdd 0 sg13g2_buf_2
vho holdpad 0 pulse(0 {vdd} 25.2n 100p 100p 12n 30n)
rvho holdpad hoin 50
xbufho hold hoin vdd 0 sg13g2_buf_4
xbufhb holdb hold vdd 0 sg13g2_inv_4
vaz azpad 0 pulse({vdd} 0 22.2n 100p 100p 15.2n 30n)
rvaz azpad azin 50
xbufaz az azin vdd 0 sg13g2_buf_2
xbufazb azb az vdd 0 sg13g2_inv_2
vazlate azlatepad 0 pulse({vdd} 0 24.2n 100p 100p 13.2n 30n)
rvazlate azlatepad azlatein 50
xbufazlate azlate azlatein vdd 0 sg13g2_buf_1
xbufazlateb azlateb azlate vdd 0 sg13g2_inv_1

* host reference behind 10 ohm, board coupler behind 25 ohm, each with its thermal noise
bref refemf 0 v = {emfref}*cos(2*pi*{freq}*time)
vnhost refemf refnoisy dc 0 trrandom(2 {dt} 0 {vsigma_host} 0)
rhost refnoisy refin 10
brf rfemf 0 v = {emfrf}*v(rfenvelope)*sin(2*pi*{freq}*time)
vnrf rfemf rfnoisy dc 0 trrandom(2 {dt} 0 {vsigma_rf} 0)
rrf rfnoisy rfin 25

* front end, with the base resistors' noise as currents into the bases
xbias iref en vbn vbp vcm vcmc vdd 0 bias
xatt refin rfin b0 b1 b2 b3 b4 b5 b6 b7 b8 vcm tone rfm vdd 0 atten
xrnrf rfm brf hisel blank vcm 0 rangenet
xrntn tone btn hisel blank vcm 0 rangenet
inbrf 0 brf dc 0 trrandom(2 {dt} 0 {isigma_base} 0)
inbtn 0 btn dc 0 trrandom(2 {dt} 0 {isigma_base} 0)
xdet brf btn vbn outrf outtn vdd 0 detpair
cwbrf brf 0 2f $ wire estimate, as in the core
cwbtn btn 0 2f $ wire estimate, as in the core
cwoutrf outrf 0 5f $ wire estimate, as in the core
cwouttn outtn 0 5f $ wire estimate, as in the core

* S/Hs with their generators at the input, and the comparator's input side as their load
vnshrf outrf shinrf dc 0 trrandom(2 {dt} 0 {vsigma_sh} 0)
vnshtn outtn shintn dc 0 trrandom(2 {dt} 0 {vsigma_sh} 0)
xshrf shinrf shrf hold holdb vbp vdd 0 sh
xshtn shintn shtn hold holdb vbp vdd 0 sh
cwshrf shrf 0 10f $ wire estimate, as in the core
cwshtn shtn 0 10f $ wire estimate, as in the core
xcmpnet shrf shtn pip pin pop pon lip lin az azb azlate azlateb vcmc vdd 0 cmpnet
xpreamp pip pin pop pon vbp vdd 0 preamp

.control
save v(shrf) v(shtn)
tran 10p 1580n 0 10p

* decision of each burst: the S/H difference 2 ns into the hold less its value at the end of
* auto-zero; the first two bursts settle the rest
let decision = vector(50)
let k = 0
while k < 50
  let start = 20e-9 + (k + 2)*30e-9
  let zeroed = start + 2.2e-9
  let held = start + 7.2e-9
  meas tran restd find v(shrf,shtn) at=$&zeroed
  meas tran heldd find v(shrf,shtn) at=$&held
  let decision[k] = heldd - restd
  let k = k + 1
end
let centre = mean(decision)
let spread = sqrt(mean((decision - centre)^2)*50/49)
let centre_uv = 1e6*centre
let spread_uv = 1e6*spread
echo "decision_mean_uv = $&centre_uv"
echo "decision_sigma_uv = $&spread_uv"
.endc
.end
