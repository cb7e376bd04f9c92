weydet co-simulation smoke test: ten SAR clocks at 10 MHz with a stand-in core

* Run by hand from a copy in which $ROOT of spice/weydet.inc is the project root, with the
* kit's .spiceinit (PDK=ihp-sg13g2) in the working folder.

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/weydet.inc

* Stand-in core for this test only
* CMP is the level on RFIN. A pulse is compared when CMP_EN was high at its rising edge, and
* READY then rises a few nanoseconds after its falling edge.
.subckt weydet_core RFIN REFIN IREF PA_EN EN HI CMP_EN B0 B1 B2 B3 B4 B5 B6 B7 B8
+ CMP READY VDD VSS
xcmp CMP RFIN VDD VSS sg13g2_buf_1
xmark MARK PA_EN CMP_EN CMP_EN VDD VSS sg13g2_dfrbpq_1
xd1 P1 PA_EN VDD VSS sg13g2_dlygate4sd3_1
xd2 P2 P1 VDD VSS sg13g2_dlygate4sd3_1
xd3 P3 P2 VDD VSS sg13g2_dlygate4sd3_1
xd4 P4 P3 VDD VSS sg13g2_dlygate4sd3_1
xd5 P5 P4 VDD VSS sg13g2_dlygate4sd3_1
xlate LATE P3 VDD VSS sg13g2_inv_1
xready READY MARK LATE P5 VDD VSS sg13g2_and3_1
.ends weydet_core

* Supply and pins
vsupply vdd 0 {vdd}
vpa_en pa_en_src 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
rpa_en pa_en_src pa_en 50
vclk clk_src 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0
+ 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0)
rclk clk_src clk50k 50
vstart start_src 0 {vdd}
rstart start_src start 50
vrst rst_src 0 {vdd}
rrst rst_src rst_n 50
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vdiv div_src 0 {vdd}
rdiv div_src test_div1 50
rrefin refin 0 50
riref iref 0 1k

* CMP pattern for code 357 (1 0110 0101), one bit per pulse from clock 2 on
vcmp cmp_src 0 pwl(0 0
+ 220n 0 220.1n {vdd}
+ 320n {vdd} 320.1n 0
+ 420n 0 420.1n {vdd}
+ 520n {vdd} 520.1n {vdd}
+ 620n {vdd} 620.1n 0
+ 720n 0 720.1n 0
+ 820n 0 820.1n {vdd}
+ 920n {vdd} 920.1n 0
+ 1020n 0 1020.1n {vdd})
rcmp cmp_src rfin 50

xdut rfin refin iref pa_en clk50k start rst_n hi test_div1
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 eoc err vdd 0 weydet

.control
set num_threads=1
save pa_en eoc err code0 code1 code2 code3 code4 code5 code6 code7 code8
+ xdut.en_b xdut.cmp_en_b xdut.hi_b xdut.ready_a xdut.ready_l xdut.cmp_a xdut.cmp_l
+ xdut.b0_b xdut.b1_b xdut.b2_b xdut.b3_b xdut.b4_b xdut.b5_b xdut.b6_b xdut.b7_b xdut.b8_b
tran 0.5n 1.2u

* Decoded trial code and result
let half = 0.6
let trial = (v(xdut.b0_b) gt half) + 2*(v(xdut.b1_b) gt half) + 4*(v(xdut.b2_b) gt half)
+ + 8*(v(xdut.b3_b) gt half) + 16*(v(xdut.b4_b) gt half) + 32*(v(xdut.b5_b) gt half)
+ + 64*(v(xdut.b6_b) gt half) + 128*(v(xdut.b7_b) gt half) + 256*(v(xdut.b8_b) gt half)
let result = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half)
+ + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
+ + 64*(v(code6) gt half) + 128*(v(code7) gt half) + 256*(v(code8) gt half)

meas tran en_at_zero find v(xdut.en_b) at=0
meas tran hi_at_zero find v(xdut.hi_b) at=0
meas tran hi_rise_time when v(xdut.hi_b)=0.6 rise=1
meas tran cmp_en_rise_time when v(xdut.cmp_en_b)=0.6 rise=1
meas tran trial_1 find trial at=195n
meas tran trial_2 find trial at=295n
meas tran trial_3 find trial at=395n
meas tran trial_4 find trial at=495n
meas tran trial_5 find trial at=595n
meas tran trial_6 find trial at=695n
meas tran trial_7 find trial at=795n
meas tran trial_8 find trial at=895n
meas tran trial_9 find trial at=995n
meas tran ready_rise_1 when v(xdut.ready_a)=0.6 rise=1
meas tran eoc_time when v(eoc)=0.6 rise=1
meas tran en_fall_time when v(xdut.en_b)=0.6 fall=1
meas tran err_max max v(err)
meas tran code find result at=1.19u
meas tran ready_delay_time trig v(xdut.ready_a) val=0.6 rise=1 targ v(xdut.ready_l) val=0.6 rise=1
meas tran cmp_delay_time trig v(xdut.cmp_a) val=0.6 rise=1 targ v(xdut.cmp_l) val=0.6 rise=1
let cmp_en_rise_ns = cmp_en_rise_time*1e9
let eoc_ns = eoc_time*1e9
let en_fall_ns = en_fall_time*1e9
let ready_delay_ps = ready_delay_time*1e12
let cmp_delay_ps = cmp_delay_time*1e12
let hi_rise_ps = hi_rise_time*1e12
print hi_rise_ps cmp_en_rise_ns eoc_ns en_fall_ns ready_delay_ps cmp_delay_ps
rusage time
.endc
.end
