#!/usr/bin/env bash
# uvix edit, subset, merge, scale and roundtrip on tests/cases/liberty/ops/in.lib, each against its
# hand-written expected file; and the ways each must refuse.
set -u
uvix="$1"; cases="$2/liberty"; ops="$cases/ops"
out="$(mktemp -d)"
trap 'rm -rf "$out"' EXIT
source "$(dirname "$0")/expect.sh"

same() {  # written, expected
  expect 0 "0 differences" "$uvix" compare "$1" "$2"
}

# edit
expect 0 "uvix edit: set cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[1][2]: 0.0730000000 -> 0.099" \
  "$uvix" edit "$ops/in.lib" -o "$out/edit.lib" \
  --set 'cell(nokit_inv_1)/area=2.5' \
  --set 'cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[1][2]=0.099' \
  --delete 'cell(nokit_nand2_1)/pin(B)/capacitance' \
  --set 'cell(nokit_inv_2)/dont_use=true' \
  --set 'voltage_map(VPWR)[1]=1.9' \
  --delete 'cell(nokit_nand2_1)/pin(Y)/timing[related_pin=B]' \
  --set 'cell(nokit_inv_1)/pin(Y)/function="A"'
same "$out/edit.lib" "$ops/edit_expected.lib"
expect 2 "no cell(nokit_inv_9)" "$uvix" edit "$ops/in.lib" -o "$out/x.lib" --set 'cell(nokit_inv_9)/area=1'
expect 2 "no cell(nokit_inv_1)/pin(Z)" "$uvix" edit "$ops/in.lib" -o "$out/x.lib" --delete 'cell(nokit_inv_1)/pin(Z)'
expect 2 "no cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[2][0]" \
  "$uvix" edit "$ops/in.lib" -o "$out/x.lib" --set 'cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[2][0]=1'
expect 2 "2 statements match pin" "$uvix" edit "$ops/in.lib" -o "$out/x.lib" --delete 'cell(nokit_inv_1)/pin'
expect 2 "edit wants --set or --delete" "$uvix" edit "$ops/in.lib" -o "$out/x.lib"
rise='cell(nokit_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise'
expect 2 "set $rise/index_2 leaves a bad table: $ops/in.lib:74:28: values[0] has 3 entries; index_2 has 2" \
  "$uvix" edit "$ops/in.lib" -o "$out/x.lib" --set "$rise/index_2=(\"0.0005, 0.005\")"
expect 2 "index_1 does not rise strictly: index_1[1] = 0.01 follows index_1[0] = 0.0100000000" \
  "$uvix" edit "$ops/in.lib" -o "$out/x.lib" --set "$rise/index_1[1]=0.01"
[ -e "$out/x.lib" ] && { echo "ops: a refused edit wrote its output"; fail=1; }

# subset
expect 0 "uvix subset: 2 cells" "$uvix" subset "$ops/in.lib" -o "$out/subset.lib" --cells 'nokit_inv_*'
same "$out/subset.lib" "$ops/subset_expected.lib"
expect 2 "no cell matches nokit_xor2_1" "$uvix" subset "$ops/in.lib" -o "$out/x.lib" --cells 'nokit_inv_1,nokit_xor2_1'

# merge: inputs cut by subset, the whole file expected back
expect 0 "uvix subset: 1 cell" "$uvix" subset "$ops/in.lib" -o "$out/nand2.lib" --cells nokit_nand2_1
expect 0 "uvix subset: 0 cells" "$uvix" subset "$ops/in.lib" -o "$out/header.lib" --header-only
expect 0 "uvix merge: nokit_nand2_1 from $out/nand2.lib" \
  "$uvix" merge -o "$out/merged.lib" "$out/header.lib" "$out/subset.lib" "$out/nand2.lib"
same "$out/merged.lib" "$ops/in.lib"
expect 2 "cell nokit_nand2_1 is already merged from $out/nand2.lib" \
  "$uvix" merge -o "$out/x.lib" "$out/header.lib" "$out/nand2.lib" "$out/nand2.lib"
expect 2 "the header holds a cell" "$uvix" merge -o "$out/x.lib" "$out/nand2.lib" "$out/subset.lib"
"$uvix" edit "$out/nand2.lib" -o "$out/nand2_other.lib" --set 'nom_voltage=1.9' >/dev/null
expect 2 "header differs from $out/header.lib at nom_voltage" \
  "$uvix" merge -o "$out/x.lib" "$out/header.lib" "$out/nand2_other.lib"

# scale
expect 0 "capacitive_load_unit 1pf -> 1ff, numbers times 1e3" \
  "$uvix" scale "$ops/in.lib" -o "$out/unit.lib" --unit capacitive_load_unit=1ff
same "$out/unit.lib" "$ops/scale_unit_expected.lib"
expect 0 "values of rise_power: 6 numbers" \
  "$uvix" scale "$ops/in.lib" -o "$out/factor.lib" --factor 0.5 --tables rise_power --attributes cell_leakage_power
same "$out/factor.lib" "$ops/scale_factor_expected.lib"
expect 2 "no table group cell_degradation" "$uvix" scale "$ops/in.lib" -o "$out/x.lib" --factor 2 --tables cell_degradation
expect 2 "cannot read unit '1xf'" "$uvix" scale "$ops/in.lib" -o "$out/x.lib" --unit capacitive_load_unit=1xf
"$uvix" edit "$ops/in.lib" -o "$out/odd.lib" --set 'cell(nokit_inv_1)/pin(A)/nokit_charge=0.5' >/dev/null
expect 2 "cannot tell the unit of nokit_charge" "$uvix" scale "$out/odd.lib" -o "$out/x.lib" --unit capacitive_load_unit=1ff
expect 2 "max_capacitance is not a number: VDD * 0.5" \
  "$uvix" scale "$cases/constructs.lib" -o "$out/x.lib" --unit capacitive_load_unit=1ff

# roundtrip
expect 0 "differences=0" "$uvix" roundtrip --dir "$out/rt" "$ops/in.lib" "$cases/constructs.lib"

# input that cannot be read, a table at odds with its index among it: exit 2 with file:line:col, for
# every operation
for bad in garbled_brace.lib:7:1 truncated.lib:6:1 empty.lib:1:1 tables/short_row.lib:28:25 \
  tables/missing_row.lib:27:21 tables/short_index.lib:27:28 tables/unsorted_index.lib:25:29 \
  tables/template_row.lib:32:25; do
  f="$cases/${bad%%:*}"; at="${bad}"
  expect 2 "$at" "$uvix" roundtrip --dir "$out/rt" "$f"
  expect 2 "$at" "$uvix" edit "$f" -o "$out/x.lib" --set area=1
  expect 2 "$at" "$uvix" subset "$f" -o "$out/x.lib" --header-only
  expect 2 "$at" "$uvix" scale "$f" -o "$out/x.lib" --factor 2 --attributes area
  expect 2 "$at" "$uvix" merge -o "$out/x.lib" "$out/header.lib" "$f"
  expect 2 "$at" "$uvix" compare "$f" "$ops/in.lib"
done
expect 0 "differences=0" "$uvix" roundtrip --dir "$out/rt" "$cases/tables/inside_rule.lib"
[ -e "$out/x.lib" ] && { echo "ops: a refused operation wrote its output"; fail=1; }
[ -n "$(ls -A "$out/rt")" ] && { echo "ops: roundtrip left a file in its folder"; fail=1; }
exit $fail
