#!/usr/bin/env bash
# The written capacitance of pin A of one inverter against its own batch ngspice transient
# (decks/pin_cap_check.sp): rise_capacitance, fall_capacitance and capacitance within 2% of the
# charge that A's source gives over each full swing, over VDD. The ramp and the load are those of
# UVIX's first table point. Anything missing or unread fails.
set -u
root="$1"; cell="${2:-sky130_fd_sc_hd__clkinv_8}"
source "$root/tests/flow/batch.sh"
corner=tt_025C_1v80
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
fail=0
die() { echo "pin_cap_check: $*"; exit 1; }

check_inputs "$root" "$cell" "$corner" || die "an input is missing"
grep -q 'capacitive_load_unit(1, "pf");' "$lib" && grep -q 'time_unit : "1ns";' "$lib" \
  || die "$lib: the units are not pF and ns"
vdd="$(lib_voltage "$lib" VPWR)" && temp="$(liberty "$lib" "" nom_temperature)" \
  && derate="$(liberty "$lib" "" slew_derate_from_library)" \
  && slew="$(lib_first_index "$lib" "$cell" 1)" && load="$(lib_first_index "$lib" "$cell" 2)" || die "no header facts in $lib"
for edge in rise fall; do
  lower="$(liberty "$lib" "" slew_lower_threshold_pct_$edge)" && upper="$(liberty "$lib" "" slew_upper_threshold_pct_$edge)" \
    || die "no slew thresholds in $lib"
  # the full 0 to 100% ramp of the table slew (Measurement method, section Input ramp and thresholds)
  declare "ramp_$edge=$(awk -v s="$slew" -v d="$derate" -v l="$lower" -v u="$upper" 'BEGIN { printf "%.9g", s * 1e-9 * d / ((u - l) / 100) }')"
done
# Each edge has 1 ns to settle, some thirty times the output edge at the first table point; the
# largest step is a hundredth of the shorter ramp, as UVIX's.
read -r t0 rise_end t1 fall_end tstop tmax < <(awk -v r="$ramp_rise" -v f="$ramp_fall" 'BEGIN {
  t0 = 10e-12; t1 = t0 + 1e-9
  printf "%.9g %.9g %.9g %.9g %.9g %.9g\n", t0, t0 + r, t1, t1 + f, t1 + 1e-9, (r < f ? r : f) / 100 }')

fill "$root/decks/pin_cap_check.sp" models="$models" process="${corner%%_*}" corner="$corner" temp="$temp" \
  netlist="$netlist" cell="$cell" vdd="$vdd" t0="$t0" rise_end="$rise_end" t1="$t1" fall_end="$fall_end" \
  tstop="$tstop" tmax="$tmax" load="$(times "$load" 1e-12)" >"$work/deck.sp" || die "cannot fill the deck"
batch "$work/run" "$work/deck.sp" || die "the batch run failed"
out="$work/run/out.txt"
q_rise="$(printed "$out" q_rise)" && q_fall="$(printed "$out" q_fall)" && y_rise="$(printed "$out" y_after_rise)" \
  && y_fall="$(printed "$out" y_after_fall)" || die "the batch run printed no charge"

# An inverter's output must have settled low after A rose and high after it fell.
awk -v a="$y_rise" -v b="$y_fall" -v v="$vdd" 'BEGIN { exit !(a < 1e-3 * v && b > (1 - 1e-3) * v) }' \
  || { echo "the output did not settle: $y_rise V after A rose, $y_fall V after it fell"; fail=1; }
# ngspice's current runs into the source's + terminal, so A's source gives -q; pF as the library.
rise="$(awk -v q="$q_rise" -v v="$vdd" 'BEGIN { printf "%.9g", -q / v * 1e12 }')"
fall="$(awk -v q="$q_fall" -v v="$vdd" 'BEGIN { printf "%.9g", q / v * 1e12 }')"
mean="$(awk -v a="$rise" -v b="$fall" 'BEGIN { printf "%.9g", (a + b) / 2 }')"
awk -v a="$rise" -v b="$fall" 'BEGIN { exit !(a > 0 && b > 0) }' || { echo "A's source took charge as A rose or gave it as A fell: $rise, $fall pF"; fail=1; }

# compare LIB: each written figure within 2% of the batch's; prints each, fails on any miss.
compare() {
  local bad=0 name written ref
  for name in rise_capacitance fall_capacitance capacitance; do
    written="$(liberty "$1" "cell($cell)/pin(A)" "$name")" || return 1
    case "$name" in rise_*) ref="$rise" ;; fall_*) ref="$fall" ;; *) ref="$mean" ;; esac
    echo "$cell A $name: written $written pF, batch $ref pF ($(share "$written" "$ref"))"
    within "$written" "$ref" 0.02 || { echo "  more than 2% apart"; bad=1; }
  done
  return $bad
}
compare "$lib" || fail=1

# A factor of 2 on either edge misses by far more than 2%. A swap of the edges cannot show: both
# are the same charge between the same two DC states, taken in opposite directions, and the batch
# holds them within 0.1% of each other. A swap then moves no figure by more than that.
within "$rise" "$fall" 1e-3 || { echo "the batch's edges differ by more than 0.1%: $rise and $fall pF"; fail=1; }
for edge in rise fall; do
  awk -v name="${edge}_capacitance" '$1 == name && $2 == ":" { v = $3; sub(/;/, "", v); sub(/[0-9.eE+-]+;/, 2 * v ";") } { print }' \
    "$lib" >"$work/$edge.lib"
  cmp -s "$lib" "$work/$edge.lib" && { echo "the doubled copy of $lib did not change"; fail=1; continue; }
  said="$(compare "$work/$edge.lib" 2>&1)"
  grep -q "more than 2% apart" <<<"$said" || { echo "the library with ${edge}_capacitance doubled passed: $said"; fail=1; }
done
exit $fail
