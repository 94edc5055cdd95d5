# Sourced by the tool's test scripts. expect STATUS TEXT COMMAND...: the command exits with STATUS
# and its output holds TEXT; otherwise the script's fail is set.
fail=0
expect() {
  local want="$1" text="$2" said got; shift 2
  said="$("$@" 2>&1)"; got=$?
  if [ "$got" != "$want" ] || ! grep -qF -- "$text" <<<"$said"; then
    echo "$(basename "$0"): '$*' gave $got (want $want) and said: $said"; fail=1
  fi
}

# absent PATH...: no such file or folder, and no PATH.tmp beside it; otherwise fail is set.
absent() {
  local path
  for path in "$@"; do
    if [ -e "$path" ] || [ -e "$path.tmp" ]; then echo "$(basename "$0"): a refused command left $path"; fail=1; fi
  done
}

# no_tmp FOLDER: no .tmp file anywhere under the folder.
no_tmp() {
  local left
  left="$(find "$1" -name '*.tmp')"
  [ -z "$left" ] || { echo "$(basename "$0"): left behind: $left"; fail=1; }
}
