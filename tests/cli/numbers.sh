#!/usr/bin/env bash
# Every numeric option is read whole. Text, text left over, a sign where none belongs, an empty value
# and a number just past the option's range exit 2 naming the option and write nothing; a number
# just inside the range is taken, and the command goes on to its next step.
set -u
uvix="$1"; root="$2"
source "$(dirname "$0")/expect.sh"
pdk="${PDK_ROOT:-/opt/pdk}/sky130A"
tt="$pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
models="$pdk/libs.tech/combined/sky130.lib.spice"
inv=sky130_fd_sc_hd__inv_1
lib="$root/lib/tt_025C_1v80/$inv.lib"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
"$uvix" header --kit "$tt" --corner tt_025C_1v80 -o "$work/tt.json" >/dev/null || { echo "numbers: header failed"; exit 1; }
"$uvix" arcs --kit "$tt" --cell "$inv" -o "$work/arcs.json" >/dev/null || { echo "numbers: arcs failed"; exit 1; }

# refused OPTION WANTED COMMAND...: each garbled value of OPTION, given last, is refused
refused() {
  local option="$1" wanted="$2" value; shift 2
  for value in abc 4x -3; do
    expect 2 "--$option: \"$value\" is not $wanted" "$@" "--$option=$value"
  done
  expect 2 "--$option is empty" "$@" "--$option="
}

# write-header: two slews and two loads at least
header=("$uvix" write-header --header "$work/tt.json" -o "$work/x.lib")
refused slews "a whole number from 2 to 2147483647" "${header[@]}" --loads 2
refused loads "a whole number from 2 to 2147483647" "${header[@]}" --slews 2
expect 2 '--slews: "1" is not a whole number from 2' "${header[@]}" --slews 1 --loads 2
expect 2 '--loads: "1" is not a whole number from 2' "${header[@]}" --slews 2 --loads 1
absent "$work/x.lib"
expect 0 "" "$uvix" write-header --header "$work/tt.json" --slews 2 --loads 2 -o "$work/header.lib"
grep -q 'lu_table_template' "$work/header.lib" || { echo "numbers: a 2 x 2 header has no template"; fail=1; }

# bench unseen: a count of 1 and a seed of 0 are taken, and the bench goes on to its library
bench=("$uvix" bench unseen --lib "$work/none.lib" --corner tt_025C_1v80 --arcs-dir "$root/build/arcs"
       --netlist-dir "$root/build/extracted" --deck "$root/decks/cell.sp" --models "$models" --run-dir "$work/run"
       --cache "$work/cache" --cells "$inv" --csv "$work/x.csv")
refused count "a whole number from 1 to 2147483647" "${bench[@]}" --seed 1
refused seed "a whole number from 0 to 18446744073709551615" "${bench[@]}" --count 1
expect 2 '--count: "0" is not a whole number from 1' "${bench[@]}" --seed 1 --count 0
expect 2 '--seed: "18446744073709551616" is not a whole number' "${bench[@]}" --seed 18446744073709551616 --count 1
expect 2 "cannot read $work/none.lib" "${bench[@]}" --seed 0 --count 1
expect 2 "cannot read $work/none.lib" "${bench[@]}" --seed 18446744073709551615 --count 1
absent "$work/x.csv" "$work/run"

# compare --rel: from 0 to below 1
refused rel "a number from 0 to below 1" "$uvix" compare "$lib" "$lib"
expect 2 '--rel: "1" is not a number from 0 to below 1' "$uvix" compare "$lib" "$lib" --rel 1
expect 2 '--rel: "-0.001" is not a number from 0 to below 1' "$uvix" compare "$lib" "$lib" --rel -0.001
expect 0 "0 differences" "$uvix" compare "$lib" "$lib" --rel 0
expect 0 "0 differences" "$uvix" compare "$lib" "$lib" --rel 0.999

# scale --factor: above 0
refused factor "a number above 0" "$uvix" scale "$lib" -o "$work/x.lib" --tables rise_power
expect 2 '--factor: "0" is not a number above 0' "$uvix" scale "$lib" -o "$work/x.lib" --tables rise_power --factor 0
absent "$work/x.lib"
expect 0 "values of rise_power" "$uvix" scale "$lib" -o "$work/scaled.lib" --tables rise_power --factor 1e-9

# regrid: every item of a list
for slews in "" "0.02," ",0.1" "0.02,,0.1" "0.02,-0.1" "0.02,0"; do
  expect 2 "--slews" "$uvix" regrid "$lib" --slews="$slews" --loads 0.001,0.01 -o "$work/x.lib"
done
expect 2 '--loads: "0.01x" is not a number above 0' "$uvix" regrid "$lib" --slews 0.1,0.2 --loads 0.001,0.01x -o "$work/x.lib"
absent "$work/x.lib"

# characterize: two slews and two loads at least, a load floor, a reltol and a step count above 0
run=("$uvix" characterize --header "$work/tt.json" --arcs "$work/arcs.json" --netlist "$work/none.spice"
     --deck "$root/decks/cell.sp" --models "$models" --run-dir "$work/run" --cache "$work/cache" -o "$work/x.json")
refused loads "a whole number from 2 to 2147483647" "${run[@]}" --slews 0.1,0.2
expect 2 '--loads: "1" is not a whole number from 2' "${run[@]}" --slews 0.1,0.2 --loads 1
expect 2 "--slews wants at least two slews" "${run[@]}" --slews 0.1 --loads 2
refused load-min "a number above 0" "${run[@]}" --slews 0.1,0.2 --loads 2
expect 2 '--load-min: "0" is not a number above 0' "${run[@]}" --slews 0.1,0.2 --loads 2 --load-min 0
refused reltol "a number above 0" "${run[@]}" --slews 0.1,0.2 --loads 2
refused edge-steps "a number above 0" "${run[@]}" --slews 0.1,0.2 --loads 2
expect 2 "--method is gear or trap, not euler" "${run[@]}" --slews 0.1,0.2 --loads 2 --method euler
expect 2 "cannot read $work/none.spice" "${run[@]}" --slews 0.1,0.2 --loads 2 --load-min 1e-6 --reltol 1e-5 --edge-steps 1
absent "$work/x.json" "$work/run"

# point: a slew above 0, a load of at least 0
point=("$uvix" point --header "$work/tt.json" --arcs "$work/arcs.json" --netlist "$work/none.spice"
       --deck "$root/decks/cell.sp" --models "$models" --run-dir "$work/run" --cache "$work/cache" --input A --edge rise)
refused slew "a number above 0" "${point[@]}" --load 0.01
refused load "a number of at least 0" "${point[@]}" --slew 0.1
refused edge-guess "a number above 0" "${point[@]}" --slew 0.1 --load 0.01
expect 2 '--slew: "0" is not a number above 0' "${point[@]}" --slew 0 --load 0.01
expect 2 '--load: "-1e-9" is not a number of at least 0' "${point[@]}" --slew 0.1 --load -1e-9
expect 2 "cannot read $work/none.spice" "${point[@]}" --slew 1e-9 --load 0
absent "$work/run"
no_tmp "$work"
exit $fail
