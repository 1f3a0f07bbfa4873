# Tutsig logic constraints

# Clock
create_clock -name clk -period 100.0 [get_ports clk]
set_input_transition 1.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Quantizer decision
# Q changes on the quantizer's delayed clock, about 3.5 ns after CLK rising at typical and within
# its 10 ns budget. Its earliest change is taken as 1 ns.
set_input_delay -clock clk -max 10.0 [get_ports q]
set_input_delay -clock clk -min 1.0 [get_ports q]

# Trim register writes
set cfg [get_ports {cfg_we cfg_addr[*] cfg_wdata[*]}]
set_input_delay -clock clk -max 20.0 $cfg
set_input_delay -clock clk -min 0.0 $cfg

# Asynchronous pins
# G, TEST and RST_N pass two-flip-flop synchronisers, so they have no relation to CLK. Each is bound
# to half a period from the pin instead of a false path, so a long wire still shows, and its hold
# check is dropped. The zero input delay only starts the bounded path.
set asynchronous [get_ports {rst_n g[*] test}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 50.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Switch controls
# The quantizer takes RSTI and AZ at CLK falling, and the other switches must have settled by then,
# so each of these is held to 45 ns after the CLK rising edge that launches it.
set switches [get_ports {rsti az clr gsel[*] tsel}]
set_output_delay -clock clk -clock_fall -max 5.0 $switches
set_output_delay -clock clk -clock_fall -min 0.0 $switches

# Park
# PARK is launched at CLK falling and sampled by the quantizer's flip-flops 3 to 7 ns after the next
# CLK rising edge. Hold it to 3 ns before that edge.
set_output_delay -clock clk -max 3.0 [get_ports park]
set_output_delay -clock clk -min 0.0 [get_ports park]

# Results
set results [get_ports {dout[*] valid ovr res[*] bs}]
set_output_delay -clock clk -max 20.0 $results
set_output_delay -clock clk -min 0.0 $results

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
