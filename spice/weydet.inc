* weydet top level: conversion control in d_cosim around the analog core

.subckt weydet RFIN REFIN IREF PA_EN CLK50K START RST_N HI TEST_DIV1
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 EOC ERR VDD VSS

* Input pins
* PA_EN is gated with EN at the pin, so the PA's pulses do not clock the phases
* and the control while the IP sleeps.
xpa_en_pin PA_EN_B PA_EN EN_B VDD VSS sg13g2_and2_2
xclk_pin CLK50K_B CLK50K VDD VSS sg13g2_buf_1
xstart_pin START_B START VDD VSS sg13g2_buf_1
xrst_pin RST_N_B RST_N VDD VSS sg13g2_buf_1
xhi_pin HI_PIN_B HI VDD VSS sg13g2_buf_1
xdiv_pin TEST_DIV1_B TEST_DIV1 VDD VSS sg13g2_buf_1

* Comparator decision
* READY goes through two delay gates and CMP through a plain buffer, so CMP leads the READY
* edge that samples it by 0.40 ns at the fast Liberty corner and 0.91 ns at the slow one. One
* gate left 0.15 ns, less than the routed control's own CMP path needs. Both then share one
* bridge model.
xcmp_in CMP_L CMP_A VDD VSS sg13g2_buf_1
xready_in1 READY_M READY_A VDD VSS sg13g2_dlygate4sd3_1
xready_in2 READY_L READY_M VDD VSS sg13g2_dlygate4sd3_1

* Conversion control
ain [PA_EN_B CLK50K_B START_B RST_N_B HI_PIN_B TEST_DIV1_B CMP_L READY_L]
+ [pa_en_d clk50k_d start_d rst_n_d hi_d test_div1_d cmp_d ready_d] weydet_to_logic

actrl [pa_en_d clk50k_d start_d rst_n_d hi_d test_div1_d cmp_d ready_d]
+ [code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d eoc_d err_d
+  b0_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d b8_d cmp_en_d en_n_d hi_latched_d] weydet_control

aout [code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d eoc_d err_d
+  b0_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d b8_d cmp_en_d en_n_d hi_latched_d]
+ [CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 EOC ERR
+  B0_L B1_L B2_L B3_L B4_L B5_L B6_L B7_L B8_L CMP_EN_L EN_N_L HI_L] weydet_to_analog

.model weydet_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
* The d_cosim delay is longer than a time step near an edge, so its outputs are placed
* directly. With 10 ps ngspice cut steps back behind the Icarus time at every SAR clock.
.model weydet_control d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/weydet_ctrl_cosim.vvp"] delay=100p
.model weydet_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p

* CODE, EOC and ERR leave from the control's own output cells, which the bridge
* stands for. No analog block sees them, so they carry no kit buffer here.

* Core controls
* EN crosses the bridge inverted, because d_cosim holds every output low at the operating
* point. RST_N is gated back in so that a circuit held in reset starts with the bias off.
xen_gate EN_L EN_N_L RST_N_B VDD VSS sg13g2_nor2b_1
xen_drv EN_B EN_L VDD VSS sg13g2_buf_2
xcmp_en_drv CMP_EN_B CMP_EN_L VDD VSS sg13g2_buf_2
xhi_drv HI_B HI_L VDD VSS sg13g2_buf_2
xb0_drv B0_B B0_L VDD VSS sg13g2_buf_2
xb1_drv B1_B B1_L VDD VSS sg13g2_buf_2
xb2_drv B2_B B2_L VDD VSS sg13g2_buf_2
xb3_drv B3_B B3_L VDD VSS sg13g2_buf_2
xb4_drv B4_B B4_L VDD VSS sg13g2_buf_2
xb5_drv B5_B B5_L VDD VSS sg13g2_buf_2
xb6_drv B6_B B6_L VDD VSS sg13g2_buf_2
xb7_drv B7_B B7_L VDD VSS sg13g2_buf_2
xb8_drv B8_B B8_L VDD VSS sg13g2_buf_2

* Analog core
xcore RFIN REFIN IREF PA_EN_B EN_B HI_B CMP_EN_B B0_B B1_B B2_B B3_B B4_B B5_B B6_B B7_B B8_B
+ CMP_A READY_A VDD VSS weydet_core

.ends weydet
