#!/usr/bin/env bash
# signoff/from-status on the cases of tests/cases/status, against their expected files.
set -u
script="$1"; cases="$2/status"; garbled="$cases/garbled"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
source "$(dirname "$0")/../cli/expect.sh"

fresh() {  # configuration to start from
  rm -rf "$work/run"; mkdir "$work/run"
  cp "$cases/${1:-uvix.toml}" "$work/run/uvix.toml"
  cp "$cases/pending" "$work/run/pending"
  toml="$work/run/uvix.toml"; pending="$work/run/pending"
}
same() {  # written, expected
  if ! cmp -s "$1" "$2"; then
    echo "$(basename "$0"): $1 differs from $2:"; diff -u "$2" "$1"; fail=1
  fi
}
untouched() {  # configuration the run started from
  same "$toml" "$cases/${1:-uvix.toml}"
  same "$pending" "$cases/pending"
}

# Rewrite, then rewrite again
for name in good all_written two_corners mixed_corners short_names; do
  start=uvix.toml; [ -f "$cases/$name.uvix.toml" ] && start="$name.uvix.toml"
  fresh "$start"
  expect 0 "wrote $pending" "$script" "$cases/$name.tsv" "$toml" "$pending"
  same "$toml" "$cases/expected/$name.uvix.toml"
  same "$pending" "$cases/expected/$name.pending"

  # A current file is left alone, not replaced by an equal copy.
  before="$(stat -c '%i %Y' "$toml" "$pending")"
  expect 0 "$pending is current" "$script" "$cases/$name.tsv" "$toml" "$pending"
  [ "$(stat -c '%i %Y' "$toml" "$pending")" = "$before" ] || { echo "$(basename "$0"): $name: a second rewrite replaced a file"; fail=1; }
  expect 0 "$toml is current" "$script" --check "$cases/$name.tsv" "$toml" "$pending"
done

# Rewrite keeps the mode
fresh stale_cells.uvix.toml; chmod 664 "$toml"
expect 0 "wrote $toml" "$script" "$cases/good.tsv" "$toml" "$pending"
[ "$(stat -c %a "$toml")" = 664 ] || { echo "$(basename "$0"): the rewrite changed the mode of $toml"; fail=1; }

# --check on stale files: a left-out cell stays listed
fresh stale_cells.uvix.toml
expect 1 '+cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkinv_8"]' "$script" --check "$cases/good.tsv" "$toml" "$pending"
expect 1 "+uvix:liberty:sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/present left out by the unseen-point bench: 3 misses" \
  "$script" --check "$cases/good.tsv" "$toml" "$pending"
untouched stale_cells.uvix.toml
fresh
expect 1 "$pending is stale" "$script" --check "$cases/all_written.tsv" "$toml" "$pending"
expect 1 "-uvix:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present" "$script" --check "$cases/all_written.tsv" "$toml" "$pending"
expect 1 "$toml is current" "$script" --check "$cases/all_written.tsv" "$toml" "$pending"
untouched

