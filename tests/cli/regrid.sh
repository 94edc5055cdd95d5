#!/usr/bin/env bash
# uvix regrid on the committed inv_1 file: its own grid gives its own tables back, another grid inside
# the fit's range is written, and a grid outside, a garbled number or a file without the model's
# attributes is refused with exit 2. uvix write takes the model of its own corner only.
set -u
uvix="$1"; root="$2"
source "$(dirname "$0")/expect.sh"
lib="$root/lib/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

slews="0.01,0.01577,0.02487,0.03922,0.06185,0.09753,0.1538,0.2425,0.3825,0.6032,0.9512,1.5"
loads="$(sed -n '/rise_power/,/values/{s/.*index_2("\(.*\)");/\1/p}' "$lib" | head -1 | tr -d ' ')"
[ -n "$loads" ] || { echo "regrid: no load index in $lib"; exit 1; }
expect 0 "12 x 12 internal power tables" "$uvix" regrid "$lib" --slews "$slews" --loads "$loads" -o "$work/same.lib"
expect 0 "0 differences" "$uvix" compare --rel 1e-6 "$lib" "$work/same.lib"

expect 0 "4 x 3 internal power tables" "$uvix" regrid "$lib" --slews 0.02,0.1,0.5,1.4 --loads 0.001,0.01,0.1 -o "$work/new.lib"
grep -q 'rise_power ("pwr_4x3")' "$work/new.lib" || { echo "regrid: no 4 x 3 rise_power in new.lib"; fail=1; }
grep -q 'power_lut_template ("pwr_4x3")' "$work/new.lib" || { echo "regrid: no pwr_4x3 template in new.lib"; fail=1; }

expect 2 "the slew 0.005 ns lies outside the fit's" "$uvix" regrid "$lib" --slews 0.005,0.1 --loads 0.001 -o "$work/x.lib"
expect 2 "lies outside the fit's" "$uvix" regrid "$lib" --slews 0.1 --loads 0.001,0.6 -o "$work/x.lib"
expect 2 '--slews: "0.1x" is not a number above 0' "$uvix" regrid "$lib" --slews 0.02,0.1x --loads 0.001 -o "$work/x.lib"
expect 2 "internal_power of A" "$uvix" regrid "$root/tests/cases/validate/inv_small.lib" --slews 0.1 --loads 0.001 -o "$work/x.lib"
[ ! -e "$work/x.lib" ] || { echo "regrid: a refused grid left x.lib"; fail=1; }

# The writer takes the model of its own corner only
inv=sky130_fd_sc_hd__inv_1
write=("$uvix" write --header "$root/build/header/tt_025C_1v80.json" --arcs "$root/build/arcs/$inv.json"
       --measure "$root/build/measure/tt_025C_1v80/$inv.json" --bbox "$root/build/extracted/$inv.bbox")
sed 's/"corner": "tt_025C_1v80"/"corner": "nokit_025C_1v80"/' "$root/build/model/xc_model.json" >"$work/nokit.json"
grep -q '"corner": "nokit_025C_1v80"' "$work/nokit.json" || { echo "regrid: no corner to change in xc_model.json"; fail=1; }
expect 2 "the model of record is at nokit_025C_1v80, not tt_025C_1v80" "${write[@]}" --model "$work/nokit.json" -o "$work/x.lib"
# The fit's last digits follow the machine's libm (exp and log), so the file written from this
# machine's model equals the committed one to 1e-6, not bit for bit.
expect 0 "internal power from the model of record" "${write[@]}" --model "$root/build/model/xc_model.json" -o "$work/inv.lib"
expect 0 "0 differences" "$uvix" compare --rel 1e-6 "$lib" "$work/inv.lib"
# the fit range's last load moved by 2e-6 of itself is a difference
awk '/uvix_fit_range :/ { n = split($0, w, " "); w[n] = sprintf("%.17g\";", w[n] * (1 + 2e-6)); $0 = "               "; for (i = 1; i <= n; i++) $0 = $0 " " w[i] } { print }' \
  "$work/inv.lib" >"$work/moved.lib"
expect 1 "1 differences" "$uvix" compare --rel 1e-6 "$lib" "$work/moved.lib"
expect 2 '--rel: "1e-6x" is not a number from 0 to below 1' "$uvix" compare --rel 1e-6x "$lib" "$work/inv.lib"
expect 2 '--rel: "1" is not a number from 0 to below 1' "$uvix" compare --rel 1 "$lib" "$work/inv.lib"
exit $fail
