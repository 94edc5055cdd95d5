#!/usr/bin/env bash
# The written capacitance of pin A of one inverter against its own batch ngspice transients
# (decks/pin_cap_check.sp), one edge and one index slew a run. Anything missing or unread fails.
set -u
root="$1"; cell="${2:-sky130_fd_sc_hd__clkinv_8}"
source "$root/tests/flow/batch.sh"
corner=tt_025C_1v80
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
fail=0
die() { echo "pin_cap_check: $*"; exit 1; }

# Library facts
check_inputs "$root" "$cell" "$corner" || die "an input is missing"
grep -q 'capacitive_load_unit(1, "pf");' "$lib" && grep -q 'time_unit : "1ns";' "$lib" \
  || die "$lib: the units are not pF and ns"
vdd="$(lib_voltage "$lib" VPWR)" && temp="$(liberty "$lib" "" nom_temperature)" \
  && derate="$(liberty "$lib" "" slew_derate_from_library)" \
  && index_slews="$(lib_index "$lib" "$cell" 1)" && loads="$(lib_index "$lib" "$cell" 2)" || die "no header facts in $lib"
load="$(head -1 <<<"$loads")"
# Measurement method, section Pin capacitance
slew_most=0.4
mapfile -t slews < <(awk -v most="$slew_most" '$1 <= most' <<<"$index_slews")
[ "${#slews[@]}" -gt 0 ] || die "no index slew of $cell up to $slew_most ns"

# One run an edge and a slew, as many at a time as there are cores
cores="$(nproc)" || die "cannot count the cores"
declare -A lower upper
for edge in rise fall; do
  lower[$edge]="$(liberty "$lib" "" slew_lower_threshold_pct_$edge)" \
    && upper[$edge]="$(liberty "$lib" "" slew_upper_threshold_pct_$edge)" || die "no slew thresholds in $lib"
  case "$edge" in rise) v_from=0; v_to="$vdd" ;; fall) v_from="$vdd"; v_to=0 ;; esac
  for i in "${!slews[@]}"; do
    # the full 0 to 100% ramp of the index slew (Measurement method, section Input ramp and
    # thresholds), 1 ns to settle after it and a step of a hundredth of it
    read -r ramp_end tstop tmax v_lower v_upper < <(awk -v s="${slews[$i]}" -v d="$derate" -v l="${lower[$edge]}" -v u="${upper[$edge]}" -v v="$vdd" 'BEGIN {
      t0 = 10e-12; ramp = s * 1e-9 * d / ((u - l) / 100)
      printf "%.9g %.9g %.9g %.9g %.9g\n", t0 + ramp, t0 + ramp + 1e-9, ramp / 100, l / 100 * v, u / 100 * v }')
    run="$work/$edge.$i"
    mkdir -p "$run"
    fill "$root/decks/pin_cap_check.sp" models="$models" process="${corner%%_*}" corner="$corner" temp="$temp" \
      netlist="$netlist" cell="$cell" vdd="$vdd" edge="$edge" v_from="$v_from" v_to="$v_to" v_lower="$v_lower" \
      v_upper="$v_upper" t0=10e-12 ramp_end="$ramp_end" tstop="$tstop" tmax="$tmax" load="$(times "$load" 1e-12)" \
      >"$run/deck.sp" || die "cannot fill the deck"
    while [ "$(jobs -rp | wc -l)" -ge "$cores" ]; do wait -n; done
    ( batch "$run/ngspice" "$run/deck.sp" >"$run/log" 2>&1; echo $? >"$run/rc" ) &
  done
done
wait

