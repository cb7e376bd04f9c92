# Conversion control: clocks, port budgets and derates

# Clocks
# PA_EN is timed at its shortest high time, 5 ns (5% duty at 10 MHz), because registers use
# both of its edges. READY rises at most once in a PA_EN period.
create_clock -name PA_EN -period 100 -waveform {0 5} [get_ports PA_EN]
create_clock -name CLK50K -period 20000 [get_ports CLK50K]
create_clock -name READY -period 100 [get_ports READY]
create_clock -name START -period 1000 [get_ports START]

# The four clocks come from unrelated sources
set_clock_groups -name unrelated -asynchronous \
  -group PA_EN -group CLK50K -group READY -group START

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads
# The pins reach the control through the core's kit buffers, and its outputs to the analog
# blocks drive sg13g2_buf_2 inputs (3 fF) over a short wire.
set_driving_cell -lib_cell sg13g2_and2_2 -pin X [get_ports PA_EN]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X \
  [get_ports {CLK50K START RST_N HI TEST_DIV1 CMP}]
set_driving_cell -lib_cell sg13g2_dlygate4sd3_1 -pin X [get_ports READY]
set_load 0.008 [get_ports {B[*] CMP_EN EN}]
set_load 0.010 [get_ports {CODE[*] EOC ERR HI_LATCHED}]

# Inputs
# HI and TEST_DIV1 are set at least 20 ns before START rises and held 20 ns after it.
set start_period [get_property [get_clocks START] period]
set_input_delay -clock START -max [expr {$start_period - 20}] [get_ports {HI TEST_DIV1}]
set_input_delay -clock START -min 20 [get_ports {HI TEST_DIV1}]

# CMP settles ahead of the READY edge that samples it, because READY goes through two delay
# gates and CMP through a plain buffer. A falling CMP takes one NAND more in the comparator's
# output latch and leads by 0.40 ns at the fast corner and 0.91 ns at the slow one.
# A session that times one corner sets weydet_corner, and one with both takes the smaller lead.
# CMP then holds until the next decision, at least 75 ns later, of which we take 50.
set cmp_lead 0.40
if {[info exists ::weydet_corner] && $::weydet_corner eq "slow"} {
  set cmp_lead 0.91
}
set ready_period [get_property [get_clocks READY] period]
set_input_delay -clock READY -max [expr {$ready_period - $cmp_lead}] [get_ports CMP]
set_input_delay -clock READY -min 50 [get_ports CMP]

# RST_N is asserted and released with no relation to any clock, so it has no hold check.
# A bound keeps its release within a fraction of the fastest period.
set_max_delay 10 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# Outputs
# Each output must settle within its budget after the clock edge that launches it.
proc settle_within {clock budget ports} {
  set period [get_property [get_clocks $clock] period]
  set_output_delay -clock $clock -max [expr {$period - $budget}] -add_delay $ports
  set_output_delay -clock $clock -min 0 -add_delay $ports
}

settle_within READY 5 [get_ports {B[*]}]
settle_within START 5 [get_ports {B[*]}]
settle_within READY 10 [get_ports {CODE[*] EOC ERR EN}]
settle_within CLK50K 10 [get_ports {EOC ERR EN}]
settle_within START 10 [get_ports {EOC ERR EN HI_LATCHED}]

# CMP_EN changes only after a PA_EN falling edge, and the phases block samples it on that
# same edge through its own buffer, inverter and flip-flop (hold met 0.15 ns after the pin's
# edge at the slow corner). Its auto-zero gate also needs CMP_EN to stay until the ramp's
# inverter has fallen, about 0.4 ns after the edge. A minimum output delay of -0.5 ns holds
# CMP_EN for 0.5 ns after the edge at the port, with no credit for the sg13g2_buf_2 that
# drives CMP_EN into the core.
set_output_delay -clock PA_EN -clock_fall -max 90 [get_ports CMP_EN]
set_output_delay -clock PA_EN -clock_fall -min -0.5 [get_ports CMP_EN]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
