* uvix cell deck: {cell} at {corner}; every fixture of the cell in one circuit, each point set by alter
* Placeholders: models temp netlist ports sources loads options saves (filled by uvix characterize).
* The combined sky130.lib.spice section of the corner, in its own lines, as signoff's decks have it:
{models}
.temp {temp}
.include "{netlist}"
xdut {ports} {cell}
* supplies at the corner's voltage_map values, one source a pg_pin; a ramp source on every input pin
{sources}
* one load capacitor on every output, set a point at a time
{loads}
{options}
{saves}
.end
