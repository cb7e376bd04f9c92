* sh_settle: S/H settling in a 2.5 ns window, 80 mV bursts at the bases
.param freq=2.4e9
.param tshort=20n
.param tlong=40n
* carrier phase of the RF against the tone, in degrees
.param rfphase=90

* supplies and reference current
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg

* static controls through kit buffers
ven enpad 0 {vdd}
rven enpad enin 50
xbufen en enin vdd 0 sg13g2_buf_1
vhi hipad 0 0
rvhi hipad hiin 50
xbufhi hisel hiin vdd 0 sg13g2_buf_1

* code 511, the bits straight into the attenuator's own inverters
vbits bpad 0 {vdd}
rb0 bpad b0 50
rb1 bpad b1 50
rb2 bpad b2 50
rb3 bpad b3 50
rb4 bpad b4 50
rb5 bpad b5 50
rb6 bpad b6 50
rb7 bpad b7 50
rb8 bpad b8 50

* PA model: a 5 ns burst at tshort and a 20 ns burst at tlong
* The RF follows PA_EN by 1 ns with 1 ns ramps. The window opens 2.5 ns after
* PA_EN and closes at its fall, where HOLD rises.
vrf rfenvelope 0 pwl(0 0 {tshort+1n} 0 {tshort+2n} 1 {tshort+6n} 1 {tshort+7n} 0
+ {tlong+1n} 0 {tlong+2n} 1 {tlong+21n} 1 {tlong+22n} 0)

* window, with BLANK rising just after HOLD
* vblankac pulls the pad to 0 V for the AC run only, so the clamps are open there.
vbl blsource 0 pwl(0 {vdd} {tshort+2.45n} {vdd} {tshort+2.55n} 0 {tshort+5.1n} 0 {tshort+5.2n} {vdd}
+ {tlong+2.45n} {vdd} {tlong+2.55n} 0 {tlong+20.1n} 0 {tlong+20.2n} {vdd})
vblankac blpad blsource 0
rvbl blpad blin 50
xbufbl blank blin vdd 0 sg13g2_buf_2

* hold from the fall of PA_EN for 8 ns
vhold holdpad 0 pwl(0 0 {tshort+4.95n} 0 {tshort+5.05n} {vdd} {tshort+13n} {vdd} {tshort+13.1n} 0
+ {tlong+19.95n} 0 {tlong+20.05n} {vdd})
rvhold holdpad holdin 50
xbufhold hold holdin vdd 0 sg13g2_buf_4
xbufholdb holdb hold vdd 0 sg13g2_inv_4

* auto-zero until the window opens, again once the short burst is held
vaz azpad 0 pwl(0 {vdd} {tshort+2.35n} {vdd} {tshort+2.45n} 0 {tshort+13n} 0 {tshort+13.1n} {vdd}
+ {tlong+2.35n} {vdd} {tlong+2.45n} 0)
rvaz azpad azin 50
xbufaz az azin vdd 0 sg13g2_buf_1
xbufazb azb az vdd 0 sg13g2_inv_1
vazlate azlatepad 0 pwl(0 {vdd} {tshort+4.35n} {vdd} {tshort+4.45n} 0 {tshort+13n} 0 {tshort+13.1n} {vdd}
+ {tlong+4.35n} {vdd} {tlong+4.45n} 0)
rvazlate azlatepad azlatein 50
xbufazlate azlate azlatein vdd 0 sg13g2_buf_1
xbufazlateb azlateb azlate vdd 0 sg13g2_inv_1

* host reference behind 10 ohm, board coupler behind 25 ohm, rfphase apart
* Both EMFs are set in the control section from an AC run, so that each base
* sees the same amplitude at every corner. The tone starts from a zero
* crossing, because a tone that starts at its peak kicks REFC and VCM and
* leaves the detector's rest drifting for some 100 ns.
vrefamp refamp 0 0
vrfamp rfamp 0 0
bref refemf 0 v = v(refamp)*sin(2*pi*{freq}*time)
vrefac refsource refemf dc 0 ac 0
rhost refsource refin 10
brf rfemf 0 v = v(rfamp)*v(rfenvelope)*sin(2*pi*{freq}*time+{rfphase}*pi/180)
vrfac rfsource rfemf dc 0 ac 0
rrf rfsource rfin 25

* front end
xbias iref en vbn vbp vcm vcmc vdd 0 bias
xatt refin rfin b0 b1 b2 b3 b4 b5 b6 b7 b8 vcm tone rfm vdd 0 atten
xrnrf rfm brf hisel blank vcm 0 rangenet
xrntn tone btn hisel blank vcm 0 rangenet
xdet brf btn vbn outrf outtn vdd 0 detpair

