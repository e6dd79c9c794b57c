# PaceGuard logic constraints

current_design pg_logic

# Oscillator clock
# 300 us lies under the shortest period of any die: about 399 us once trimmed (fast_hot), and 0.675 of 509 us (344 us)
# before trim at code 16, about 317 us at 70 C. The clock is high only while the ramp is reset (3 us at fast_hot), so
# the falling edge that releases the start flip-flops is put 2 us after the rising one.
set clk_period 300000
create_clock -name clk -period $clk_period -waveform {0 2000} [get_ports clk]

# STIM clock
# STIM clocks the request flip-flop and closes the hold latch. It is given a 2 us period so that the latch-to-flip-flop
# path is held to a 1 us low phase, far shorter than any pacing request.
create_clock -name stim -period 2000 [get_ports stim]

# The request enters the oscillator's domain through the two-flop synchroniser, and the hold latch and the request
# flip-flop are cleared from that domain without regard to STIM, so the two clocks are asynchronous.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks stim]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Inputs and outputs
set_input_delay 0 -clock clk [get_ports {tc[*] ready test}]
set_output_delay 0 -clock clk [all_outputs]

# READY resets the logic asynchronously and is released through the two start flip-flops, whose first stage may go
# metastable, so no path from it is timed.
set_false_path -from [get_ports ready]

# The terminal count is set once per die at production and is static while the counter runs.
set_false_path -from [get_ports {tc[*]}]

# TEST only selects the oscillator onto the BALANCE pin for the tester and is held while it measures. The balance
# switch is driven from BAL_EN ahead of the mux, so a glitch at the change reaches only the pad.
set_false_path -from [get_ports test]
