# wealdamp_ctrl: the microcontroller's peripheral clock, 50 MHz at most; en, gain and rst_n come
# from its registers, PD and S1 to S8 with their complements (PDB, S1B to S8B) go to the analog
# side's level shifters, ready to its sequencer
current_design wealdamp_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n en gain[*]}]
set outputs [get_ports {PD S1 S2 S4 S8 PDB S1B S2B S4B S8B ready}]

# the microcontroller's register outputs and clock tree, through buffers of its own
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
# a level shifter's nfet gate and about 100 um of wire
set_load 0.02 $outputs
set_max_transition 1.0 [current_design]
set_max_fanout 12 [current_design]

# port budgets from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
# the microcontroller's clock to output and its bus: 6 ns at most, 0.5 ns at least
set_input_delay {*}$outside -max 6.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
# the sequencer's setup and the wire to it; 0 ns hold at the pins
set_output_delay {*}$outside -max 6.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
