# Wake-up sequencer constraints

current_design wake_sequencer

# clock PHI1 at 10 MHz, 47 ns high
create_clock -name phi1 -period 100 -waveform {0 47} [get_ports PHI1]
set_clock_uncertainty 0.1 [get_clocks phi1]

# Take EN as a false path rather than give it an input delay. It arrives at any
# phase of PHI1 and clears every register at once. Its release matters only at
# the synchroniser's first stage, because every other register keeps its
# cleared value until the synchroniser's output rises. BIAS_EN is a buffered
# copy of EN and has no clocked path.
set_false_path -from [get_ports EN]

# HOLD gates PHI2 in the phase generator, so HOLD and READY must settle while
# PHI1 is still high.
set_output_delay -clock phi1 -max 53 [get_ports {HOLD READY}]
set_output_delay -clock phi1 -min 0 [get_ports {HOLD READY}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# derate by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05
