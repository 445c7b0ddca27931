# scant block constraints

# The tree has no registers, so CLK is timed as data against a virtual clock: each output's
# arrival is then the tree's insertion delay to it, through a delay tap for CLK_DLY.
create_clock -name vclk -period 5.0
set_input_delay 0 -clock vclk [get_ports CLK]
set_output_delay 0 -clock vclk [get_ports CLK_OUT*]
set_output_delay 0 -clock vclk [get_ports CLK_DLY*]

# the library's nominal slew at the input and nominal load on every output
set_input_transition 0.12 [get_ports CLK]
set_load 0.006 [all_outputs]
