# tx_control constraints

current_design tx_control

set period 10.0
set async_inputs [get_ports {rst_n tx_en trim_in[*]}]
set held_outputs [get_ports {fire_n trim[*]}]

# Define the clock from the squarer
create_clock -name clk_sq -period $period [get_ports clk_sq]

# Derate cells and nets by 5%
# OpenSTA takes one of -early and -late per command.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk_sq]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async_inputs
set_load 0.02 $held_outputs

# Settle outputs within 4 ns of the edge
# fire_n must change while sq is still high (half a period, 5 ns), so the
# budget counts from clk_sq at the port and includes the tree.
set_output_delay -max [expr {$period - 4.0}] -clock clk_sq $held_outputs
set_output_delay -min 0.0 -clock clk_sq $held_outputs

# Bound the asynchronous inputs
# rst_n, tx_en and trim_in change at any time and reach only the first flop
# of their synchronisers. Their hold and removal checks are cut, because a
# late or metastable first stage only moves the change by one period. A max
# delay of half a period still bounds the skew between the trim bits, so a
# moving code is torn in at most one sample, which the two-sample agreement
# rejects.
set_input_delay 0.0 -clock clk_sq $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs [expr {$period / 2}]
set_false_path -hold -from $async_inputs
