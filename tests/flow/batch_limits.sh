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

# lib_index: the whole first list of the cell, or nothing
[ "$(lib_index "$lib" "$cell" 1 | tr '\n' ' ')" = "0.01 0.01577 0.02487 0.03922 0.06185 0.09753 0.1538 0.2425 0.3825 0.6032 0.9512 1.5 " ] \
  || { echo "lib_index: not the index slews of $lib"; fail=1; }
for garble in 's/index_1("0.01, /index_1("0.01x, /' 's/index_1("0.01, /index_1("0.01,, /' 's/index_1("0.01, \(.*\)");/index_1("0.01, \1")/'; do
  sed "0,/index_1(\"0.01, /{$garble}" "$lib" >"$work/garbled_index.lib"
  cmp -s "$lib" "$work/garbled_index.lib" && { echo "lib_index: $garble changed nothing"; fail=1; }
  misses lib_index "$work/garbled_index.lib" "$cell" 1
done
misses lib_index "$lib" sky130_fd_sc_hd__nand2_1 1
misses lib_index "$work/none.lib" "$cell" 1

# A stand-in ngspice that prints $STAND_IN_OUT, or $STAND_IN_OUT.rise or .fall for a pin
# capacitance deck of that edge
cat >"$work/ngspice" <<'END'
#!/bin/sh
for edge in rise fall; do
  if grep -q " $edge=1\$" "$2" && [ -e "$STAND_IN_OUT.$edge" ]; then exec cat "$STAND_IN_OUT.$edge"; fi
done
cat "$STAND_IN_OUT"
END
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

# Pin capacitance: the window figure of each edge and the swing figure at 0.99 and 1.01 of 2% from
# the written ones, the swing edges 0.99 and 1.01 of 0.1% apart, the output 0.99 and 1.01 of its
# settling bound away from the rail. Every slew prints the same, so each figure is also the mean.
vdd="$(lib_voltage "$lib" VPWR)" || exit 1
span() { awk -v l="$(liberty "$lib" "" slew_lower_threshold_pct_$1)" -v u="$(liberty "$lib" "" slew_upper_threshold_pct_$1)" \
  'BEGIN { printf "%.9g", (u - l) / 100 }'; }
span_rise="$(span rise)" && span_fall="$(span fall)" || exit 1
pin_out() { # LIB RISE FALL SWING EDGES Y_RISE Y_FALL
  local c r f
  c="$(liberty "$1" "cell($cell)/pin(A)" capacitance)" && r="$(liberty "$1" "cell($cell)/pin(A)" rise_capacitance)" \
    && f="$(liberty "$1" "cell($cell)/pin(A)" fall_capacitance)" || return 1
  awk -v c="$c" -v r="$r" -v f="$f" -v kr="$2" -v kf="$3" -v ks="$4" -v e="$5" -v yr="$6" -v yf="$7" -v v="$vdd" \
      -v sr="$span_rise" -v sf="$span_fall" -v rise="$STAND_IN_OUT.rise" -v fall="$STAND_IN_OUT.fall" 'BEGIN {
    swing = c * v * 1e-12 / (1 + ks * 0.02)
    printf "t_lower = 1.3e-11\nt_upper = 2.3e-11\nq_window = %.9e\nq_swing = %.9e\ny_end = %.9e\n",
      -r * sr * v * 1e-12 / (1 + kr * 0.02), -swing * (1 + e * 1e-3), yr * v * 1e-3 >rise
    printf "t_lower = 2.3e-11\nt_upper = 1.3e-11\nq_window = %.9e\nq_swing = %.9e\ny_end = %.9e\n",
      f * sf * v * 1e-12 / (1 + kf * 0.02), swing, v - yf * v * 1e-3 >fall }'
}
for k in 0.99 -0.99; do
  for at in "$k 0 0" "0 $k 0" "0 0 $k"; do pin_out "$lib" $at 0 0 0; expect 0 "capacitance: written" "${pin_cap[@]}"; done
done
for k in 1.01 -1.01; do
  for at in "$k 0 0" "0 $k 0" "0 0 $k"; do pin_out "$lib" $at 0 0 0; expect 1 "more than 2% apart" "${pin_cap[@]}"; done
