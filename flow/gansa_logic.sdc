# CLOCK
# 26 MHz with a duty cycle of 45 to 55 %. The waveform has the short high phase,
# and comp's input delay adds what the short low phase takes away.
set period 38.46
set short_phase 17.31
create_clock -name clk -period $period -waveform [list 0 $short_phase] [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]  ;# the clock buffer's 2/1 um logic stage
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports comp]  ;# the latch's NOR
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_load 0.05 [get_ports {start stop sample trim_step}]  ;# up to ten plate decoders
set_load 0.02 [get_ports {dac_bits[*] code[*] valid}]

# COMPARATOR
# comp follows the falling edge by at most 4 ns and is taken on the next rising
# edge. The SR latch holds it while the StrongARM resets, so it never changes
# before the falling edge.
set_input_delay -clock clk -clock_fall -max [expr {4.0 + $period - 2 * $short_phase}] [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# RESET
# rst_n is asynchronous and released through the two-flip-flop synchroniser, so
# its recovery check gives way to a bound on the wire and its removal check goes.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# PLATE OUTPUTS
# The plan allows 3 ns from the clock edge to a plate moving. From the clk pin,
# clock gates included, the logic gets 2.5 ns of it, because the set flip-flops
# (start, sample) take 1.4 ns to a rising output at the slow view.
set plate_budget 2.5
set plates [get_ports {dac_bits[*] start stop sample}]
set_output_delay -clock clk -max [expr {$period - $plate_budget}] $plates
set_output_delay -clock clk -min 0 $plates

# trim_step rises on the falling edge and ends on a rising edge. Its delay counts
# against the next rising edge: the rise gets the plates' budget after the
# falling edge, and the end gets the high phase more.
set_output_delay -clock clk -max [expr {$period - $short_phase - $plate_budget}] [get_ports trim_step]
set_output_delay -clock clk -min 0 [get_ports trim_step]

# CHIP OUTPUTS
set chip_outputs [get_ports {code[*] valid}]
set_output_delay -clock clk -max [expr {$period / 2}] $chip_outputs
set_output_delay -clock clk -min 0 $chip_outputs
