create_clock -name clk -period 10 [get_ports clk]

# feedthrough: setup 10 - 1.0 - 8.5 = 0.5 ns, hold 0.5 - 0.3 = 0.2 ns
set_input_delay -clock clk -max 1.0 [get_ports a]
set_input_delay -clock clk -min 0.5 [get_ports a]
set_output_delay -clock clk -max 8.5 [get_ports y]
set_output_delay -clock clk -min -0.3 [get_ports y]

# d arrives 1 ns into the low phase, so the latch borrows, and q has some ns to spare
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports d]
set_input_delay -clock clk -min 3.0 -add_delay [get_ports d]
set_output_delay -clock clk -max 0 [get_ports q]
