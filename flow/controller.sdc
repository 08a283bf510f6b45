create_clock -name clk -period 10 [get_ports clk]

# array timing
# Times after wl_en in the decoder testbench at ss: the near and far ends of the wordline,
# the input of rsel_off's driver and sae (wl_near_rise_ns, wl_far_rise_ns, rsel_off_drive_ns
# and sae_rise_ns). They count here from wl_en's own budget, and every deadline keeps a
# margin of 0.1 ns. rsel_off's time is taken at its driver's input, because the driving
# cell below adds that driver's delay.
set wl_en_budget 0.7
set wordline_near [expr {$wl_en_budget + 0.44}]
set wordline_far [expr {$wl_en_budget + 0.45}]
set rsel_off_drive [expr {$wl_en_budget + 1.47}]
set sae_rise [expr {$wl_en_budget + 1.49}]
set margin 0.1

# The sense-enable chain is a virtual clock whose rising edge is rsel_off's.
create_clock -name sense -period 10 -waveform [list $rsel_off_drive [expr {$rsel_off_drive + 5}]]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n en we addr[*] din[*]}]
set chain [get_ports rsel_off]

# drivers
# Times count from the clk pin, where the access starts, so clk gets an edge and no driver.
# rsel_off comes from the decoder's 0.84/1.68 um inverter, modelled by the weaker inv_1,
# through 16 cell pitches of wire.
set_input_transition 0.15 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $chain

# array loads
# Lines that cross the array carry 63 cell pitches of wire at periphery_wire_c (0.987 fF)
# of spice/wire_loads.spice on top of the device load of the controller testbench.
set pitch_wire 0.000987
set line_wire [expr {63 * $pitch_wire}]
set_load [expr {0.190 + $line_wire}] [get_ports pre_b]
set_load [expr {0.060 + $line_wire}] [get_ports {wen wsel[*] rsel_b[*]}]
set_load 0.060 [get_ports wl_en]
set_load 0.020 [get_ports {rd ra[*] wd[*]}]
set_load [expr {16 * $pitch_wire}] $chain

# inputs
# The inputs arrive in the low phase, while their latches are open, so each latch borrows
# and passes the borrowed time on to the outputs, where the path is judged. The hold side
# counts from the rising edge that closes the latches.
set_input_delay -clock clk -clock_fall -max 2.5 $inputs
set_input_delay -clock clk -min 0.3 -add_delay $inputs

# rsel_off falls once wl_en has fallen, so its fall counts from the sense clock's falling edge
set_input_delay -clock sense -rise 0 $chain
set_input_delay -clock sense -clock_fall -fall 0 -add_delay $chain

# outputs
# The latched outputs settle by the rising edge, ahead of wl_en and wen, which take them up.
# The clocked outputs must also follow the rising edge by a deadline, written as an output
# delay on the falling edge of 5 ns less the deadline. pre_b rises before the near end of
# the wordline, wen before its far end, and rsel_b opens before sae.
set_output_delay -clock clk -max 0 [all_outputs]
proc deadline {time ports} {
    set_output_delay -clock clk -clock_fall -max [expr {5 - $time}] -add_delay [get_ports $ports]
}
deadline $wl_en_budget wl_en
deadline [expr {$wordline_near - $margin}] pre_b
deadline [expr {$wordline_far - $margin}] wen
deadline [expr {$sae_rise - $margin}] {rsel_b[*]}

# rsel_off comes after sae by the decoder's own chain, so the legs' close has no deadline
# against sae. It must only close them before the falling edge, which ends the read anyway,
# written as an output delay on the next sense edge.
set_false_path -from [get_clocks sense] -to [get_clocks clk]
set_false_path -from [get_clocks clk] -to [get_clocks sense]
set_output_delay -clock sense -rise -max [expr {$rsel_off_drive + 5 + $margin}] -add_delay [get_ports {rsel_b[*]}]
