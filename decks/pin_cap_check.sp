* uvix pin capacitance check: {cell} at {corner}, A up and back down in plain batch ngspice
* The charge that A's own source gives over each full swing, from .meas integrals at ngspice's own
* tolerances; the output must have settled before each integral ends.
* Placeholders: models process corner temp netlist cell vdd t0 rise_end t1 fall_end tstop tmax load.
.lib "{models}" {process}
.temp {temp}
.include "{netlist}"
xdut a vgnd vnb vpb vpwr y {cell}
vsup_vgnd vgnd 0 0
vsup_vnb vnb 0 0
vsup_vpb vpb 0 {vdd}
vsup_vpwr vpwr 0 {vdd}
vpin_a a 0 pwl(0 0 {t0} 0 {rise_end} {vdd} {t1} {vdd} {fall_end} 0)
cload_y y 0 {load}
.control
tran {tmax} {tstop} 0 {tmax}
meas tran q_rise integ i(vpin_a) from={t0} to={t1}
meas tran q_fall integ i(vpin_a) from={t1} to={tstop}
meas tran y_after_rise find v(y) at={t1}
meas tran y_after_fall find v(y) at={tstop}
quit
.endc
.end
