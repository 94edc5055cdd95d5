#!/usr/bin/env bash
# The corner is checked against the file that states it: the kit file for header, the header record
# for write-header and the flow's steps, the library for bench unseen and regrid, and the kit file
# beside the record for kit-runs. A refusal names both corners, exits 2 and writes nothing.
set -u
uvix="$1"; root="$2"
source "$(dirname "$0")/expect.sh"
pdk="${PDK_ROOT:-/opt/pdk}/sky130A"
tt="$pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
ss="$pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
models="$pdk/libs.tech/combined/sky130.lib.spice"
inv=sky130_fd_sc_hd__inv_1
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
tt_is="its operating conditions are tt_025C_1v80 (process 1, 1.8 V, 25 C)"

# header: the kit file's own corner, and no other
expect 0 "" "$uvix" header --kit "$tt" --corner tt_025C_1v80 -o "$work/tt.json"
expect 0 "" "$uvix" header --kit "$ss" --corner ss_100C_1v60 -o "$work/ss.json"
expect 2 "corner ss_100C_1v60 is not library sky130_fd_sc_hd__tt_025C_1v80's: $tt_is" \
  "$uvix" header --kit "$tt" --corner ss_100C_1v60 -o "$work/x.json"
expect 2 "corner nokit_025C_1v80 is not library sky130_fd_sc_hd__tt_025C_1v80's: $tt_is" \
  "$uvix" header --kit "$tt" --corner nokit_025C_1v80 -o "$work/x.json"
expect 2 "corner tt_025C_1v80 is not library sky130_fd_sc_hd__ss_100C_1v60's: its operating conditions are ss_100C_1v60 (process 1, 1.6 V, 100 C)" \
  "$uvix" header --kit "$ss" --corner tt_025C_1v80 -o "$work/x.json"
absent "$work/x.json"

# The kit's header with one fact moved, just inside the rule and just past it
"$uvix" subset "$tt" --header-only -o "$work/tt_header.lib" >/dev/null || { echo "corner: no kit header"; exit 1; }
moved() {  # NAME EDIT...
  local name="$1"; shift
  "$uvix" edit "$work/tt_header.lib" -o "$work/$name.lib" "$@" >/dev/null || { echo "corner: edit $name failed"; fail=1; }
}
conditions='operating_conditions(tt_025C_1v80)'
moved voltage_inside --set "$conditions/voltage=1.8000000001"
moved voltage_past --set "$conditions/voltage=1.801"
moved temperature_inside --set "$conditions/temperature=25.00000001"
moved temperature_past --set "$conditions/temperature=25.01"
moved nominal_inside --set "nom_voltage=1.8000000001"
moved nominal_past --set "nom_voltage=1.801"
moved process_past --set "nom_process=1.01"
moved default_undefined --set 'default_operating_conditions="nokit_025C_1v80"'
for name in voltage_inside temperature_inside nominal_inside; do
  expect 0 "" "$uvix" header --kit "$work/$name.lib" --corner tt_025C_1v80 -o "$work/$name.json"
done
expect 2 "corner tt_025C_1v80 names 1.80 V and 25 C, and library sky130_fd_sc_hd__tt_025C_1v80 gives it tt_025C_1v80 (process 1, 1.801 V, 25 C)" \
  "$uvix" header --kit "$work/voltage_past.lib" --corner tt_025C_1v80 -o "$work/x.json"
expect 2 "gives it tt_025C_1v80 (process 1, 1.8 V, 25.01 C)" \
  "$uvix" header --kit "$work/temperature_past.lib" --corner tt_025C_1v80 -o "$work/x.json"
expect 2 "and nominal process 1, 1.801 V, 25 C" \
  "$uvix" header --kit "$work/nominal_past.lib" --corner tt_025C_1v80 -o "$work/x.json"
expect 2 "and nominal process 1.01, 1.8 V, 25 C" \
  "$uvix" header --kit "$work/process_past.lib" --corner tt_025C_1v80 -o "$work/x.json"
expect 2 "its operating conditions are nokit_025C_1v80, which it does not define" \
  "$uvix" header --kit "$work/default_undefined.lib" --corner nokit_025C_1v80 -o "$work/x.json"
# A header whose conditions are all of the made-up corner: the name's process is still refused
sed 's/tt_025C_1v80/nokit_025C_1v80/g' "$work/tt_header.lib" >"$work/nokit_header.lib"
expect 2 "corner nokit_025C_1v80 names no process tt, ss or ff" \
  "$uvix" header --kit "$work/nokit_header.lib" --corner nokit_025C_1v80 -o "$work/x.json"
expect 2 "corner tt_025C_1v80 is not library sky130_fd_sc_hd__nokit_025C_1v80's" \
  "$uvix" header --kit "$work/nokit_header.lib" --corner tt_025C_1v80 -o "$work/x.json"
absent "$work/x.json"

