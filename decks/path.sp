* uvix timed path {path} at {corner}: the extracted cells wired as the path's netlist, one ramp on in
* Placeholders: path corner models temp includes vdd instances loads options saves (filled by uvix path-runs).
* The combined sky130.lib.spice section of the corner, in its own lines:
{models}
.temp {temp}
{includes}
* ideal supplies; the input ramp is set a run at a time by alter
vsup_vgnd vgnd 0 0
vsup_vpwr vpwr 0 {vdd}
vin in 0 pwl(0 0 1 0)
{instances}
* the path's set_load on its outputs
{loads}
{options}
{saves}
.end
