current_design juris_sar

# CLOCKS
set clk_period 15.625
create_clock -name clk -period $clk_period [get_ports clk]

# The comparator clock is clk gated by fire and leaves the block. It is taken through the
# gate alone, since tracing it through the enable register adds that register's delay to its
# latency. The gate's enable is checked in flow/report.tcl, where the gate's name is known.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# cmp comes from the comparator, whose extracted cell reaches RDY 2.84 ns after cmp_clk rises
# at the slow corner, its worst (comparator_decide); 0.36 ns more covers its SR latch and the
# wire. It is stored on the falling edge of clk.
set_input_delay -clock cmp_clk -max 3.2 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0.0 [get_ports cmp]

# rst_n comes from the testbench, which moves it away from the clock edges.
set_input_delay -clock clk [expr 0.2 * $clk_period] [get_ports rst_n]

# OUTPUTS
# sample, dp and dn drive the phase inverters and the bit cells, which must have moved within
# 2 ns of the falling edge of clk so that the array settles before the next rising edge.
set analog_outputs [get_ports {sample dp[*] dn[*]}]
set_output_delay -clock clk -max [expr 0.5 * $clk_period - 2.0] $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# code and valid are read by the testbench on the next rising edge.
set digital_outputs [get_ports {code[*] valid}]
set_output_delay -clock clk -max [expr 0.2 * $clk_period] $digital_outputs
set_output_delay -clock clk -min 0.0 $digital_outputs
