#!/usr/bin/env bash
# Writes reports/kit-leakage.md: leakage by state of inv_1 and clkinv_8 from plain batch ngspice
# operating points of decks/leakage_check.sp, the extracted netlist and the kit's own at four gmins,
# beside UVIX's written figures and the kit's Liberty. About three minutes, one ngspice at a time.
set -euo pipefail
cd "$(dirname "$0")/.."
source tests/flow/batch.sh
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
corner=tt_025C_1v80
models="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
kit_lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib"
kit_netlist="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
cells="sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__clkinv_8"
gmins="1e-12 1e-15 1e-18 1e-21"
written_gmin=1e-18
md=reports/kit-leakage.md
commit="$(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo -dirty)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
for f in "$models" "$kit_lib" "$kit_netlist"; do [ -s "$f" ] || { echo "kit-leakage: missing $f"; exit 1; }; done

# Batch runs, in nW
declare -A leak
for cell in $cells; do
  lib="lib/$corner/$cell.lib"
  vdd="$(lib_voltage "$lib" VPWR)"
  temp="$(liberty "$lib" "" nom_temperature)"
  for source in extracted kit; do
    netlist="$PWD/build/extracted/$cell.spice"
    [ "$source" = kit ] && netlist="$kit_netlist"
    [ -s "$netlist" ] || { echo "kit-leakage: missing $netlist"; exit 1; }
    for gmin in $gmins; do
      run="$work/$cell.$source.$gmin"
      fill decks/leakage_check.sp models="$models" process="${corner%%_*}" corner="$corner" temp="$temp" \
        netlist="$netlist" cell="$cell" vdd="$vdd" gmin="$gmin" >"$run.sp"
      batch "$run" "$run.sp"
      leak[$cell,$source,$gmin,!A]="$(times "$(printed "$run/out.txt" leakage_a_low)" 1e9)"
      leak[$cell,$source,$gmin,A]="$(times "$(printed "$run/out.txt" leakage_a_high)" 1e9)"
    done
  done
done

nw() { awk -v v="$1" 'BEGIN { printf "%.4g", v }'; }
ratio() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.2f", a / b }'; }
{
  cat <<EOF
# Kit leakage: UVIX's leakage by state against the kit's

Written by \`bash reports/kit-leakage.sh\` at commit $commit; the script writes the whole file.

Every figure but the kit's Liberty comes from one plain batch ngspice operating point of the cell
(decks/leakage_check.sp: the models' ${corner%%_*} section, VPWR and VPB at the corner's voltage, A
held at either rail, ngspice's own tolerances but gmin). The power is the sum over the sources of
each one's voltage times the current it gives, in nW. "extracted" is the netlist that UVIX
characterises, "kit netlist" the kit's own schematic netlist of the cell (sky130_fd_sc_hd.spice:
no parasitics, and its transistors carry w and l alone where the extracted ones carry the layout's
drain and source areas and perimeters). UVIX writes the extracted figure at gmin $written_gmin S
(Measurement method, section Leakage).

## By state, gmin $written_gmin S

| cell | when | kit Liberty | kit netlist | extracted | UVIX written | extracted / kit netlist | kit netlist / kit Liberty |
|---|---|---|---|---|---|---|---|
EOF
  for cell in $cells; do
    for when in '!A' A; do
      kit="$(liberty "$kit_lib" "cell($cell)/leakage_power()" value "$when")"
      written="$(liberty "lib/$corner/$cell.lib" "cell($cell)/leakage_power()" value "$when")"
      k="${leak[$cell,kit,$written_gmin,$when]}"; e="${leak[$cell,extracted,$written_gmin,$when]}"
      printf '| %s | %s | %s | %s | %s | %s | %s | %s |\n' "${cell#sky130_fd_sc_hd__}" "$when" "$(nw "$kit")" "$(nw "$k")" \
        "$(nw "$e")" "$(nw "$written")" "$(ratio "$e" "$k")" "$(ratio "$k" "$kit")"
    done
  done
  inv=sky130_fd_sc_hd__inv_1; big=sky130_fd_sc_hd__clkinv_8
  cat <<EOF

Where the kit's netlist lies as far from the kit's Liberty as the extracted one, the difference
lies between the kit's tables and the models on this machine, not in the extraction or in UVIX's
method.

clkinv_8 has ten times inv_1's pull-up width and 6.5 times its pull-down width. Its leakage over
inv_1's in each state:

| when | kit Liberty | kit netlist | extracted |
|---|---|---|---|
EOF
  for when in '!A' A; do
    printf '| %s | %s | %s | %s |\n' "$when" \
      "$(ratio "$(liberty "$kit_lib" "cell($big)/leakage_power()" value "$when")" \
               "$(liberty "$kit_lib" "cell($inv)/leakage_power()" value "$when")")" \
      "$(ratio "${leak[$big,kit,$written_gmin,$when]}" "${leak[$inv,kit,$written_gmin,$when]}")" \
      "$(ratio "${leak[$big,extracted,$written_gmin,$when]}" "${leak[$inv,extracted,$written_gmin,$when]}")"
  done
  cat <<EOF

## By gmin

Each share is the figure at 1e-15 or 1e-18 S off the one at 1e-21 S, where the solver's shunt has
no part left.

| cell | when | netlist | 1e-12 S | 1e-15 S | 1e-18 S | 1e-21 S | 1e-15 off 1e-21 | 1e-18 off 1e-21 |
|---|---|---|---|---|---|---|---|---|
EOF
  for cell in $cells; do
    for when in '!A' A; do
      for source in extracted kit; do
        row="| ${cell#sky130_fd_sc_hd__} | $when | $source |"
        for gmin in $gmins; do row="$row $(nw "${leak[$cell,$source,$gmin,$when]}") |"; done
        limit="${leak[$cell,$source,1e-21,$when]}"
        echo "$row $(share "${leak[$cell,$source,1e-15,$when]}" "$limit") | $(share "${leak[$cell,$source,1e-18,$when]}" "$limit") |"
      done
    done
  done
} >"$md"
echo "kit-leakage: wrote $md"
