* uvix second simulation by stage: {cell} at {corner}, one event in plain batch ngspice
* The stages are filed by the caller, device by device, apart from libngspice and UVIX's probe.
* Placeholders: models temp netlist ports sources load options saves tstep tstop tmax lets meas.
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
* Then each stage's supply currents, node currents and clamped crossing current, and the cell's.
{lets}
* Integrals from the window's start to the stop time
{meas}
quit
.endc
.end