# Garbled status files
refuses() {  # text, status file, configuration
  fresh "${3:-}"
  expect 1 "$1" "$script" "$garbled/$2" "$toml" "$pending"
  expect 1 "$1" "$script" --check "$garbled/$2" "$toml" "$pending"
  untouched "${3:-}"
}
refuses "no_header.tsv:3: the header is not corner, cell, status" no_header.tsv
refuses "empty.tsv: no header line" empty.tsv
refuses "other_columns.tsv:3: the header is not" other_columns.tsv
refuses "five_fields.tsv:5: the row has 5 tab-separated fields, not 6" five_fields.tsv
refuses 'unknown_status.tsv:5: the status is neither written nor left-out: "skipped"' unknown_status.tsv
refuses 'negative_worst.tsv:4: worst is not a non-negative number: "-0.412"' negative_worst.tsv
refuses 'worst_not_number.tsv:5: worst is not a non-negative number: "high"' worst_not_number.tsv
refuses 'fractional_misses.tsv:5: misses is not a non-negative integer: "2.5"' fractional_misses.tsv
refuses "same_row_twice.tsv:6: sky130_fd_sc_hd__inv_1 at tt_025C_1v80 again (first at line 4)" same_row_twice.tsv
refuses "no_row.tsv: no row" no_row.tsv
refuses 'cell_not_name.tsv:4: the cell is not a name' cell_not_name.tsv
refuses "unknown_corner.tsv:5: corner ss_n40C_1v60 is not a [[corner]] of $work/run/uvix.toml" unknown_corner.tsv
refuses "written_with_misses.tsv:5: sky130_fd_sc_hd__clkinv_8 at tt_025C_1v80 is written with 3 misses" written_with_misses.tsv
refuses "left_out_without_miss.tsv:5: sky130_fd_sc_hd__clkinv_8 at tt_025C_1v80 is left out with no miss" left_out_without_miss.tsv
refuses "uvix.toml:6: corner tt_025C_1v80 has no written cell in $garbled/all_left_out.tsv" all_left_out.tsv
refuses "missing_corner_row.tsv:5: sky130_fd_sc_hd__clkinv_8 has no row at corner ss_n40C_1v60" \
  missing_corner_row.tsv two_corners.uvix.toml

# Marker faults
expect 1 "no_marker.uvix.toml: no line \"# Generated from lib/status.tsv by signoff/from-status.\"" \
  "$script" "$cases/good.tsv" "$garbled/no_marker.uvix.toml" "$cases/pending"
expect 1 "two_markers.uvix.toml:19: the cells marker again (first at line 18)" \
  "$script" "$cases/good.tsv" "$garbled/two_markers.uvix.toml" "$cases/pending"
expect 1 "marker_above_netlist.uvix.toml:19: the line under the cells marker is not cells = [...]" \
  "$script" "$cases/good.tsv" "$garbled/marker_above_netlist.uvix.toml" "$cases/pending"
expect 1 "marker_outside_library.uvix.toml:16: the cells marker is not in [library]" \
  "$script" "$cases/good.tsv" "$garbled/marker_outside_library.uvix.toml" "$cases/pending"
expect 1 "no_begin.pending: no line \"# Cells left out by the gate step:" \
  "$script" "$cases/good.tsv" "$cases/uvix.toml" "$garbled/no_begin.pending"
expect 1 "no_end.pending: no line \"# End of the cells left out.\"" \
  "$script" "$cases/good.tsv" "$cases/uvix.toml" "$garbled/no_end.pending"
expect 1 "two_begins.pending:37: the block begins again (first at line 36)" \
  "$script" "$cases/good.tsv" "$cases/uvix.toml" "$garbled/two_begins.pending"
expect 1 "two_ends.pending:39: the block ends again (first at line 38)" \
  "$script" "$cases/good.tsv" "$cases/uvix.toml" "$garbled/two_ends.pending"
expect 1 "reversed_markers.pending:36: the block ends before it begins (line 38)" \
  "$script" "$cases/good.tsv" "$cases/uvix.toml" "$garbled/reversed_markers.pending"
expect 1 "row_outside_block.pending:35: uvix:liberty:sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/present stands outside the block" \
  "$script" "$cases/good.tsv" "$cases/uvix.toml" "$garbled/row_outside_block.pending"

# Missing files and arguments
fresh
expect 1 "cannot read $cases/missing.tsv" "$script" "$cases/missing.tsv" "$toml" "$pending"
expect 1 "cannot read $work/run/missing.toml" "$script" "$cases/good.tsv" "$work/run/missing.toml" "$pending"
expect 1 "cannot read $work/run/missing" "$script" --check "$cases/good.tsv" "$toml" "$work/run/missing"
expect 1 "cannot read $work/run" "$script" "$cases/good.tsv" "$work/run" "$pending"
expect 1 "usage: from-status" "$script" "$cases/good.tsv" "$toml"
expect 1 "usage: from-status" "$script" --check
untouched
exit $fail
