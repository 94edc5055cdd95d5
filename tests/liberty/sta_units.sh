#!/usr/bin/env bash
# uvix scale's unit changes read through OpenSTA: the same path and power, in fixed command units,
# from the kit's cells as shipped and rewritten in fF, ps and pW. A factor of 1.001 on rise_power
# must show.
set -u
uvix="$1"; root="$2"
kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
out="$(mktemp -d)"
trap 'rm -rf "$out"' EXIT
command -v sta >/dev/null || { echo "sta_units: sta is missing"; exit 1; }
[ -f "$kit" ] || { echo "sta_units: missing kit file $kit"; exit 1; }

run() {  # command... ; stops the check on failure
  "$@" >"$out/cmd.log" 2>&1 || { echo "sta_units: '$*' failed:"; cat "$out/cmd.log"; exit 1; }
}
run "$uvix" subset "$kit" -o "$out/base.lib" --cells sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__nand2_1,sky130_fd_sc_hd__dfxtp_1
run "$uvix" scale "$out/base.lib" -o "$out/cap.lib" --unit capacitive_load_unit=1ff
run "$uvix" scale "$out/cap.lib" -o "$out/time.lib" --unit time_unit=1ps
run "$uvix" scale "$out/time.lib" -o "$out/all.lib" --unit leakage_power_unit=1pW
run "$uvix" scale "$out/base.lib" -o "$out/off.lib" --factor 1.001 --tables rise_power

for lib in base cap all off; do
  LIB="$out/$lib.lib" NETLIST="$root/tests/cases/sta/chain.v" sta -no_init -exit "$root/sta/units.tcl" >"$out/$lib.rpt" 2>&1 \
    || { echo "sta_units: sta failed on $lib.lib:"; tail -20 "$out/$lib.rpt"; exit 1; }
  for section in "data arrival time" "slack (MET)" "Total "; do
    grep -qF "$section" "$out/$lib.rpt" || { echo "sta_units: $lib.rpt has no '$section'"; exit 1; }
  done
  if grep -qiE "^(warning|error)" "$out/$lib.rpt"; then echo "sta_units: sta warned on $lib.lib:"; grep -iE "^(warning|error)" "$out/$lib.rpt"; exit 1; fi
done

# Token by token; numbers within 1e-6 relative (OpenSTA keeps floats), all else exactly.
same() {
  awk -v tol=1e-6 '
    NR == FNR { a[FNR] = $0; na = FNR; next }
    {
      nb = FNR
      n = split(a[FNR], x); m = split($0, y)
      if (n != m) { print "line " FNR ": " a[FNR] " | " $0; bad++; next }
      for (i = 1; i <= n; i++) {
        if (x[i] ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ && y[i] ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) {
          d = x[i] - y[i]; if (d < 0) d = -d
          s = (x[i] < 0 ? -x[i] : x[i]); t = (y[i] < 0 ? -y[i] : y[i]); if (t > s) s = t
          if (d > tol * s) { print "line " FNR ": " x[i] " against " y[i]; bad++ }
          numbers++
        } else if (x[i] != y[i]) { print "line " FNR ": " x[i] " against " y[i]; bad++ }
      }
    }
    END {
      if (na != nb) { print "lines: " na " against " nb; bad++ }
      if (numbers < 60) { print "only " numbers " numbers compared"; bad++ }
      exit bad > 0
    }' "$1" "$2"
}
fail=0
for lib in cap all; do
  same "$out/base.rpt" "$out/$lib.rpt" >"$out/diff" || { echo "sta_units: $lib.lib reads differently:"; head "$out/diff"; fail=1; }
done
same "$out/base.rpt" "$out/off.rpt" >/dev/null && { echo "sta_units: a factor of 1.001 on rise_power did not show"; fail=1; }
exit $fail
