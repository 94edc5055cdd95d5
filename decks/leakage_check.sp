* uvix leakage check: {cell} at {corner}, one operating point in each state of A, in plain batch ngspice
* ngspice's own tolerances but gmin, which is UVIX's leakage gmin (Measurement method, section Leakage).
* Placeholders: models process corner temp netlist cell vdd gmin.
.lib "{models}" {process}
.temp {temp}
.include "{netlist}"
xdut a vgnd vnb vpb vpwr y {cell}
vsup_vgnd vgnd 0 0
vsup_vnb vnb 0 0
vsup_vpb vpb 0 {vdd}
vsup_vpwr vpwr 0 {vdd}
vpin_a a 0 0
.option gmin={gmin}
.control
set numdgt=8
* Power from every source at its own voltage; ngspice's current runs into the + terminal, so a
* source gives -V * i. The grounded sources give none.
op
let leakage_a_low = -{vdd} * (i(vsup_vpwr) + i(vsup_vpb))
print leakage_a_low
destroy all
alter vpin_a dc={vdd}
op
let leakage_a_high = -{vdd} * (i(vsup_vpwr) + i(vsup_vpb) + i(vpin_a))
print leakage_a_high
quit
.endc
.end
