#!/usr/bin/env bash
# Inputs and outputs. A folder, a missing file or a dangling link given as input, -o naming a folder
# and -o under a missing folder exit 2 with a message; nothing is written, no NAME.tmp is left and no
# folder is made.
set -u
uvix="$1"; root="$2"
source "$(dirname "$0")/expect.sh"
pdk="${PDK_ROOT:-/opt/pdk}/sky130A"
tt="$pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
models="$pdk/libs.tech/combined/sky130.lib.spice"
inv=sky130_fd_sc_hd__inv_1
ops="$root/tests/cases/liberty/ops"
lib="$root/lib/tt_025C_1v80/$inv.lib"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
mkdir "$work/folder"
ln -s "$work/none.lib" "$work/dangling.lib"
"$uvix" subset "$ops/in.lib" --header-only -o "$work/header.lib" >/dev/null || { echo "paths: subset failed"; exit 1; }
"$uvix" header --kit "$tt" --corner tt_025C_1v80 -o "$work/tt.json" >/dev/null || { echo "paths: header failed"; exit 1; }

# Liberty inputs that cannot be read, for every command that reads Liberty
for bad in folder:"it is a folder" none.lib:"no such file" dangling.lib:"no such file"; do
  in="$work/${bad%%:*}"; why="cannot read $in: ${bad#*:}"
  expect 2 "$why" "$uvix" compare "$in" "$ops/in.lib"
  expect 2 "$why" "$uvix" compare "$ops/in.lib" "$in"
  expect 2 "$why" "$uvix" roundtrip --dir "$work/rt" "$in"
  expect 2 "$why" "$uvix" edit "$in" -o "$work/x.lib" --delete area
  expect 2 "$why" "$uvix" subset "$in" -o "$work/x.lib" --cells x
  expect 2 "$why" "$uvix" scale "$in" -o "$work/x.lib" --factor 2 --attributes area
  expect 2 "$why" "$uvix" merge -o "$work/x.lib" "$in" "$ops/in.lib"
  expect 2 "$why" "$uvix" merge -o "$work/x.lib" "$work/header.lib" "$in"
  expect 2 "$why" "$uvix" regrid "$in" --slews 0.1,0.2 --loads 0.001,0.01 -o "$work/x.lib"
  expect 2 "$why" "$uvix" header --kit "$in" --corner tt_025C_1v80 -o "$work/x.json"
  expect 2 "$why" "$uvix" arcs --kit "$in" --cell "$inv" -o "$work/x.json"
  expect 2 "$why" "$uvix" write-header --header "$in" --slews 2 --loads 2 -o "$work/x.lib"
done
absent "$work/x.lib" "$work/x.json" "$work/rt"

# -o naming a folder, and -o under a missing folder
for out in "$work/folder":"it is a folder" "$work/no/x.lib":"no folder $work/no"; do
  o="${out%%:*}"; why="cannot write $o: ${out#*:}"
  expect 2 "$why" "$uvix" edit "$ops/in.lib" -o "$o" --set 'cell(nokit_inv_1)/area=2.5'
  expect 2 "$why" "$uvix" subset "$ops/in.lib" -o "$o" --cells 'nokit_inv_*'
  expect 2 "$why" "$uvix" scale "$ops/in.lib" -o "$o" --factor 0.5 --tables rise_power
  expect 2 "$why" "$uvix" merge -o "$o" "$work/header.lib"
  expect 2 "$why" "$uvix" regrid "$lib" --slews 0.1,0.2 --loads 0.001,0.01 -o "$o"
  expect 2 "$why" "$uvix" header --kit "$tt" --corner tt_025C_1v80 -o "$o"
  expect 2 "$why" "$uvix" arcs --kit "$tt" --cell "$inv" -o "$o"
  expect 2 "$why" "$uvix" write-header --header "$work/tt.json" --slews 2 --loads 2 -o "$o"
done
[ -z "$(ls -A "$work/folder")" ] || { echo "paths: something was written into the folder named by -o"; fail=1; }
absent "$work/folder.tmp" "$work/no"
# just inside: a file in a folder that exists, and a path with no folder part
expect 0 "uvix subset: 2 cells" "$uvix" subset "$ops/in.lib" -o "$work/kept.lib" --cells 'nokit_inv_*'
(cd "$work" && expect 0 "uvix subset: 2 cells" "$uvix" subset "$ops/in.lib" -o kept_here.lib --cells 'nokit_inv_*'; exit $fail) || fail=1
[ -s "$work/kept.lib" ] && [ -s "$work/kept_here.lib" ] || { echo "paths: a subset was not written"; fail=1; }

