#!/usr/bin/env bash
# The batch checks of leakage and pin capacitance just inside and just past each limit, and on
# garbled output and missing files, with a stand-in for ngspice.
set -u
root="$1"
source "$root/tests/cli/expect.sh"
source "$root/tests/flow/batch.sh"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
cell=sky130_fd_sc_hd__clkinv_8
lib="$root/lib/tt_025C_1v80/$cell.lib"
holds() { "$@" 2>/dev/null || { echo "fails, wanted to hold: $*"; fail=1; }; }
misses() { ! "$@" 2>/dev/null || { echo "holds, wanted to fail: $*"; fail=1; }; }

# within and apart at 0.99 and 1.01 of each limit
at() { awk -v r="$ref" -v l="$limit" -v k="$1" 'BEGIN { printf "%.12g", r * (1 + k * l) }'; }
for limit in 0.01 0.02 1e-3; do
  for ref in 1 -3.5e-14; do
    holds within "$(at 0.99)" "$ref" "$limit"
    holds within "$(at -0.99)" "$ref" "$limit"
    misses within "$(at 1.01)" "$ref" "$limit"
    misses within "$(at -1.01)" "$ref" "$limit"
  done
done
holds apart 10.1 1 10
misses apart 9.9 1 10
misses apart 1 0 10
misses within 1x 1 0.01
misses within "" 1 0.01

# printed: one number a name, or nothing
printf 'q_rise              =  -3.98681e-14 from=  1.00000e-11 to=  1.01000e-09\nleakage_a_low = 4.63618e-13\n' >"$work/good.txt"
[ "$(printed "$work/good.txt" q_rise)" = -3.98681e-14 ] || { echo "printed: no q_rise from good.txt"; fail=1; }
[ "$(printed "$work/good.txt" leakage_a_low)" = 4.63618e-13 ] || { echo "printed: no leakage_a_low from good.txt"; fail=1; }
printf 'q_rise = failed\nleakage_a_low = 4.6e-1x\nleakage_a_high = 1e-12\nleakage_a_high = 2e-12\n' >"$work/garbled.txt"
for name in q_rise leakage_a_low leakage_a_high q_fall; do misses printed "$work/garbled.txt" "$name"; done
misses printed "$work/none.txt" q_rise

# fill: a placeholder without a value, a missing template
printf '* {cell} at {corner}\n' >"$work/deck.sp"
[ "$(fill "$work/deck.sp" cell=inv corner=tt_025C_1v80)" = "* inv at tt_025C_1v80" ] || { echo "fill: wrong text"; fail=1; }
misses fill "$work/deck.sp" cell=inv
misses fill "$work/none.sp" cell=inv

# liberty: one group and a number, or nothing
# the !A group's value read by hand beside the reader, then garbled
low="$(awk '/leakage_power \(\) [{]/ { v = "" } /value :/ { v = $3 } /when : "!A";/ { sub(";", "", v); print v; exit }' "$lib")"
[ -n "$low" ] || { echo "liberty: no !A leakage_power group in $lib"; exit 1; }
[ "$(liberty "$lib" "cell($cell)/leakage_power()" value '!A')" = "$low" ] || { echo "liberty: no !A leakage"; fail=1; }
sed "s/value : $low;/value : ${low}x;/" "$lib" >"$work/garbled.lib"
cmp -s "$lib" "$work/garbled.lib" && { echo "liberty: the !A value was not garbled"; fail=1; }
misses liberty "$work/garbled.lib" "cell($cell)/leakage_power()" value '!A'
sed 's/when : "A";/when : "!A";/' "$lib" >"$work/twice.lib"
misses liberty "$work/twice.lib" "cell($cell)/leakage_power()" value '!A'
misses liberty "$lib" "cell($cell)/pin(Y)" rise_capacitance
misses liberty "$work/none.lib" "cell($cell)" cell_leakage_power

# A stand-in ngspice that prints $STAND_IN_OUT
printf '#!/bin/sh\ncat "$STAND_IN_OUT"\n' >"$work/ngspice"
chmod +x "$work/ngspice"
export NGSPICE="$work/ngspice" STAND_IN_OUT="$work/out.txt"
leakage=(bash "$root/tests/flow/leakage_check.sh" "$root" "$cell")
pin_cap=(bash "$root/tests/flow/pin_cap_check.sh" "$root" "$cell")

# Leakage: both states at 0.99 and 1.01 of 1% from the written figures, then wrong output
w_low="$(liberty "$lib" "cell($cell)/leakage_power()" value '!A')"
w_high="$(liberty "$lib" "cell($cell)/leakage_power()" value A)"
leakage_out() { awk -v l="$w_low" -v h="$w_high" -v k="$1" -v s="$2" 'BEGIN {
  printf "leakage_a_low = %.9e\nleakage_a_high = %.9e\n", l * 1e-9 / (1 + k * 0.01), h * 1e-9 / (1 + s * 0.01) }'; }
