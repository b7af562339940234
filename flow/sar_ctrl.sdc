current_design sar_ctrl

# CLOCK
# The high phase is the 40 % duty extreme of the 20 MHz clock. It bounds the
# half-clock paths into the negedge phase flops and into the comparator clock
# gate, whose enable latch closes on the falling edge of clk.
set clk_period 50.0
if {[info exists ::env(CONTROL_PERIOD_NS)]} {
  set clk_period $::env(CONTROL_PERIOD_NS)
}
create_clock -name clk -period $clk_period -waveform [list 0 [expr {0.4 * $clk_period}]] [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# INPUTS
set_input_delay 10.0 -clock clk [get_ports {slow chan* scan}]

# The comparator fires with cmp_clk on the falling edge and resolves within
# 5 ns, plus 1 ns for the gate and the wire.
set_input_delay -max 6.0 -clock clk -clock_fall [get_ports cmp]
set_input_delay -min 0.5 -clock clk -clock_fall [get_ports cmp]

# The reset is asynchronous and released through the synchronizer, so it only
# keeps a bound on its way to the first two stages.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# The drivers and switches take the first half clock to settle, so every
# output must follow its launching edge within 5 ns. cmp_clk is a clock.
set outputs [get_ports {trk_top trk_in drv_en mux_en* dacp* dacn* mode dout* valid}]
set_output_delay 0.0 -clock clk $outputs
set_max_delay 5.0 -to $outputs
