#!/usr/bin/env bash
# Histogram of the convergence test's errors, as shares of their allowance, from the TSV that
# StepControl.TableCornersConvergeAtTighterSettings writes. Fails on a missing file or a bad row.
set -euo pipefail
tsv="${1:-build/reports/step-control.tsv}"
[ -s "$tsv" ] || { echo "step-control.sh: no $tsv; run the convergence test first" >&2; exit 1; }
awk -F'\t' '
  NF != 17 { printf "step-control.sh: %s:%d: %d fields, not 17\n", FILENAME, NR, NF > "/dev/stderr"; bad = 1; exit 1 }
  {
    for (k = 2; k <= 17; k += 4) {
      share = $(k + 3) + 0
      n++
      bin = share >= 1 ? 10 : int(share * 10)
      count[bin]++
      if (share >= worst[$k]) { worst[$k] = share; at[$k] = $1 }
    }
  }
  END {
    if (bad) exit 1
    if (n == 0) { print "step-control.sh: no rows" > "/dev/stderr"; exit 1 }
    printf "| figure | worst share of its allowance | at |\n|---|---|---|\n"
    split("delay transition energy q_xc", kinds, " ")
    for (i = 1; i <= 4; i++) printf "| %s | %.3f | %s |\n", kinds[i], worst[kinds[i]], at[kinds[i]]
    printf "\n%d figures, share of the allowance:\n\n```\n", n
    for (b = 0; b <= 10; b++) {
      label = b < 10 ? sprintf("%.1f to %.1f", b / 10, (b + 1) / 10) : "1.0 and more"
      bar = ""
      for (j = 0; j < count[b] / 2; j++) bar = bar "#"
      printf "%12s  | %4d %s\n", label, count[b], bar
    }
    printf "```\n"
  }' "$tsv"
