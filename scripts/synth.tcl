yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# cells that need supplies beyond vdd and vss, or hold no logic
set dont_use {}
foreach pattern {*lpflow* *probe* *tap* *fill* *decap* *diode* *conb* *macro*} {
    lappend dont_use -dont_use $pattern
}

# cells with an inverted input (A_N, B_N, C_N) pass it through a small inner inverter.
# at the slow corner they left the column decode settling after the rising edge, so
# abc goes without them.
foreach pattern {*2b_* *3b_* *4b_* *4bb_* *2bb2* *21bo_* *21boi_* *21ba_* *21bai_*} {
    lappend dont_use -dont_use $pattern
}

read_liberty -lib $liberty
read_slang --keep-hierarchy rtl/controller.sv
hierarchy -check -top controller

# reset latches straight onto the kit cell, whose pins carry the same names.
# the hierarchy is kept only so that these instances can still be found here.
chtype -set sky130_fd_sc_hd__dlrtn_1 t:reset_latch$*
chtype -set sky130_fd_sc_hd__clkbuf_8 t:clock_buffer
chtype -set sky130_fd_sc_hd__buf_4 t:enable_driver
chtype -set sky130_fd_sc_hd__buf_8 t:line_driver
chtype -set sky130_fd_sc_hd__buf_4 t:column_driver
chtype -set sky130_fd_sc_hd__buf_1 t:signal_driver
chtype -set sky130_fd_sc_hd__inv_1 t:window_inverter
chtype -set sky130_fd_sc_hd__and3_1 t:read_clock_gate
chtype -set sky130_fd_sc_hd__inv_4 t:select_driver
hierarchy -top controller

synth -top controller -flatten
# abc sizes for a delay target, given a typical driver and fanout load
file mkdir build/rtl
set constraints [open build/rtl/abc.constr w]
puts $constraints "set_driving_cell sky130_fd_sc_hd__inv_2"
puts $constraints "set_load 0.01"
close $constraints
abc -D 200 -constr build/rtl/abc.constr -liberty $liberty {*}$dont_use
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
select -assert-none t:$*
select -assert-count 17 t:sky130_fd_sc_hd__dlrtn_1
select -assert-none t:clock_buffer t:enable_driver t:line_driver t:column_driver t:signal_driver t:window_inverter t:read_clock_gate t:select_driver
stat -liberty $liberty

write_verilog -noattr -noexpr build/rtl/controller.v
write_json build/rtl/controller.json