# Charge of each run. ngspice's current runs into the source's + terminal, so A's source gives -q as A rises and
# takes q as it falls; pF as the library.
for edge in rise fall; do
  sum=0
  for i in "${!slews[@]}"; do
    run="$work/$edge.$i"
    [ "$(cat "$run/rc" 2>/dev/null)" = 0 ] || { cat "$run/log" 2>/dev/null; die "the batch run failed ($edge at ${slews[$i]} ns)"; }
    out="$run/ngspice/out.txt"
    q_window="$(printed "$out" q_window)" && q_swing="$(printed "$out" q_swing)" && y_end="$(printed "$out" y_end)" \
      || die "the batch run printed no charge ($edge at ${slews[$i]} ns)"
    awk -v y="$y_end" -v v="$vdd" -v e="$edge" 'BEGIN { exit !(e == "rise" ? y < 1e-3 * v : y > (1 - 1e-3) * v) }' \
      || { echo "the output did not settle: $y_end V at the end of A's $edge at ${slews[$i]} ns"; fail=1; }
    read -r window swing < <(awk -v w="$q_window" -v s="$q_swing" -v e="$edge" -v l="${lower[$edge]}" -v u="${upper[$edge]}" -v v="$vdd" 'BEGIN {
      k = (e == "rise" ? -1 : 1) * 1e12
      printf "%.9g %.9g\n", k * w / ((u - l) / 100 * v), k * s / v }')
    awk -v a="$window" -v b="$swing" 'BEGIN { exit !(a > 0 && b > 0) }' \
      || { echo "A's source took charge as A rose or gave it as A fell: $edge at ${slews[$i]} ns, $window and $swing pF"; fail=1; }
    echo "$cell A $edge at ${slews[$i]} ns: window $window pF, swing $swing pF"
    sum="$(awk -v a="$sum" -v b="$window" 'BEGIN { printf "%.9g", a + b }')"
    [ "$i" = 0 ] && declare "swing_$edge=$swing"
  done
  declare "window_$edge=$(awk -v a="$sum" -v n="${#slews[@]}" 'BEGIN { printf "%.9g", a / n }')"
done
swing="$(awk -v a="$swing_rise" -v b="$swing_fall" 'BEGIN { printf "%.9g", (a + b) / 2 }')"
within "$swing_rise" "$swing_fall" 1e-3 \
  || { echo "the batch's edges differ by more than 0.1% over the swing: $swing_rise and $swing_fall pF"; fail=1; }

# compare LIB: each written figure within 2% of the batch's and the greater edge within 2% of
# capacitance; prints each, fails on any miss.
compare() {
  local bad=0 name written ref rise fall cap greater
  for name in rise_capacitance fall_capacitance capacitance; do
    written="$(liberty "$1" "cell($cell)/pin(A)" "$name")" || return 1
    case "$name" in rise_*) ref="$window_rise"; rise="$written" ;; fall_*) ref="$window_fall"; fall="$written" ;; *) ref="$swing"; cap="$written" ;; esac
    echo "$cell A $name: written $written pF, batch $ref pF ($(share "$written" "$ref"))"
    within "$written" "$ref" 0.02 || { echo "  more than 2% apart"; bad=1; }
  done
  # OpenSTA's switching power reads the greater edge, not capacitance.
  greater="$(awk -v a="$rise" -v b="$fall" 'BEGIN { print (a > b ? a : b) }')"
  echo "$cell A greater edge: written $greater pF, capacitance $cap pF ($(share "$greater" "$cap"))"
  within "$greater" "$cap" 0.02 || { echo "  the greater edge is more than 2% off capacitance"; bad=1; }
  return $bad
}
compare "$lib" || fail=1

# Planted copies: either edge doubled, and the edges swapped
for copy in rise fall swap; do
  awk -v copy="$copy" '
    function value(line) { sub(/^[^:]*: */, "", line); sub(/;.*$/, "", line); return line }
    { line[NR] = $0 }
    $1 == "rise_capacitance" && $2 == ":" { rise = NR }
    $1 == "fall_capacitance" && $2 == ":" { fall = NR }
    END {
      if (copy == "swap" && rise && fall) {
        r = value(line[rise]); f = value(line[fall])
        sub(r ";", f ";", line[rise]); sub(f ";", r ";", line[fall])
      } else if (copy != "swap") {
        at = copy == "rise" ? rise : fall
        if (at) { v = value(line[at]); sub(v ";", 2 * v ";", line[at]) }
      }
      for (i = 1; i <= NR; i++) print line[i]
    }' "$lib" >"$work/$copy.lib"
  cmp -s "$lib" "$work/$copy.lib" && { echo "the $copy copy of $lib did not change"; fail=1; continue; }
  said="$(compare "$work/$copy.lib" 2>&1)"
  grep -q "more than 2% apart" <<<"$said" || { echo "the library's $copy copy passed: $said"; fail=1; }
done
exit $fail
