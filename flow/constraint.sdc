current_design lsar_ctrl

set period 416.667
set half [expr {$period / 2}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT DRIVERS AND LOADS
# Every input comes through a buf_2 in the analog wrapper, and every analog
# control goes into one.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set analog_outputs [get_ports {sample cmp_en vcm_split pd_a dac[*]}]
set host_outputs [get_ports {data[*] ready}]
set_load 0.01 $analog_outputs
set_load 0.05 $host_outputs

# COMPARATOR
# The comparator evaluates while clk is low and its set-reset latch holds the
# decision until the next evaluation, so cmp moves only in the low half. A
# 1 mV decision at slow_cold is allowed 50 ns, and 10 ns more covers the phase
# generator.
set_input_delay -clock clk -min $half [get_ports cmp]
set_input_delay -clock clk -max [expr {$half + 60}] [get_ports cmp]

# ASYNCHRONOUS INPUTS
# pd and start are synchronised inside. Their setup and hold against clk are
# replaced by a bound that keeps the first stage close to the port.
set_input_delay -clock clk 0 [get_ports {pd start}]
set_max_delay -ignore_clock_latency 5 -from [get_ports {pd start}]
set_false_path -hold -from [get_ports {pd start}]

# OUTPUTS
# The analog blocks act on the outputs before the comparator fires at the
# falling edge, and the DAC plates take the last 100 ns of the high half to
# settle. data and ready are held to the same budget, which is tighter than
# the host's next rising edge.
set_output_delay -clock clk -clock_fall -max 100 [all_outputs]

# CLK_A and clk leave the same macro pin through one buf_2 each, and cmp_en
# reaches the comparator clock gate through a further buf_2 and an inverter.
# It must still move at least 0.2 ns after the edge at the clk port, to cover
# the two clock buffers' unequal loads, or the comparator fires early.
set_output_delay -clock clk -min -0.2 -add_delay [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
