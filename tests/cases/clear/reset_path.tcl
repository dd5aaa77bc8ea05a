# Path from the reset port through the clear arc of one flip-flop
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design reset_path
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {d rst_n}]
set_output_delay 0 -clock clk [get_ports q]

# time through clear and preset arcs, which OpenSTA leaves out by default
set sta_preset_clear_arcs_enabled 1
report_checks -from [get_ports rst_n] -to [get_ports q]
