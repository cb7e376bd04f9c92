* base signal and tone match at 2.4 GHz, RF against tone, both ranges
.param hi=0
.param code=0

* supplies and reference current
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg

* control inputs through kit buffers, window open, S/H tracking
ven enpad 0 {vdd}
rven enpad enin 50
xbufen en enin vdd 0 sg13g2_buf_1
vhi hipad 0 {hi*vdd}
rvhi hipad hiin 50
xbufhi hisel hiin vdd 0 sg13g2_buf_1
vbl blpad 0 0
rvbl blpad blin 50
xbufbl blank blin vdd 0 sg13g2_buf_2
vhold holdpad 0 0
rvhold holdpad holdin 50
xbufhold hold holdin vdd 0 sg13g2_buf_1
vholdb holdbpad 0 {vdd}
rvholdb holdbpad holdbin 50
xbufholdb holdb holdbin vdd 0 sg13g2_buf_1

* code bits through kit buffers
.include code_bits.inc

* host reference behind 10 ohm, board coupler behind 25 ohm, 1 V each
vref refemf 0 dc 0 ac 1
rhost refemf refin 10
vrf rfemf 0 dc 0 ac 1
rrf rfemf rfin 25

* front end with its loads
xbias iref en vbn vbp vcm vcmc vdd 0 bias
xatt refin rfin b0 b1 b2 b3 b4 b5 b6 b7 b8 vcm tone rfm vdd 0 atten
xrnrf rfm brf hisel blank vcm 0 rangenet
xrntn tone btn hisel blank vcm 0 rangenet
xdet brf btn vbn outrf outtn vdd 0 detpair
xshrf outrf shrf hold holdb vbp vdd 0 sh
xshtn outtn shtn hold holdb vbp vdd 0 sh
cwbrf brf 0 2f $ wire estimate, as in the core
cwbtn btn 0 2f $ wire estimate, as in the core

.control
* Each source runs alone. The match is the tone base per volt of reference,
* scaled by 512/code, against the RF base per volt of RF, over the codes at
* which a conversion in either range can balance (161 to 511). REFC is read
* at those codes and at the ladder's lighter loads below them. The worst of
* each is printed with its sign.
set worst_match = 0
set worst_loss = 0
foreach h 0 1
  alterparam hi = $h
  alterparam code = 0
  reset
  alter vref ac = 0
  alter vrf ac = 1
  ac lin 3 2.3e9 2.5e9
  meas ac rfbase find vm(brf) at=2.4e9
  set rf{$h} = "$&rfbase"
  set rfnow = "$&rfbase"
  foreach c 511 341 323 256 255 171 161 128 64 1
    alterparam code = $c
    reset
    alter vref ac = 1
    alter vrf ac = 0
    ac lin 3 2.3e9 2.5e9
    meas ac tnbase find vm(btn) at=2.4e9
    meas ac refc find vm(xatt.refc) at=2.4e9
    let loss = 100*(1 - refc)
    echo "refc_loss_pct_{$h}_{$c} = $&loss"
    if abs(loss) gt abs($worst_loss)
      set worst_loss = "$&loss"
    end
    if $c ge 161
      let match = 100*(tnbase*512/$c/$rfnow - 1)
      echo "match_pct_{$h}_{$c} = $&match"
      if abs(match) gt abs($worst_match)
        set worst_match = "$&match"
      end
    end
  end
end
let ratio = $rf1/$rf0
echo "gain_low = $rf0"
echo "gain_high = $rf1"
echo "range_ratio = $&ratio"
echo "match_pct = $worst_match"
echo "refc_loss_pct = $worst_loss"
.endc
.end
