# CLOCK
# The hit is high for 40 to 60 % of its period. HIT_HIGH_PCT picks the limit, and the
# flow repairs and times the design at both.
set hit_period 1.6
set hit_high_pct 40
if {[info exists ::env(HIT_HIGH_PCT)]} {
  set hit_high_pct $::env(HIT_HIGH_PCT)
}
create_clock -name hit_clk -period $hit_period \
  -waveform [list 0 [expr {$hit_period * $hit_high_pct / 100.0}]] [get_ports hit_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]   ;# DAC switch gates and wire

# THERM
# The sense flip-flops are clocked by leaves of the same hit tree as hit_clk, within
# 10 ps of it. Every therm bit is within 10 % of a rail 600 ps after the hit at slow_cold,
# except for hits within 1 ps of an edge, which the rising-edge register behind the
# falling-edge capture resolves. A bit changes no earlier than 85 ps after the next hit
# (flop bench at the ff, 1.32 V, 100 C crossing), less the 10 ps of leaf skew.
set_input_delay -clock hit_clk -max 0.610 [get_ports {therm[*]}]
set_input_delay -clock hit_clk -min 0.075 [get_ports {therm[*]}]

# ASYNCHRONOUS INPUTS
# rst_n asserts asynchronously and start is a level request, and both pass through
# synchronisers. They are held to one hit period from the clock edge and have no hold
# or removal check.
set_input_delay -clock hit_clk 0.0 [get_ports {rst_n start}]
set_max_delay $hit_period -ignore_clock_latency -from [get_ports {rst_n start}]
set_false_path -hold -from [get_ports {rst_n start}]

# OUTPUTS
# The codes and flags feed the DACs and pins, which no clock samples. A change must
# settle within one hit period of its clock edge.
set_max_delay $hit_period -ignore_clock_latency -to [all_outputs]
set_false_path -hold -to [all_outputs]
