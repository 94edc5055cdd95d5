#!/usr/bin/env bash
# The tool's exit status: 2 with file:line:col for input it cannot read, 1 for a difference, 0 for none.
set -u
uvix="$1"; fx="$2/liberty"
source "$(dirname "$0")/expect.sh"
expect 2 "garbled_brace.lib:7:1" "$uvix" compare "$fx/garbled_brace.lib" "$fx/constructs.lib"
expect 2 "truncated.lib:" "$uvix" compare "$fx/constructs.lib" "$fx/truncated.lib"
expect 2 "garbled_entry.lib:10:38: table entry is not a number" "$uvix" compare "$fx/garbled_entry.lib" "$fx/constructs.lib"
expect 2 "garbled_nul.lib:5:15: NUL byte" "$uvix" subset "$fx/garbled_nul.lib" --header-only -o /dev/null
expect 0 "0 differences" "$uvix" compare "$fx/entries_inside_rule.lib" "$fx/entries_inside_rule.lib"
expect 2 "tables/short_row.lib:28:25: values[1] has 2 entries; index_2 has 3" \
  "$uvix" compare "$fx/tables/inside_rule.lib" "$fx/tables/short_row.lib"
expect 0 "0 differences" "$uvix" compare "$fx/tables/inside_rule.lib" "$fx/tables/inside_rule.lib"
expect 2 "empty.lib:1:1" "$uvix" merge -o /dev/null "$fx/empty.lib" "$fx/constructs.lib"
expect 2 "cannot" "$uvix" compare "$fx/constructs.lib" "$fx/nokit_missing.lib"
expect 1 "differences" "$uvix" compare "$fx/cmp_a.lib" "$fx/cmp_b.lib"
expect 0 "0 differences" "$uvix" compare "$fx/constructs.lib" "$fx/constructs.lib"
expect 2 "missing --kit" "$uvix" header --corner tt_025C_1v80 -o /dev/null
expect 2 "unknown command" "$uvix" nokit
exit $fail
