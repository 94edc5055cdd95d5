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
