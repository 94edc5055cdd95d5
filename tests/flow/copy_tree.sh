#!/usr/bin/env bash
# A patch in a copy of the tree and its build in another folder, as signoff plants its faults:
# a writer-only patch runs `make` with no new ngspice run; a measurement patch with KEEP runs its
# one cell again and no other. Counts are read from the tool's own lines.
set -u
root="$1"; mode="$2"
corner=tt_025C_1v80
inv=sky130_fd_sc_hd__inv_1
clk=sky130_fd_sc_hd__clkinv_8
work="$(mktemp -d /tmp/uvix-copy.XXXXXX)"
trap 'rm -rf "$work"' EXIT
fail() { echo "copy_tree $mode: $*"; exit 1; }

for f in "build/measure/$corner/$inv.json" "build/measure/$corner/$clk.json" "build/bench/$corner/$clk.status"; do
  [ -s "$root/$f" ] || fail "$root/$f is missing: run make first"
done

# The tree and its build, less the scratch folders
mkdir -p "$work/main"
tar -C "$root" --exclude=./build/test --exclude=./build/run --exclude=./build/fuzz --exclude=./build/roundtrip \
  --exclude=./build/signoff -cf - . | tar -C "$work/main" -xf - || fail "copy failed"
cd "$work/main" || fail "no copy"

case "$mode" in
  writer)
    patch -p1 -s -i tests/faults/energy_scale_1000.patch || fail "patch failed"
    make all >make.log 2>&1 || { tail -20 make.log; fail "make failed"; }
    grep '^ccache:' make.log
    lines="$(grep -E "^uvix: sky130_fd_sc_hd__[a-z0-9_]+ $corner: [0-9]+ ngspice runs" make.log)"
    echo "$lines"
    [ "$(grep -c . <<<"$lines")" = 2 ] || fail "expected two characterisations, found: $lines"
    grep -v ": 0 ngspice runs," <<<"$lines" && fail "a writer-only patch ran ngspice"
    grep -E "^uvix nominal: .* ngspice runs" make.log | grep -v ": 0 ngspice runs," && fail "a writer-only patch ran nominal runs"
    for c in "$inv" "$clk"; do
      runs="$(sed -n 's/^ngspice_runs = //p' "build/bench/$corner/$c.txt")"
      echo "$c bench: ngspice_runs = $runs"
      [ "$runs" = 0 ] || fail "the bench of $c ran ngspice $runs times"
    done
    ;;
  measure)
    patch -p1 -s -i tests/faults/slew_thresholds_10_90.patch || fail "patch failed"
    make all "KEEP=$clk" >make.log 2>&1 || { tail -20 make.log; fail "make failed"; }
    grep '^ccache:' make.log
    line="$(grep -E "^uvix: $inv $corner: [0-9]+ ngspice runs" make.log)" || fail "$inv was not characterised again"
    echo "$line"
    runs="$(sed -E 's/.*: ([0-9]+) ngspice runs.*/\1/' <<<"$line")"
    [ "$runs" -gt 0 ] || fail "$inv ran no ngspice point under a measurement patch"
    grep -E "^uvix( nominal)?: $clk " make.log && fail "$clk was characterised again"
    grep -E "bench unseen .*--cells $clk( |$)" make.log && fail "$clk was judged again"
    for f in "build/measure/$corner/$clk.json" "build/lib/$corner/candidates/$clk.lib" "build/bench/$corner/$clk.status"; do
      cmp -s "$root/$f" "$f" || fail "$f is not the one kept"
    done
    echo "$clk: record, candidate and status kept"
    ;;
  *) fail "mode is writer or measure" ;;
esac
echo "copy_tree $mode: passed"
