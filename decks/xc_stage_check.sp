* uvix second simulation of the crowbar flow: {cell} at {corner}, one event in plain batch ngspice
* Every channel's drain-to-source current is written out; the caller files the stages device by
* device and takes each stage's maximum flow from VDD to VSS apart from libngspice and UVIX's probe.
* Placeholders: models temp netlist ports sources load options saves tstep tstop tmax lets vectors.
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
set wr_singlescale
set wr_vecnames
wrdata channels.txt {vectors}
quit
.endc
.end
