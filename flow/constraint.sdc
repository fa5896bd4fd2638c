#------------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the calibration FSM
#------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set period       1000.0
set input_ports  [get_ports {cmp}]
set async_ports  [get_ports {rst_n ok track}]
set output_ports [all_outputs]

# clock
create_clock -name clk -period $period [get_ports clk]

# drivers and loads
# Every analog output is taken as strong as sg13g2_buf_2, and every output
# drives the A pin of one sg13g2_buf_2 (2.6 fF) through a short wire.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 $output_ports

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# port budgets
# The comparator latches on strobe and its output is sampled one cycle later,
# so half a cycle is left outside for the latch decision. The analog blocks
# see trim, en, hold, strobe, up, down, band, done and err through their
# buffers and get half a cycle.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {0.5 * $period}] $input_ports
set_input_delay  {*}$outside -min 0.0 $input_ports
set_output_delay {*}$outside -max [expr {0.5 * $period}] $output_ports
set_output_delay {*}$outside -min 0.0 $output_ports

# asynchronous inputs
# rst_n and ok come from the start-up block and track from outside, with no
# relation to clk. ok and track each enter a three-register synchroniser.
# Each input keeps a 20 ns bound to every register so that all registers see
# a change within one narrow window. The zero input delay only gives each
# bound a clocked start.
set_input_delay  {*}$outside 0.0 $async_ports
set_max_delay 20.0 -ignore_clock_latency -from $async_ports
set_false_path -hold -from $async_ports
