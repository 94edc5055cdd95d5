* uvix second simulation: {cell} at {corner}, one event in plain batch ngspice
* The supply and channel charges come from .meas integrals, apart from libngspice and UVIX's probe.
* Placeholders: models temp netlist ports sources load options tstep tstop tmax t0 saves lets.
* The combined sky130.lib.spice section of the corner, in its own lines:
{models}
.temp {temp}
.include "{netlist}"
xdut {ports} {cell}
{sources}
{load}
{options}
{saves}
.control
tran {tstep} {tstop} 0 {tmax}
* Channel currents from drain to source: [id] is a magnitude, its sign comes from the terminals.
{lets}
meas tran q_vpwr integ i(vsup_vpwr) from={t0} to={tstop}
meas tran q_vpb integ i(vsup_vpb) from={t0} to={tstop}
meas tran q_vgnd integ i(vsup_vgnd) from={t0} to={tstop}
meas tran q_vnb integ i(vsup_vnb) from={t0} to={tstop}
meas tran q_pull_up integ i_pull_up from={t0} to={tstop}
meas tran q_pull_down integ i_pull_down from={t0} to={tstop}
meas tran q_pull_up_forward integ i_pull_up_forward from={t0} to={tstop}
meas tran q_overlap integ i_overlap from={t0} to={tstop}
quit
.endc
.end