done
pin_out "$lib" 0 0 0 0.99 0 0; expect 0 "capacitance: written" "${pin_cap[@]}"
pin_out "$lib" 0 0 0 -0.99 0 0; expect 0 "capacitance: written" "${pin_cap[@]}"
pin_out "$lib" 0 0 0 1.01 0 0; expect 1 "the batch's edges differ by more than 0.1% over the swing" "${pin_cap[@]}"
pin_out "$lib" 0 0 0 -1.01 0 0; expect 1 "the batch's edges differ by more than 0.1% over the swing" "${pin_cap[@]}"
pin_out "$lib" 0 0 0 0 0.99 0.99; expect 0 "capacitance: written" "${pin_cap[@]}"
pin_out "$lib" 0 0 0 0 1.01 0; expect 1 "at the end of A's rise" "${pin_cap[@]}"
pin_out "$lib" 0 0 0 0 0 1.01; expect 1 "at the end of A's fall" "${pin_cap[@]}"

# Wrong direction, garbled or missing figures, an error line
for edge in rise fall; do
  for name in q_window q_swing; do
    pin_out "$lib" 0 0 0 0 0 0
    sed -i "s/^$name = -/$name = /; t; s/^$name = /$name = -/" "$STAND_IN_OUT.$edge"
    expect 1 "took charge as A rose or gave it as A fell: $edge" "${pin_cap[@]}"
  done
  for garble in 's/^q_window = .*/q_window = failed/' 's/^q_swing = \(.*\)/q_swing = \1x/' '/^y_end = /d'; do
    pin_out "$lib" 0 0 0 0 0 0; sed -i "$garble" "$STAND_IN_OUT.$edge"
    expect 1 "printed no charge ($edge" "${pin_cap[@]}"
  done
done
pin_out "$lib" 0 0 0 0 0 0; sed -i '1i Error: no such device' "$STAND_IN_OUT.fall"
expect 1 "the batch run failed (fall" "${pin_cap[@]}"

# The greater edge at 0.99 and 1.01 of 2% from capacitance, in a copy of the library whose
# rise_capacitance is the greater and the stand-in's figures that copy's own
w_cap="$(liberty "$lib" "cell($cell)/pin(A)" capacitance)" || exit 1
for k in 0.99 -0.99 1.01 -1.01; do
  value="$(awk -v c="$w_cap" -v k="$k" 'BEGIN { printf "%.9g", c * (1 + k * 0.02) }')"
  sed "s/rise_capacitance : [0-9.eE+-]*;/rise_capacitance : $value;/" "$lib" >"$work/greater.lib"
  pin_out "$work/greater.lib" 0 0 0 0 0 0
  case "$k" in
    *0.99) expect 0 "A greater edge: written $value pF" env LIB="$work/greater.lib" "${pin_cap[@]}"
           said="$(env LIB="$work/greater.lib" "${pin_cap[@]}" 2>&1)"
           grep -q "the greater edge is more than 2% off capacitance" <<<"$said" && { echo "greater edge at $k: $said"; fail=1; } ;;
    *) expect 1 "the greater edge is more than 2% off capacitance" env LIB="$work/greater.lib" "${pin_cap[@]}" ;;
  esac
done

# Index slews up to 0.4 ns and not past it; none at all
sed '0,/index_1("0.01, [^"]*")/s//index_1("0.4, 0.40001, 1.5")/' "$lib" >"$work/slews.lib"
pin_out "$lib" 0 0 0 0 0 0
said="$(env LIB="$work/slews.lib" "${pin_cap[@]}" 2>&1)"
[ "$(grep -c ' at 0.4 ns: window' <<<"$said")" = 2 ] && ! grep -q ' at 0.40001 ns' <<<"$said" \
  || { echo "pin_cap_check: not the index slews up to 0.4 ns: $said"; fail=1; }
sed '0,/index_1("0.01, [^"]*")/s//index_1("0.40001, 1.5")/' "$lib" >"$work/slews.lib"
expect 1 "no index slew of $cell up to 0.4 ns" env LIB="$work/slews.lib" "${pin_cap[@]}"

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
pin_out "$lib" 0 0 0 0 0 0
expect 1 "liberty: $work/garbled_pin.lib" env LIB="$work/garbled_pin.lib" "${pin_cap[@]}"
sed '0,/index_1("0.01, /s//index_1("0.01x, /' "$lib" >"$work/garbled_index.lib"
expect 1 "lib_index: $work/garbled_index.lib" env LIB="$work/garbled_index.lib" "${pin_cap[@]}"
exit $fail
