* sh_slew: follower slew and held level for detector-like steps in a 5 ns burst

* supply
VSUPPLY VDD 0 {vdd}
VGROUND VSS 0 0

* bias from 10 uA, enabled
IREF VDD IREF 10u
RIREF VDD IREF 10meg
VENABLE ENSOURCE 0 {vdd}
RENABLE ENSOURCE ENIN 50
XENABLE EN ENIN VDD VSS sg13g2_buf_1
XBIAS IREF EN VBN VBP VCM VCMC VDD VSS bias

* detector outputs
* Rest at 0.54 V (the ff_hot level), a step of 110 mV or 55 mV
* from 10 ns, when the window opens, in 0.1 ns so that the follower and not the
* source sets the slope. A charging detector pulls up hard, so the
* source is 200 ohm here.
VBIG BIGSOURCE 0 pwl(0 0.54 10n 0.54 10.1n 0.65)
VSMALL SMALLSOURCE 0 pwl(0 0.54 10n 0.54 10.1n 0.595)
RBIG BIGSOURCE BIG 200
RSMALL SMALLSOURCE SMALL 200
CBIG BIG 0 0.5p
CSMALL SMALL 0 0.5p

* hold 2.7 ns into the window (a 5 ns burst), or 50 ns in for the settled level
VSHORT SHORTSOURCE 0 pwl(0 0 12.7n 0 12.8n {vdd})
VLONG LONGSOURCE 0 pwl(0 0 60n 0 60.1n {vdd})
RSHORT SHORTSOURCE SHORTIN 50
RLONG LONGSOURCE LONGIN 50
XSHORT HOLDSHORT SHORTIN VDD VSS sg13g2_buf_4
XSHORTB HOLDSHORTB HOLDSHORT VDD VSS sg13g2_inv_4
XLONG HOLDLONG LONGIN VDD VSS sg13g2_buf_4
XLONGB HOLDLONGB HOLDLONG VDD VSS sg13g2_inv_4

* sample-and-holds
XBIGSHORT BIG OUTBIGSHORT HOLDSHORT HOLDSHORTB VBP VDD VSS sh
XBIGLONG BIG OUTBIGLONG HOLDLONG HOLDLONGB VBP VDD VSS sh
XSMALLSHORT SMALL OUTSMALLSHORT HOLDSHORT HOLDSHORTB VBP VDD VSS sh
XSMALLLONG SMALL OUTSMALLLONG HOLDLONG HOLDLONGB VBP VDD VSS sh

* comparator input during the window: C_IN in series with the floating preamp input
XLOAD1 OUTBIGSHORT 0 cap_cmim w=6.3u l=6.3u
XLOAD2 OUTBIGLONG 0 cap_cmim w=6.3u l=6.3u
XLOAD3 OUTSMALLSHORT 0 cap_cmim w=6.3u l=6.3u
XLOAD4 OUTSMALLLONG 0 cap_cmim w=6.3u l=6.3u

.nodeset v(IREF)=0.6 v(VBN)=0.45 v(VBP)=0.55

.control
save v(XBIGSHORT.FOLLOW) v(OUTBIGSHORT) v(OUTBIGLONG) v(OUTSMALLSHORT) v(OUTSMALLLONG)
tran 10p 70n
let slope = deriv(v(XBIGSHORT.FOLLOW))
meas tran slew max slope from=10n to=13n
meas tran rest_big find v(OUTBIGSHORT) at=9n
meas tran rest_small find v(OUTSMALLSHORT) at=9n
meas tran held_big find v(OUTBIGSHORT) at=20n
meas tran settled_big find v(OUTBIGLONG) at=65n
meas tran held_small find v(OUTSMALLSHORT) at=20n
meas tran settled_small find v(OUTSMALLLONG) at=65n
let slew_mv_ns = slew * 1e-6
let held_big_mv = (held_big - rest_big) * 1000
let settled_big_mv = (settled_big - rest_big) * 1000
let held_small_mv = (held_small - rest_small) * 1000
let settled_small_mv = (settled_small - rest_small) * 1000
let held_ratio = held_big_mv / held_small_mv
echo "slew_mv_ns = $&slew_mv_ns"
echo "held_big_mv = $&held_big_mv"
echo "settled_big_mv = $&settled_big_mv"
echo "held_small_mv = $&held_small_mv"
echo "settled_small_mv = $&settled_small_mv"
echo "held_ratio = $&held_ratio"
.endc
.end
