* uvix cell deck: {cell} at {corner}; every fixture of the cell in one circuit, each point set by alter
* Placeholders: model_lib process temp netlist ports sources loads options saves (filled by uvix characterize).
.lib "{model_lib}" {process}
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
