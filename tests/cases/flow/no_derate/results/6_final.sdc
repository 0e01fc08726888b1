###############################################################################
# Created by write_sdc
###############################################################################
current_design umbic_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {comp}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {len}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {azn}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {azx}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[0]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[1]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[2]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[3]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[4]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[5]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[6]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[7]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[8]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[9]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {eoc}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {oos}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {ovr}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {s_cm}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {s_in}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {s_ref}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {strobe}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {unr}]
###############################################################################
# Environment
###############################################################################
###############################################################################
# Design Rules
###############################################################################