# The flow's inputs: a missing deck, model file, netlist or bbox, and a garbled one
"$uvix" arcs --kit "$tt" --cell "$inv" -o "$work/arcs.json" >/dev/null || { echo "paths: arcs failed"; exit 1; }
printf 'nokit\n' >"$work/garbled.txt"
netlist="$root/build/extracted/$inv.spice"
circuit=("$uvix" circuit --header "$work/tt.json" --arcs "$work/arcs.json")
expect 0 "$inv at tt_025C_1v80" "${circuit[@]}" --netlist "$netlist" --deck "$root/decks/cell.sp" --models "$models"
expect 2 "cannot read $work/none.sp: no such file" "${circuit[@]}" --netlist "$netlist" --deck "$work/none.sp" --models "$models"
expect 2 "cannot read $work/folder: it is a folder" "${circuit[@]}" --netlist "$netlist" --deck "$work/folder" --models "$models"
expect 2 "cannot read $work/none.spice: no such file" "${circuit[@]}" --netlist "$netlist" --deck "$root/decks/cell.sp" --models "$work/none.spice"
expect 2 "cannot read $work/none.spice: no such file" "${circuit[@]}" --netlist "$work/none.spice" --deck "$root/decks/cell.sp" --models "$models"
expect 2 "$work/garbled.txt: the template has no" "${circuit[@]}" --netlist "$netlist" --deck "$work/garbled.txt" --models "$models"
expect 2 "$work/garbled.txt has no section tt" "${circuit[@]}" --netlist "$netlist" --deck "$root/decks/cell.sp" --models "$work/garbled.txt"
expect 2 "cannot read $work/none.json: no such file" "$uvix" circuit --header "$work/none.json" --arcs "$work/arcs.json" \
  --netlist "$netlist" --deck "$root/decks/cell.sp" --models "$models"
expect 2 "$work/garbled.txt: " "$uvix" circuit --header "$work/garbled.txt" --arcs "$work/arcs.json" \
  --netlist "$netlist" --deck "$root/decks/cell.sp" --models "$models"
write=("$uvix" write --header "$root/build/header/tt_025C_1v80.json" --arcs "$root/build/arcs/$inv.json"
       --measure "$root/build/measure/tt_025C_1v80/$inv.json" -o "$work/x.lib")
expect 2 "cannot read $work/none.bbox: no such file" "${write[@]}" --bbox "$work/none.bbox"
expect 2 "cannot read width and height from $work/garbled.txt" "${write[@]}" --bbox "$work/garbled.txt"
expect 2 "cannot read $work/none.json: no such file" "${write[@]}" --bbox "$root/build/extracted/$inv.bbox" --model "$work/none.json"
bench=("$uvix" bench unseen --lib "$lib" --corner tt_025C_1v80 --arcs-dir "$root/build/arcs" --netlist-dir "$root/build/extracted"
       --run-dir "$work/run" --cache "$work/cache" --seed 1 --count 4 --cells "$inv")
expect 2 "cannot read $work/none.sp: no such file" "${bench[@]}" --csv "$work/x.csv" --deck "$work/none.sp" --models "$models"
expect 2 "cannot read $work/none.spice: no such file" "${bench[@]}" --csv "$work/x.csv" --deck "$root/decks/cell.sp" \
  --models "$work/none.spice"
expect 2 "cannot read $work/folder/$inv.json: no such file" "${bench[@]}" --csv "$work/x.csv" --deck "$root/decks/cell.sp" \
  --models "$models" --measure-dir "$work/folder"
expect 2 "cannot write $work/no/x.csv: no folder $work/no" "${bench[@]}" --csv "$work/no/x.csv" --deck "$root/decks/cell.sp" \
  --models "$models"
absent "$work/x.lib" "$work/x.csv" "$work/run" "$work/no"

# The reports' inputs and outputs
expect 2 "cannot read $work/folder: it is a folder" "$uvix" report-xc --csv "$work/x.csv" --md "$work/x.md" "$work/folder"
expect 2 "cannot read $work/none.csv: no such file" "$uvix" report-unseen --md "$work/x.md" --hist "$work/x.csv" \
  --corners tt_025C_1v80 "$work/none.csv"
expect 2 "cannot write $work/no/x.md: no folder $work/no" "$uvix" report-unseen --md "$work/no/x.md" --hist "$work/x.csv" \
  --corners tt_025C_1v80 "$root/tests/cases/report/unseen-one-miss.csv"
absent "$work/x.csv" "$work/x.csv.hist" "$work/x.md" "$work/no"
no_tmp "$work"
exit $fail