* sample-and-holds and the comparator behind them
xshrf outrf shrf hold holdb vbp vdd 0 sh
xshtn outtn shtn hold holdb vbp vdd 0 sh
xcmpnet shrf shtn pip pin pop pon lip lin az azb azlate azlateb vcmc vdd 0 cmpnet
xpreamp pip pin pop pon vbp vdd 0 preamp

* wire estimates of the core
cw_brf brf 0 2f
cw_btn btn 0 2f
cw_outrf outrf 0 5f
cw_outtn outtn 0 5f
cw_shrf shrf 0 10f
cw_shtn shtn 0 10f
cw_blank blank 0 20f
cw_hold hold 0 20f
cw_holdb holdb 0 20f
cw_az az 0 20f
cw_azb azb 0 20f
cw_azlate azlate 0 10f
cw_azlateb azlateb 0 10f

.control
* base amplitude per volt of EMF at the carrier, clamps open
let supply = @vdd[dc]
let padlow = -supply
alter vblankac dc = $&padlow
alter vrfac ac = 1
ac lin 1 2.4e9 2.4e9
let rfgain = mag(v(brf))
alter vrfac ac = 0
alter vrefac ac = 1
ac lin 1 2.4e9 2.4e9
let tonegain = mag(v(btn))
alter vrefac ac = 0
alter vblankac dc = 0
let emfrf = 0.08/ac1.rfgain
let emfref = 0.08/tonegain
alter vrfamp dc = $&emfrf
alter vrefamp dc = $&emfref
echo "emf_rf_v = $&emfrf"
echo "emf_ref_v = $&emfref"

save v(shrf) v(shtn) v(outrf) v(outtn) v(hold)
tran 5p 63n 0 8p

* increments over rest at the hold, short window first
* The held level is read where HOLD passes a tenth of VDD, while the switch
* still conducts and before its charge lands. That pedestal is common to both
* windows and both sides. Rest is read 1 ns before PA_EN. The detector
* outputs are averaged over the carrier period around the hold.
let level = 0.1*supply
let before = vector(2)
* 1 ns before tshort and tlong
let before[0] = 19e-9
let before[1] = 39e-9
let period = 1/2.4e9
let heldincrf = vector(2)
let heldinctn = vector(2)
let detrf = vector(2)
let dettn = vector(2)
foreach k 0 1
  let rise = $k + 1
  let late = before[$k]
  let from = late - period
  meas tran restrf find v(shrf) at=$&late
  meas tran resttn find v(shtn) at=$&late
  meas tran baserf avg v(outrf) from=$&from to=$&late
  meas tran basetn avg v(outtn) from=$&from to=$&late
  meas tran heldrf find v(shrf) when v(hold)=$&level rise=$&rise
  meas tran heldtn find v(shtn) when v(hold)=$&level rise=$&rise
  meas tran holdat when v(hold)=$&level rise=$&rise
  let from = holdat - period/2
  let to = holdat + period/2
  meas tran peakrf avg v(outrf) from=$&from to=$&to
  meas tran peaktn avg v(outtn) from=$&from to=$&to
  let heldincrf[$k] = heldrf - restrf
  let heldinctn[$k] = heldtn - resttn
  let detrf[$k] = peakrf - baserf
  let dettn[$k] = peaktn - basetn
end

* settled shares
* settle_* is the S/H output's share of its long-window increment. track_*
* divides that by the detector output's own share, which leaves the lag of
* the follower and the switch alone.
let settle_rf = heldincrf[0]/heldincrf[1]
let settle_tn = heldinctn[0]/heldinctn[1]
let settle_min = min(settle_rf, settle_tn)
let settle_diff = settle_rf - settle_tn
let detector_rf = detrf[0]/detrf[1]
let detector_tn = dettn[0]/dettn[1]
let track_rf = settle_rf/detector_rf
let track_tn = settle_tn/detector_tn
let track_min = min(track_rf, track_tn)
let short_rf_mv = 1000*heldincrf[0]
let short_tn_mv = 1000*heldinctn[0]
let long_rf_mv = 1000*heldincrf[1]
let long_tn_mv = 1000*heldinctn[1]
echo "settle_min = $&settle_min"
echo "settle_rf = $&settle_rf"
echo "settle_tn = $&settle_tn"
echo "settle_diff = $&settle_diff"
echo "track_min = $&track_min"
echo "track_rf = $&track_rf"
echo "track_tn = $&track_tn"
echo "detector_rf = $&detector_rf"
echo "detector_tn = $&detector_tn"
echo "short_rf_mv = $&short_rf_mv"
echo "short_tn_mv = $&short_tn_mv"
echo "long_rf_mv = $&long_rf_mv"
echo "long_tn_mv = $&long_tn_mv"
.endc
.end
