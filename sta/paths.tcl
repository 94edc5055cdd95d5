# Timed paths: the arrival at every pin from in to out, each input edge and ramp, on the merged
# library (Proof, section Timed paths). uvix bench paths reads what this prints.
# Environment: LIB, NETLIST, TOP, SDC, SLEWS (20-80% input ramps in the library's time unit).

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)

foreach slew $::env(SLEWS) {
  set_input_transition $slew [get_ports in]
  foreach edge {rise fall} {
    puts "uvix-path slew $slew edge $edge"
    report_checks -unconstrained -${edge}_from [get_ports in] -to [get_ports out] -format json
  }
}
