current_design sar_ctrl

# CLOCK
# 16 MHz from the host with 1 ns edges; every register takes the falling edge
create_clock -name clk -period 62.5 -waveform {0 31.25} [get_ports clk]
set_input_transition 1.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set host_inputs [get_ports {en rst_n}]
set analog_outputs [get_ports {trk rst holdb aon pdrv[*] ndrv[*]}]
set host_outputs [get_ports {code[*] done busy}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
# cmp comes from the latch's set-reset stage, about an inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]
# switch gate or driver input of 20 to 50 fF, with 200 um of metal2 at 0.15 fF/um
set_load 0.08 $analog_outputs
# host's register input, with 300 um of metal2 at 0.15 fF/um
set_load 0.05 $host_outputs

# COMPARATOR INPUT
# Delays count from the rising edge and the registers take the falling one, so
# these are half-cycle paths: the latch's decision comes 5.7 ns after the rise
# at the earliest and 24 ns at ss_cold, which leaves 7.25 ns to the fall.
set_input_delay -max 24.0 -clock clk [get_ports cmp]
set_input_delay -min 5.7 -clock clk [get_ports cmp]

# ANALOG OUTPUTS
# Launched at the fall; a driver settles its capacitor to 1/4 LSB in 25 ns and
# the latch evaluates after the next rise, so 6.25 ns remain to the pins.
set_output_delay -max 25.0 -clock clk $analog_outputs
set_output_delay -min 0.0 -clock clk $analog_outputs

# HOST OUTPUTS
# The host's registers take code, done and busy at the rising edge, 10 ns kept for its side
set_output_delay -max 10.0 -clock clk $host_outputs
set_output_delay -min 0.0 -clock clk $host_outputs

# ASYNCHRONOUS INPUTS
# en passes a two-register synchroniser and rst_n clears the registers at any
# time, so neither has a clock edge: each keeps a bound and no hold check.
set_input_delay 0.0 -clock clk $host_inputs
set_max_delay 10.0 -ignore_clock_latency -from $host_inputs -to [all_registers]
set_false_path -hold -from $host_inputs

# en reaches aon through one gate; the bound counts aon's 25 ns output delay, so 10 ns remain
set_max_delay 35.0 -from [get_ports en] -to [get_ports aon]
