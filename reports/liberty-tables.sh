#!/usr/bin/env bash
# `liberty-tables.sh measure UVIX OUT.tsv`: every Liberty file on the machine through `UVIX compare F F`,
# one line a file: path, exit status, first line of stderr.
# `liberty-tables.sh report BEFORE.tsv AFTER.tsv`: the generated part of reports/liberty-tables.md.
set -euo pipefail

measure() {
  local uvix="$1" out="$2" list
  list="$(mktemp)"
  trap 'rm -f "$list"' RETURN

  # Liberty files: a .lib or .liberty name and a library group
  find / \( -path /proc -o -path /sys -o -path /work/wt -o -path /work/main -o -path /tmp -o -path /var/tmp \) -prune \
    -o -type f \( -name '*.lib' -o -name '*.liberty' \) -print 2>/dev/null | LC_ALL=C sort |
    while IFS= read -r f; do
      if grep -qE '^[[:space:]]*library[[:space:]]*\(' "$f" 2>/dev/null; then printf '%s\n' "$f"; fi
    done >"$list"

  # Two at a time; the ccsnoise corners take half a gigabyte each.
  export uvix
  xargs -d '\n' -P 2 -n 1 bash -c '
    err=$(timeout 300 "$uvix" compare "$0" "$0" 2>&1 >/dev/null)
    status=$?
    err=${err%%$'\''\n'\''*}
    printf "%s\t%s\t%s\n" "$0" "$status" "${err//$'\''\t'\''/ }"
  ' <"$list" | LC_ALL=C sort >"$out"
}

# Folder as shown in the table: the path without its file name, the kit prefixes shortened, and the
# copies of this project (a folder with src/liberty/lexer.l above) taken together.
folder() {
  local dir="${1%/*}" up
  for up in "$dir" "${dir%/*}" "${dir%/*/*}" "${dir%/*/*/*}" "${dir%/*/*/*/*}"; do
    if [ -n "$up" ] && [ -f "$up/src/liberty/lexer.l" ]; then
      echo "UVIX checkouts: ${dir#"$up"/}"
      return
    fi
  done
  sed -E 's#^/opt/pdk/#PDK/#; s#^/opt/orfs/flow/platforms/#ORFS/#' <<<"$dir"
}

report() {
  local before="$1" after="$2"
  echo "| folder | files | read before | read after | refused before | refused after |"
  echo "|---|---|---|---|---|---|"
  join -t $'\t' -j 1 <(cut -f1,2 "$before") <(cut -f1,2 "$after") |
    awk -F'\t' '{ print $1 "\t" $2 "\t" $3 }' |
    while IFS=$'\t' read -r f b a; do printf '%s\t%s\t%s\n' "$(folder "$f")" "$b" "$a"; done |
    awk -F'\t' '
      { n[$1]++; rb[$1] += ($2 == 0); ra[$1] += ($3 == 0); xb[$1] += ($2 == 2); xa[$1] += ($3 == 2) }
      END { for (d in n) printf "| %s | %d | %d | %d | %d | %d |\n", d, n[d], rb[d], ra[d], xb[d], xa[d] }' |
    LC_ALL=C sort
  awk -F'\t' 'FNR == NR { b[$1] = $2; next } { t++; rb += (b[$1] == 0); ra += ($2 == 0) }
    END { printf "| all | %d | %d | %d | %d | %d |\n", t, rb, ra, t - rb, t - ra }' "$before" "$after"

  echo
  echo "Files whose outcome changed, with the message after the change:"
  echo
  echo "| file | before | after | message after |"
  echo "|---|---|---|---|"
  join -t $'\t' -j 1 "$before" "$after" |
    awk -F'\t' '$2 != $4 { m = $5; sub(/^[^ ]*: /, "", m); printf "| %s | %s | %s | %s |\n", $1, $2, $4, m }'

  echo
  echo "Files refused both before and after, by message:"
  echo
  echo "| files | message after, file and position left out |"
  echo "|---|---|"
  join -t $'\t' -j 1 "$before" "$after" |
    awk -F'\t' '$2 != 0 && $4 != 0 { m = $5; sub(/^[^ ]*: /, "", m); c[m]++ } END { for (k in c) printf "| %d | %s |\n", c[k], k }' |
    LC_ALL=C sort -t '|' -k 2 -rn
}

case "${1:-}" in
  measure) measure "${2:?uvix}" "${3:?out.tsv}" ;;
  report) report "${2:?before.tsv}" "${3:?after.tsv}" ;;
  *) echo "usage: liberty-tables.sh measure UVIX OUT.tsv | report BEFORE.tsv AFTER.tsv" >&2; exit 2 ;;
esac
