weydet conversion at pin_dbm in the range hi

.param pin_dbm=-4 hi=1
* PA_EN high time and the RF envelope's flat top, 50% duty unless set
.param pa_high=49.9n rf_top=49n

.include ../spice/weydet_core.inc
.include ../spice/weydet.inc

* supply and reference current
VDD vdd 0 {vdd}
VIREF iref_supply 0 {vdd}
IIREF iref_supply iref 10u
RIREF iref_supply iref 10meg

* PA: PA_EN at 10 MHz from 20 ns, RF follows it by 1 ns with 1 ns ramps.
* A short pulse at 8 ns arms CMP_EN, as the train's previous pulse would, so the train's
* first pulse is already compared. The port sees 160 mV peak at 0 dBm (board coupler and
* 6 dB network).
VPAARM pa_arm 0 PULSE(0 {vdd} 8n 100p 100p 1.9n 1)
VPA pa_src pa_arm PULSE(0 {vdd} 20n 100p 100p {pa_high} 100n)
RPA pa_src pa_en 50
VENVARM env_arm 0 PULSE(0 1 9n 1n 1n 0.1n 1)
VENV env env_arm PULSE(0 1 21n 1n 1n {rf_top} 100n)
BRF rf_src 0 V = {0.16*pow(10,pin_dbm/20)} * v(env) * sin(2*pi*2.4e9*time)
RRF rf_src rfin 25

* reference from the host buffer, 90 degrees ahead of the RF
VREF ref_src 0 SIN(0 {0.16*(1+hi)} 2.4e9 0 0 90)
RREF ref_src refin 10

* control pins: START and RST_N high from the start, two quick CLK50K edges for the wake
* count, so the first pulse is already compared
VCLK clk_src 0 PWL(0 0 1.9n 0 2n {vdd} 3.9n {vdd} 4n 0 5.9n 0 6n {vdd} 7.9n {vdd} 8n 0)
RCLK clk_src clk50k 50
VSTART start_src 0 {vdd}
RSTART start_src start 50
VRST rst_src 0 {vdd}
RRST rst_src rst_n 50
VHI hi_src 0 {hi*vdd}
RHI hi_src hi_pin 50
VDIV div_src 0 {vdd}
RDIV div_src test_div1 50

xdut rfin refin iref pa_en clk50k start rst_n hi_pin test_div1
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 eoc err vdd 0 weydet

* host register inputs and wires
CLOAD0 code0 0 5f
CLOAD1 code1 0 5f
CLOAD2 code2 0 5f
CLOAD3 code3 0 5f
CLOAD4 code4 0 5f
CLOAD5 code5 0 5f
CLOAD6 code6 0 5f
CLOAD7 code7 0 5f
CLOAD8 code8 0 5f
CLOADE eoc 0 5f
CLOADR err 0 5f

.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
.save v(eoc) v(err) i(vdd) v(refin) v(ref_src)

* operating point
* The drawn pair keeps the kit's HBT self-heating, and at ff_hot the operating point
* fails unless its thermal nodes start at zero.
.nodeset v(xdut.xcore.xdet.xqrf.t)=0 v(xdut.xcore.xdet.xqtn.t)=0
* The hold flip-flop is cleared at the operating point (PA_EN low), but at ss_cold Newton,
* gmin and source stepping all fail to find that solution. Starting the flip-flop in the
* state that its clear gives is the only start found that converges; a node set does not.
.ic v(xdut.xcore.xphases.holdq)=0 v(xdut.xcore.xphases.xholdff.net5)=0

* ngspice cuts trtol from 7 to 1 whenever a deck holds XSPICE devices, here only the control
* and its bridges, which store no charge. We set it back to 7, so the 16 ps maximum step, 26
* points a carrier period, sets the step rather than the error estimate.
.control
set xtrtol=7
.endc

.tran 1p 1u 0 16p

.meas tran eoc_ns when v(eoc)={vdd/2} rise=1
.meas tran i_vdd_avg avg i(vdd) from=120n to=920n
.meas tran p_ref_avg avg par('v(refin)*(v(ref_src)-v(refin))/10') from=120n to=920n
.meas tran code0_v find v(code0) at=0.99u
.meas tran code1_v find v(code1) at=0.99u
.meas tran code2_v find v(code2) at=0.99u
.meas tran code3_v find v(code3) at=0.99u
.meas tran code4_v find v(code4) at=0.99u
.meas tran code5_v find v(code5) at=0.99u
.meas tran code6_v find v(code6) at=0.99u
.meas tran code7_v find v(code7) at=0.99u
.meas tran code8_v find v(code8) at=0.99u
.meas tran eoc_v find v(eoc) at=0.99u
.meas tran err_v find v(err) at=0.99u

.end