# write-header and the flow's steps: the record's corner against the record's own conditions
sed 's/"corner": "tt_025C_1v80"/"corner": "ss_100C_1v60"/; s/"process": "tt"/"process": "ss"/' "$work/tt.json" >"$work/tt_as_ss.json"
sed 's/"corner": "tt_025C_1v80"/"corner": "nokit_025C_1v80"/' "$work/tt.json" >"$work/tt_as_nokit.json"
grep -q ss_100C_1v60 "$work/tt_as_ss.json" && grep -q nokit_025C_1v80 "$work/tt_as_nokit.json" \
  || { echo "corner: no corner to change in the header record"; fail=1; }
expect 0 "" "$uvix" write-header --header "$work/tt.json" --slews 12 --loads 12 -o "$work/tt_header_written.lib"
expect 0 "" "$uvix" write-header --header "$work/ss.json" --slews 12 --loads 12 -o "$work/ss_header_written.lib"
grep -q 'default_operating_conditions : "ss_100C_1v60"' "$work/ss_header_written.lib" \
  || { echo "corner: the ss header does not name ss_100C_1v60"; fail=1; }
expect 2 "corner ss_100C_1v60 is not library sky130_fd_sc_hd__tt_025C_1v80's: $tt_is" \
  "$uvix" write-header --header "$work/tt_as_ss.json" --slews 12 --loads 12 -o "$work/x.lib"
expect 2 "corner nokit_025C_1v80 is not library sky130_fd_sc_hd__tt_025C_1v80's: $tt_is" \
  "$uvix" write-header --header "$work/tt_as_nokit.json" --slews 12 --loads 12 -o "$work/x.lib"
"$uvix" arcs --kit "$tt" --cell "$inv" -o "$work/arcs.json" >/dev/null || { echo "corner: arcs failed"; fail=1; }
netlist="$root/build/extracted/$inv.spice"
expect 0 "$inv at tt_025C_1v80" "$uvix" circuit --header "$work/tt.json" --arcs "$work/arcs.json" --netlist "$netlist" \
  --deck "$root/decks/cell.sp" --models "$models"
expect 2 "corner ss_100C_1v60 is not library sky130_fd_sc_hd__tt_025C_1v80's" \
  "$uvix" circuit --header "$work/tt_as_ss.json" --arcs "$work/arcs.json" --netlist "$netlist" \
  --deck "$root/decks/cell.sp" --models "$models"
expect 2 "corner ss_100C_1v60 is not library sky130_fd_sc_hd__tt_025C_1v80's" \
  "$uvix" characterize --header "$work/tt_as_ss.json" --arcs "$work/arcs.json" --netlist "$netlist" \
  --deck "$root/decks/cell.sp" --models "$models" --run-dir "$work/run" --cache "$work/cache" \
  --slews 0.1,0.2 --loads 2 -o "$work/x.json"
absent "$work/x.lib" "$work/x.json" "$work/run"

# bench unseen: --corner against the library it judges; just inside, it goes on to the deck
bench=("$uvix" bench unseen --lib "$root/tests/cases/validate/inv_small.lib" --arcs-dir "$root/build/arcs"
       --netlist-dir "$root/build/extracted" --models "$models" --run-dir "$work/run" --cache "$work/cache"
       --seed 1 --count 4 --cells "$inv" --status-rows "$work/rows")
expect 2 "corner ss_100C_1v60 is not library uvix_sky130_fd_sc_hd__tt_025C_1v80's: $tt_is" \
  "${bench[@]}" --corner ss_100C_1v60 --deck "$root/decks/cell.sp"
expect 2 "corner nokit_025C_1v80 is not library uvix_sky130_fd_sc_hd__tt_025C_1v80's: $tt_is" \
  "${bench[@]}" --corner nokit_025C_1v80 --deck "$root/decks/cell.sp"
expect 2 "cannot read $work/none.sp" "${bench[@]}" --corner tt_025C_1v80 --deck "$work/none.sp"
absent "$work/rows" "$work/run"

# regrid: the corner of the library's name against its conditions
lib="$root/lib/tt_025C_1v80/$inv.lib"
"$uvix" edit "$lib" -o "$work/inv_moved.lib" --set "$conditions/voltage=1.801" >/dev/null || { echo "corner: edit of $lib failed"; fail=1; }
expect 2 "library uvix_sky130_fd_sc_hd__tt_025C_1v80 gives it tt_025C_1v80 (process 1, 1.801 V, 25 C)" \
  "$uvix" regrid "$work/inv_moved.lib" --slews 0.1,0.2 --loads 0.001,0.01 -o "$work/x.lib"
absent "$work/x.lib"

# kit-runs: the kit file of the record's corner; just inside, it goes on to the kit's netlist
kit_runs=("$uvix" kit-runs --header "$work/tt.json" --arcs "$work/arcs.json" --netlist "$netlist" --deck "$root/decks/cell.sp"
          --models "$models" --run-dir "$work/run" --cache "$work/cache" -o "$work/x.csv")
expect 2 "corner tt_025C_1v80 is not library sky130_fd_sc_hd__ss_100C_1v60's" \
  "${kit_runs[@]}" --kit "$ss" --kit-netlist "$pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
expect 2 "cannot read $work/none.spice" "${kit_runs[@]}" --kit "$tt" --kit-netlist "$work/none.spice"
absent "$work/x.csv" "$work/run"
no_tmp "$work"
exit $fail
