#!/usr/bin/env bash
# Every corpus file through `uvix compare FILE FILE`: exit 0, or exit 2 with FILE:LINE:COL: first on stderr.
set -u
uvix="${1:?usage: check_exit.sh UVIX CORPUS_DIR}"
corpus="${2:?usage: check_exit.sh UVIX CORPUS_DIR}"

[ -x "$uvix" ] || { echo "check_exit: no tool at $uvix"; exit 1; }
[ -d "$corpus" ] || { echo "check_exit: no corpus folder $corpus"; exit 1; }
mapfile -t files < <(find "$corpus" -maxdepth 1 -type f | sort)
[ "${#files[@]}" -gt 0 ] || { echo "check_exit: corpus $corpus is empty"; exit 1; }

out=$(mktemp) err=$(mktemp)
trap 'rm -f "$out" "$err"' EXIT
accepted=0 rejected=0 bad=0
for f in "${files[@]}"; do
  # A hang in the tool counts as a failure (timeout exits 124).
  timeout 60 "$uvix" compare "$f" "$f" >"$out" 2>"$err"
  status=$?
  first=$(head -n 1 "$err")
  rest=${first#"$f:"}
  if [ "$status" -eq 0 ]; then
    accepted=$((accepted + 1))
  elif [ "$status" -eq 2 ] && [ "$rest" != "$first" ] && [[ "$rest" =~ ^[1-9][0-9]*:[1-9][0-9]*:\  ]]; then
    rejected=$((rejected + 1))
  else
    bad=$((bad + 1))
    echo "check_exit: $f: exit $status: ${first:-$(head -n 1 "$out")}"
  fi
done

echo "check_exit: ${#files[@]} corpus files, $accepted accepted, $rejected rejected with position, $bad other"
[ "$bad" -eq 0 ]
