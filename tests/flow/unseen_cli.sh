#!/usr/bin/env bash
# uvix bench unseen through a committed status table: a left-out cell is not judged, a written cell
# missing from the merged library is judged from its candidate file, and bad input fails.
set -u
uvix="$1"; root="$2"
models="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
source "$root/tests/cli/expect.sh"
cases="$root/tests/cases/validate"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
inv=sky130_fd_sc_hd__inv_1

# Candidates, a merged library that lost the cell, and two status tables
mkdir -p "$work/right" "$work/swapped"
cp "$cases/inv_small.lib" "$work/right/$inv.lib"
cp "$cases/inv_small_swapped.lib" "$work/swapped/$inv.lib"
"$uvix" subset "$cases/inv_small.lib" --header-only -o "$work/header.lib" >/dev/null || { echo "subset failed"; exit 1; }
printf 'corner\tcell\tstatus\tworst\tmisses\tdetail\n' >"$work/written.tsv"
cp "$work/written.tsv" "$work/left.tsv"
printf 'tt_025C_1v80\t%s\twritten\t0.1\t0\tenergy 0.1\n' "$inv" >>"$work/written.tsv"
printf 'tt_025C_1v80\t%s\tleft-out\t1.5\t2\tenergy 1.5\n' "$inv" >>"$work/left.tsv"

bench=("$uvix" bench unseen --corner tt_025C_1v80 --arcs-dir "$root/build/arcs" --netlist-dir "$root/build/extracted"
       --deck "$root/decks/cell.sp" --models "$models" --run-dir "$work/run" --cache "$work/cache" --seed 1 --count 4)

# Right and swapped candidates against the same direct runs, 8 points an edge. The 3 x 4 grid is
# too coarse for delay and slew between its points; the swap moves the energy alone.
right="$("${bench[@]}" --lib "$work/header.lib" --status "$work/written.tsv" --candidates "$work/right" 2>&1)"
for want in "# $inv: not in $work/header.lib, judged from $work/right/$inv.lib" "energy_misses = 0" "energy_points = 16"; do
  grep -qxF -- "$want" <<<"$right" || { echo "right: no '$want' in: $right"; fail=1; }
done
swapped="$("${bench[@]}" --lib "$work/header.lib" --status "$work/written.tsv" --candidates "$work/swapped" 2>&1)"
grep -qxF "energy_misses = 16" <<<"$swapped" || { echo "swapped: not every energy point misses: $swapped"; fail=1; }
for figure in delay slew; do
  a="$(grep -E "^${figure}_(misses|worst) = " <<<"$right")"; b="$(grep -E "^${figure}_(misses|worst) = " <<<"$swapped")"
  [ -n "$a" ] && [ "$a" = "$b" ] || { echo "the swap moved $figure: '$a' against '$b'"; fail=1; }
done

# The gate step's row: the coarse grid's misses leave the cell out and name the worst figure
"${bench[@]}" --lib "$work/right/$inv.lib" --cells "$inv" --status-rows "$work/rows" >/dev/null 2>&1 \
  || { echo "the status row run failed"; fail=1; }
misses=$(( $(sed -n 's/^delay_misses = //p' <<<"$right") + $(sed -n 's/^slew_misses = //p' <<<"$right") ))
awk -F'\t' -v cell="$inv" -v misses="$misses" 'NF == 6 && $1 == "tt_025C_1v80" && $2 == cell && $3 == "left-out" \
  && $5 == misses && $6 ~ /^(delay|slew) [0-9.]+ of its allowance at A->Y (rise|fall), slew / { ok++ } END { exit ok == 1 ? 0 : 1 }' \
  "$work/rows" || { echo "status row: want left-out with $misses misses, got: $(cat "$work/rows")"; fail=1; }

# What must fail
expect 2 "lists no written cell" "${bench[@]}" --lib "$work/header.lib" --status "$work/left.tsv" --candidates "$work/right"
expect 2 "no cell $inv" "${bench[@]}" --lib "$work/header.lib" --status "$work/written.tsv"
expect 2 "cannot read" "${bench[@]}" --lib "$work/header.lib" --status "$work/missing.tsv"
expect 2 "garbled.lib:" "${bench[@]}" --lib "$cases/garbled.lib" --cells "$inv"
expect 2 "cannot read" "${bench[@]}" --lib "$cases/inv_small.lib" --cells "$inv" --arcs-dir "$work/none"
expect 2 "bench takes one bench" "${bench[@]/unseen/nokit}" --lib "$cases/inv_small.lib"
exit $fail
