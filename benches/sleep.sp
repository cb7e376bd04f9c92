weydet asleep: supply current with EN low

.include ../spice/weydet_core.inc
.include ../spice/weydet.inc

VDD vdd 0 {vdd}
VIREF iref_supply 0 {vdd}
IIREF iref_supply iref 10u
RIREF iref_supply iref 10meg

* the host holds the IP in reset, PA idle, reference buffer quiet
VPA pa_src 0 0
RPA pa_src pa_en 50
RRF 0 rfin 25
RREF 0 refin 10
VCLK clk_src 0 PULSE(0 {vdd} 1u 100p 100p 9.9u 20u)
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

.save i(vdd) v(xdut.en_b) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vcm)
.meas tran vbn_v find v(xdut.xcore.vbn) at=2.5u
.meas tran vbp_v find v(xdut.xcore.vbp) at=2.5u

.tran 1n 3u 0 10n

* Quiet window before the CLK50K edge at 1 us and after it has settled again.
.meas tran i_avg avg i(vdd) from=2u to=3u
.meas tran en_v max v(xdut.en_b) from=0 to=3u
.meas tran i_ua param='-i_avg*1e6'
.end