leakage_out 0.99 -0.99 >"$work/out.txt"; expect 0 "cell: written" "${leakage[@]}"
leakage_out 1.01 0 >"$work/out.txt"; expect 1 "more than 1% apart" "${leakage[@]}"
leakage_out 0 -1.01 >"$work/out.txt"; expect 1 "more than 1% apart" "${leakage[@]}"
awk -v l="$w_low" -v h="$w_high" 'BEGIN { printf "leakage_a_low = %.9e\nleakage_a_high = %.9e\n", h * 1e-9, l * 1e-9 }' >"$work/out.txt"
expect 1 "more than 1% apart" "${leakage[@]}"
printf 'leakage_a_low = 4.6e-13\n' >"$work/out.txt"; expect 1 "printed no leakage" "${leakage[@]}"
printf 'Error: no such device\nleakage_a_low = 4.6e-13\nleakage_a_high = 3.2e-11\n' >"$work/out.txt"
expect 1 "the batch run failed" "${leakage[@]}"

# Pin capacitance: both edges at 0.99 and 1.01 of 2% from the written fall figure, the edges 0.99
# and 1.01 of 0.1% apart, the output 0.99 and 1.01 of its settling bound away from the rail
w_fall="$(liberty "$lib" "cell($cell)/pin(A)" fall_capacitance)"
pin_out() { awk -v c="$w_fall" -v k="$1" -v e="$2" -v y="$3" 'BEGIN {
  q = c * 1e-12 * 1.8 / (1 + k * 0.02)
  printf "q_rise = %.9e\nq_fall = %.9e\ny_after_rise = %.9e\ny_after_fall = %.9e\n", -q * (1 + e * 1e-3), q, y * 1.8e-3, 1.8 - y * 1.8e-3 }'; }
pin_out 0 0 0 >"$work/out.txt"; expect 0 "capacitance: written" "${pin_cap[@]}"
pin_out 0.99 0 0 >"$work/out.txt"; expect 0 "capacitance: written" "${pin_cap[@]}"
pin_out -0.99 0 0 >"$work/out.txt"; expect 0 "capacitance: written" "${pin_cap[@]}"
pin_out 1.01 0 0 >"$work/out.txt"; expect 1 "more than 2% apart" "${pin_cap[@]}"
pin_out -1.01 0 0 >"$work/out.txt"; expect 1 "more than 2% apart" "${pin_cap[@]}"
pin_out 0 0.99 0 >"$work/out.txt"; expect 0 "capacitance: written" "${pin_cap[@]}"
pin_out 0 1.01 0 >"$work/out.txt"; expect 1 "the batch's edges differ by more than 0.1%" "${pin_cap[@]}"
pin_out 0 0 0.99 >"$work/out.txt"; expect 0 "capacitance: written" "${pin_cap[@]}"
pin_out 0 0 1.01 >"$work/out.txt"; expect 1 "the output did not settle" "${pin_cap[@]}"
pin_out 0 0 0 | sed 's/^q_rise = -/q_rise = /' >"$work/out.txt"; expect 1 "took charge as A rose" "${pin_cap[@]}"
pin_out 0 0 0 | sed 's/^q_fall = .*/q_fall = failed/' >"$work/out.txt"; expect 1 "printed no charge" "${pin_cap[@]}"

# Missing ngspice, netlist, library or models, and a garbled library
for check in leakage pin_cap; do
  declare -n run="$check"
  expect 1 "no $work/nokit on the path" env NGSPICE="$work/nokit" "${run[@]}"
  expect 1 "missing $work/none.spice" env NETLIST="$work/none.spice" "${run[@]}"
  expect 1 "missing $work/none.lib" env LIB="$work/none.lib" "${run[@]}"
  expect 1 "missing $work/none.lib.spice" env MODELS="$work/none.lib.spice" "${run[@]}"
  unset -n run
done
sed 's/rise_capacitance : \([0-9.e-]*\);/rise_capacitance : \1x;/' "$lib" >"$work/garbled_pin.lib"
cmp -s "$lib" "$work/garbled_pin.lib" && { echo "liberty: no rise_capacitance was garbled"; fail=1; }
leakage_out 0 0 >"$work/out.txt"
expect 1 "liberty: $work/garbled.lib" env LIB="$work/garbled.lib" "${leakage[@]}"
pin_out 0 0 0 >"$work/out.txt"
expect 1 "liberty: $work/garbled_pin.lib" env LIB="$work/garbled_pin.lib" "${pin_cap[@]}"
exit $fail
