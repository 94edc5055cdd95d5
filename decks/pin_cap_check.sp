* uvix pin capacitance check: {cell} at {corner}, one {edge} edge of A in plain batch ngspice
* The charge that A's own source gives between its slew thresholds and over the whole swing, from
* .meas at ngspice's own tolerances; the output must have settled by the end.
* Placeholders: models process corner temp netlist cell vdd edge v_from v_to v_lower v_upper t0
* ramp_end tstop tmax load.
.lib "{models}" {process}
.temp {temp}
.include "{netlist}"
xdut a vgnd vnb vpb vpwr y {cell}
vsup_vgnd vgnd 0 0
vsup_vnb vnb 0 0
vsup_vpb vpb 0 {vdd}
vsup_vpwr vpwr 0 {vdd}
vpin_a a 0 pwl(0 {v_from} {t0} {v_from} {ramp_end} {v_to})
cload_y y 0 {load}
.control
tran {tmax} {tstop} 0 {tmax}
meas tran t_lower when v(a)={v_lower} {edge}=1
meas tran t_upper when v(a)={v_upper} {edge}=1
* A falling A crosses its upper threshold first, and integ wants from before to.
if t_lower < t_upper
  meas tran q_window integ i(vpin_a) from=$&t_lower to=$&t_upper
else
  meas tran q_window integ i(vpin_a) from=$&t_upper to=$&t_lower
end
meas tran q_swing integ i(vpin_a) from={t0} to={tstop}
let y_end = v(y)[length(v(y)) - 1]
print y_end
quit
.endc
.end
