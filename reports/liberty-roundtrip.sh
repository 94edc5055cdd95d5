#!/usr/bin/env bash
# Writes reports/liberty-roundtrip.md: `make roundtrip` from scratch with its wall time, then the read
# time of the tt file in uvix, OpenSTA's read_liberty and Yosys's read_liberty -lib, three runs each,
# one after the other on the same machine.
set -euo pipefail
cd "$(dirname "$0")/.."
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
tt="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
uvix=build/cmake/src/cli/uvix
md=reports/liberty-roundtrip.md
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
commit="$(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo -dirty)"
for tool in sta yosys; do command -v $tool >/dev/null || { echo "liberty-roundtrip: $tool is missing"; exit 1; }; done

make tool
rm -rf build/roundtrip
t0=$(date +%s.%N)
make --no-print-directory roundtrip >"$work/roundtrip.log"
wall=$(awk -v a="$t0" -v b="$(date +%s.%N)" 'BEGIN { print b - a }')
grep '^roundtrip sky130' "$work/roundtrip.log" >"$work/lines"
[ "$(wc -l <"$work/lines")" = 18 ] || { echo "liberty-roundtrip: not 18 files in the log"; exit 1; }

cat >"$work/sta.tcl" <<'EOF'
set t0 [clock microseconds]
read_liberty $::env(LIB)
puts [format "read_s %.3f" [expr {([clock microseconds] - $t0) / 1e6}]]
EOF
cat >"$work/yosys.tcl" <<'EOF'
set t0 [clock microseconds]
yosys read_liberty -lib $::env(LIB)
puts [format "read_s %.3f" [expr {([clock microseconds] - $t0) / 1e6}]]
EOF
median() { sort -g | sed -n 2p; }
uvix_s=$(for i in 1 2 3; do $uvix roundtrip --dir "$work" "$tt" | sed -n 's/.* read_s=\([0-9.]*\) .*/\1/p'; done | median)
sta_s=$(for i in 1 2 3; do LIB="$tt" sta -no_init -exit "$work/sta.tcl" | sed -n 's/^read_s //p'; done | median)
yosys_s=$(for i in 1 2 3; do LIB="$tt" yosys -q -c "$work/yosys.tcl" | sed -n 's/^read_s //p'; done | median)
for v in "$uvix_s" "$sta_s" "$yosys_s"; do [ -n "$v" ] || { echo "liberty-roundtrip: a read time is missing"; exit 1; }; done

field() { sed -n "s/.* $1=\([^ ]*\).*/\1/p"; }
{
  cat <<EOF
# Liberty round trip of the shipped corners

Each of the kit's sky130_fd_sc_hd Liberty files (16 plain corners and 2 ccsnoise) is read by UVIX,
written, read again and compared group by group, attribute by attribute and table entry by table
entry. The shipped files are read in place; nothing of them is kept. \`make roundtrip\` runs one
\`uvix roundtrip\` a file under \`make -j 2\`, the two ccsnoise files side by side first, and fails on any
difference.

Made by \`bash reports/liberty-roundtrip.sh\` at commit $commit, on $(nproc) cores.

| file | MB | groups | attributes | table entries | differences | read s | write s | read back s | compare s | peak MB |
|---|---|---|---|---|---|---|---|---|---|---|
EOF
  while read -r line; do
    name=$(echo "$line" | awk '{print $2}')
    printf '| %s | %.1f | %s | %s | %s | %s | %s | %s | %s | %s | %s |\n' "${name#sky130_fd_sc_hd__}" \
      "$(echo "$line" | field bytes | awk '{print $1 / 1048576}')" "$(echo "$line" | field groups)" \
      "$(echo "$line" | field attributes)" "$(echo "$line" | field table_entries)" \
      "$(echo "$line" | field differences)" "$(echo "$line" | field read_s)" "$(echo "$line" | field write_s)" \
      "$(echo "$line" | field reread_s)" "$(echo "$line" | field compare_s)" "$(echo "$line" | field peak_mb)"
  done <"$work/lines"
  total_diff=$(field differences <"$work/lines" | awk '{ s += $1 } END { print s }')
  ccsn_peak=$(grep ccsnoise "$work/lines" | field peak_mb | awk '{ s += $1 } END { print s }')
  cat <<EOF

All 18 files: $total_diff differences. Wall time of \`make roundtrip\` with the tool built: $(printf '%.1f' "$wall") s.
Peak memory is each process's own (getrusage); the two ccsnoise files side by side hold $ccsn_peak MB together.

Read time of sky130_fd_sc_hd__tt_025C_1v80.lib, the median of three runs each:

| reader | read s |
|---|---|
| uvix (parse into the ordered tree) | $uvix_s |
| OpenSTA $(sta -version) \`read_liberty\` | $sta_s |
| Yosys \`read_liberty -lib\` | $yosys_s |

Yosys's \`-lib\` reads cells and pins for blackboxes only; OpenSTA builds its timing model.
EOF
} >"$md"
echo "liberty-roundtrip: wrote $md"
