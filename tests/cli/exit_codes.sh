#!/usr/bin/env bash
# The tool's exit status: 2 with file:line:col for input it cannot read and for bad usage, 1 for a
# difference, 0 for none; and each command's own usage.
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
expect 2 "compare takes no --cont" "$uvix" compare "$fx/constructs.lib" "$fx/constructs.lib" --cont 4
expect 2 "header takes no file without an option: $fx/constructs.lib" "$uvix" header "$fx/constructs.lib" --corner tt_025C_1v80
expect 2 "--kit needs a value" "$uvix" header --kit --corner tt_025C_1v80

# Help: uvix CMD -h and --help print that command's usage alone
commands="$("$uvix" --help | sed -n 's/^  uvix \([a-z-]*\) .*/\1/p' | sort -u)"
[ "$(wc -w <<<"$commands")" -ge 20 ] || { echo "exit_codes: uvix --help lists only: $commands"; fail=1; }
for c in $commands; do
  for h in -h --help; do
    said="$("$uvix" "$c" "$h" 2>&1)"; got=$?
    others="$(grep '^  uvix ' <<<"$said" | grep -v "^  uvix $c ")"
    if [ "$got" != 0 ] || ! grep -q "^  uvix $c " <<<"$said" || [ -n "$others" ] || grep -q '^Exit status' <<<"$said"; then
      echo "exit_codes: 'uvix $c $h' gave $got and said: $said"; fail=1
    fi
  done
done
expect 0 "  uvix edit IN.lib -o OUT.lib" "$uvix" edit "$fx/constructs.lib" -h
expect 0 "  uvix edit IN.lib -o OUT.lib" "$uvix" help edit
expect 0 "Exit status: 0 done, 1 a difference or a miss found" "$uvix" --help
exit $fail
