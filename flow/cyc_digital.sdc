# cyc_digital at the converter's 4 MHz clock; times in ns, loads in pF
set clk_period 250

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# DOUT_A and SOC change about 3 ns after falling edges, DOUT_B about 3 ns after rising edges, as the
# sequencer's buffered pins drive them. We allow 1 ns to 10 ns after the edge.
set_input_delay {*}$outside -clock_fall -min 1.0 [get_ports {dout_a soc}]
set_input_delay {*}$outside -clock_fall -max 10.0 [get_ports {dout_a soc}]
set_input_delay {*}$outside -min 1.0 [get_ports dout_b]
set_input_delay {*}$outside -max 10.0 [get_ports dout_b]

# The rest of the chip's logic launches and captures on rising edges, with a fifth of the period each way.
set chip_inputs [get_ports {rst_n cal_start trim_a[*] trim_b[*]}]
set_input_delay {*}$outside -min 0.0 $chip_inputs
set_input_delay {*}$outside -max 50.0 $chip_inputs
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -max 50.0 [all_outputs]
