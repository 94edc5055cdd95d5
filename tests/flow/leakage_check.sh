#!/usr/bin/env bash
# The written leakage of one inverter against its own batch ngspice operating points
# (decks/leakage_check.sp) at UVIX's leakage gmin: each state's leakage_power and the
# cell_leakage_power within 1%. Anything missing or unread fails.
set -u
root="$1"; cell="${2:-sky130_fd_sc_hd__clkinv_8}"
source "$root/tests/flow/batch.sh"
corner=tt_025C_1v80
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
fail=0
die() { echo "leakage_check: $*"; exit 1; }

check_inputs "$root" "$cell" "$corner" || die "an input is missing"
grep -q 'leakage_power_unit : "1nW";' "$lib" || die "$lib: leakage_power_unit is not 1nW"
# Measurement method, section Leakage
gmin=1e-18
vdd="$(lib_voltage "$lib" VPWR)" && temp="$(liberty "$lib" "" nom_temperature)" || die "no header facts in $lib"

fill "$root/decks/leakage_check.sp" models="$models" process="${corner%%_*}" corner="$corner" temp="$temp" \
  netlist="$netlist" cell="$cell" vdd="$vdd" gmin="$gmin" >"$work/deck.sp" || die "cannot fill the deck"
batch "$work/run" "$work/deck.sp" || die "the batch run failed"
low="$(printed "$work/run/out.txt" leakage_a_low)" && high="$(printed "$work/run/out.txt" leakage_a_high)" \
  || die "the batch run printed no leakage"
# watt to the library's nW
batch_of() { case "$1" in '!A') times "$low" 1e9 ;; A) times "$high" 1e9 ;; esac; }
mean="$(awk -v a="$(batch_of '!A')" -v b="$(batch_of A)" 'BEGIN { printf "%.9g", (a + b) / 2 }')"

# compare LIB: every written figure within 1% of the batch's; prints each, fails on any miss.
compare() {
  local bad=0 when written ref
  for when in '!A' A cell; do
    if [ "$when" = cell ]; then
      written="$(liberty "$1" "cell($cell)" cell_leakage_power)" || return 1
      ref="$mean"
    else
      written="$(liberty "$1" "cell($cell)/leakage_power()" value "$when")" || return 1
      ref="$(batch_of "$when")"
    fi
    echo "$cell $when: written $written nW, batch $ref nW ($(share "$written" "$ref"))"
    within "$written" "$ref" 0.01 || { echo "  more than 1% apart"; bad=1; }
  done
  return $bad
}
compare "$lib" || fail=1

# The states lie 70 times apart in clkinv_8 and 13 times in inv_1, so swapped states miss by far
# more than 1%, and so does a factor of 2 on either.
apart "$(batch_of A)" "$(batch_of '!A')" 10 || { echo "the batch states lie within 10 times of each other: a swap could hide"; fail=1; }
sed -e 's/when : "A";/when : "SWAP";/' -e 's/when : "!A";/when : "A";/' -e 's/when : "SWAP";/when : "!A";/' "$lib" >"$work/swapped.lib"
# A's value doubled: a leakage_power group is held until its brace closes, since value comes before when.
awk '/leakage_power \(\) [{]/ { n = 0; held = 1 }
     held {
       line[++n] = $0
       if ($0 !~ /^[ \t]*[}]/) next
       hit = 0
       for (i = 1; i <= n; i++) hit += line[i] ~ /when : "A";/
       for (i = 1; i <= n; i++) {
         if (hit && line[i] ~ /value :/) { v = line[i]; sub(/^[^:]*: */, "", v); sub(/;.*$/, "", v); sub(/:.*$/, ": " 2 * v ";", line[i]) }
         print line[i]
       }
       held = 0
       next
     }
     { print }' "$lib" >"$work/doubled.lib"
for fault in swapped doubled; do
  cmp -s "$lib" "$work/$fault.lib" && { echo "the $fault copy of $lib did not change"; fail=1; continue; }
  said="$(compare "$work/$fault.lib" 2>&1)"
  grep -q "more than 1% apart" <<<"$said" || { echo "the library with its leakage $fault passed: $said"; fail=1; }
done
exit $fail
