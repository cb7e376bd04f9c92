weydet asleep while the PA pulses: supply current with EN low

.include ../spice/weydet_core.inc
.include ../spice/weydet.inc

VDD vdd 0 {vdd}

* The host's 10 uA into IREF comes from its own supply and is not counted.
VIREF iref_supply 0 {vdd}
IIREF iref_supply iref 10u
RIREF iref_supply iref 10meg

* PA pulsing at 10 MHz and the host's reference running, with the IP held in reset
* The RF follows PA_EN by 1 ns at +6 dBm, the top of the high range, and the
* reference runs at the high range's 320 mV.
VPA pa_src 0 PULSE(0 {vdd} 50n 100p 100p 49.9n 100n)
RPA pa_src pa_en 50
VENV env 0 PULSE(0 1 51n 1n 1n 48.9n 100n)
BRF rf_src 0 V = {0.16*pwr(10, 6/20)} * v(env) * sin(2*pi*2.4e9*time)
RRF rf_src rfin 25
VREF ref_src 0 SIN(0 0.32 2.4g 0 0 90)
RREF ref_src refin 10
VCLK clk_src 0 PULSE(0 {vdd} 100n 100p 100p 9.9u 20u)
RCLK clk_src clk50k 50
VSTART start_src 0 0
RSTART start_src start 50
VRST rst_src 0 0
RRST rst_src rst_n 50
VHI hi_src 0 0
RHI hi_src hi_pin 50
VDIV div_src 0 0
RDIV div_src test_div1 50

xdut rfin refin iref pa_en clk50k start rst_n hi_pin test_div1
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 eoc err vdd 0 weydet

* host register inputs
xload0 nc0 code0 vdd 0 sg13g2_inv_1
xload1 nc1 code1 vdd 0 sg13g2_inv_1
xload2 nc2 code2 vdd 0 sg13g2_inv_1
xload3 nc3 code3 vdd 0 sg13g2_inv_1
xload4 nc4 code4 vdd 0 sg13g2_inv_1
xload5 nc5 code5 vdd 0 sg13g2_inv_1
xload6 nc6 code6 vdd 0 sg13g2_inv_1
xload7 nc7 code7 vdd 0 sg13g2_inv_1
xload8 nc8 code8 vdd 0 sg13g2_inv_1
xloade nce eoc vdd 0 sg13g2_inv_1
xloadr ncr err vdd 0 sg13g2_inv_1

.save i(vdd) v(xdut.en_b) v(xdut.pa_en_b) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vcm)
.meas tran vbn_v find v(xdut.xcore.vbn) at=0.5u
.meas tran vbp_v find v(xdut.xcore.vbp) at=0.5u

* The extracted pair has the kit's self-heating on, and with its sinks off in
* sleep the thermal nodes find no operating point unless they start at zero.
.nodeset v(xdut.xcore.xdet.xqrf.t)=0 v(xdut.xcore.xdet.xqtn.t)=0

* ngspice cuts trtol from 7 to 1 whenever a deck holds XSPICE devices. We set it to 3 only,
* because 7 moved i_ua by 9 nA at tt.
.control
set xtrtol=3
.endc

.tran 1n 0.5u 0 40p

* Two whole PA_EN periods, well after the CLK50K edge at 100 ns. That edge comes
* once in 20 us, so a window that held it would count it 20 times over. Averages
* over 0.3 to 0.5, 0.5 to 1.0 and 1.0 to 1.5 us agreed within 3 nA at ff_hot.
.meas tran i_avg avg i(vdd) from=0.3u to=0.5u
.meas tran en_v max v(xdut.en_b) from=0 to=0.5u
.meas tran pa_core_v max v(xdut.pa_en_b) from=0 to=0.5u
.meas tran i_ua param='-i_avg*1e6'
.end
