# Timing constraints of the start-up calibration logic (ns, pF)

# the fastest sample clock: high at least 1.2 us, then low at least 0.5 us
set period 1700
set high 1200
create_clock -name clk -period $period -waveform [list 0 $high] [get_ports clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# a kit buffer's drive at each input
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
# each output drives a kit buffer and a short line
set_load 0.010 [all_outputs]

set decisions [get_ports {dout[*]}]
# dout settles at most 400 ns after a falling edge: 100 ns before the rising edge at the least low time
set_input_delay -clock clk -max [expr {$period - 100}] $decisions
# and holds at least 2 ns past the rising edge at the pins
set_input_delay -clock clk -min 2 $decisions

# the converter samples the controls on the falling edge, so they settle within the high time
set_output_delay -clock clk -clock_fall 0 [get_ports {cal tap[*] trim[*] cal_done}]

# rst_n is asynchronous: its wire gets a bound, not a clocked check
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
# nor a hold check; the synchroniser releases the registers
set_false_path -hold -from [get_ports rst_n]
