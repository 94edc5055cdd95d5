# Timing and power of a short path, reported in fixed units whatever units the library is written in.
# Environment: LIB (the library), NETLIST (chain.v).

read_liberty $::env(LIB)
# read_liberty sets the command units from the library, so they are fixed after it.
set_cmd_units -time ns -capacitance pF -power mW -current mA -voltage V -resistance kOhm -distance um
read_verilog $::env(NETLIST)
link_design chain

create_clock -name clk -period 5 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports {a b}]
set_output_delay 0.2 -clock clk [get_ports q]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [get_nets n1]
set_load 0.02 [get_ports q]

report_checks -path_delay max -digits 6 -fields {slew cap}
report_checks -path_delay min -digits 6 -fields {slew cap}
report_power -digits 8
