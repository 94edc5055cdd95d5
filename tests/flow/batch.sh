# Sourced by the batch checks of leakage and pin capacitance and by the kit leakage report. Each
# helper prints a message and fails where it cannot give a figure; none gives a default.

number='^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$'

# check_inputs ROOT CELL CORNER: sets netlist, lib and models, each of which must exist. NETLIST,
# LIB and MODELS name stand-ins for the refusal tests.
check_inputs() {
  netlist="${NETLIST:-$1/build/extracted/$2.spice}"
  lib="${LIB:-$1/lib/$3/$2.lib}"
  models="${MODELS:-${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice}"
  local f
  for f in "$netlist" "$lib" "$models"; do [ -s "$f" ] || { echo "missing $f"; return 1; }; done
}

# fill TEMPLATE KEY=VALUE...: the template with each {key} replaced; a placeholder without a value fails.
fill() {
  local template="$1"; shift
  [ -r "$template" ] || { echo "fill: cannot read $template" >&2; return 1; }
  awk 'BEGIN {
         for (i = 2; i < ARGC; i++) {
           eq = index(ARGV[i], "=")
           value[substr(ARGV[i], 1, eq - 1)] = substr(ARGV[i], eq + 1)
           ARGV[i] = ""
         }
       }
       {
         rest = $0; line = ""
         while (match(rest, /[{][a-z_][a-z_0-9]*[}]/)) {
           key = substr(rest, RSTART + 1, RLENGTH - 2)
           if (!(key in value)) { printf "fill: %s: no value for {%s}\n", FILENAME, key > "/dev/stderr"; bad = 1; exit 1 }
           line = line substr(rest, 1, RSTART - 1) value[key]
           rest = substr(rest, RSTART + RLENGTH)
         }
         print line rest
       }
       END { exit bad }' "$template" "$@"
}

# batch DIR DECK: runs the deck with ngspice -b (or $NGSPICE) in DIR, its output left in DIR/out.txt.
# An error line fails the run, since batch ngspice exits 0 after most of them.
batch() {
  local dir="$1" deck="$2" ngspice="${NGSPICE:-ngspice}"
  command -v "$ngspice" >/dev/null || { echo "batch: no $ngspice on the path" >&2; return 1; }
  mkdir -p "$dir" && cp "$deck" "$dir/deck.sp" || return 1
  printf 'set num_threads=1\n' >"$dir/.spiceinit"
  if ! (cd "$dir" && "$ngspice" -b deck.sp >out.txt 2>&1) || grep -qi 'error' "$dir/out.txt"; then
    echo "batch: ngspice failed on $deck:" >&2
    grep -i -m 5 'error' "$dir/out.txt" >&2 || tail -5 "$dir/out.txt" >&2
    return 1
  fi
}

# printed FILE NAME: the one number that ngspice printed as "NAME = number" (print or meas).
printed() {
  awk -v name="$2" -v number="$number" '
    $1 == name && $2 == "=" { n++; v = $3 }
    END {
      if (n != 1 || v !~ number) {
        printf "printed: %s: %d lines of %s, the last giving \"%s\"\n", FILENAME, n, name, v > "/dev/stderr"
        exit 1
      }
      print v
    }' "$1"
}

# within VALUE REFERENCE SHARE: VALUE lies within SHARE of REFERENCE.
within() {
  awk -v v="$1" -v r="$2" -v s="$3" -v number="$number" 'BEGIN {
    if (v !~ number || r !~ number || s !~ number) { printf "within: not numbers: %s %s %s\n", v, r, s > "/dev/stderr"; exit 2 }
    d = v - r; a = r < 0 ? -r : r
    exit !(d <= s * a && -d <= s * a)
  }'
}

# apart LARGE SMALL FACTOR: LARGE is more than FACTOR times SMALL, both above zero.
apart() {
  awk -v l="$1" -v s="$2" -v f="$3" -v number="$number" 'BEGIN {
    if (l !~ number || s !~ number || f !~ number) { printf "apart: not numbers: %s %s %s\n", l, s, f > "/dev/stderr"; exit 2 }
    exit !(s > 0 && l > f * s)
  }'
}

# share VALUE REFERENCE: (VALUE - REFERENCE) / REFERENCE as a signed percentage.
share() { awk -v v="$1" -v r="$2" 'BEGIN { printf "%+.2f%%", 100 * (v - r) / r }'; }

# times A B: the product, for units.
times() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.9g", a * b }'; }

# Liberty readers, for the files UVIX writes and the kit's: one attribute a line, each group opening
# on its own line and closing with a lone brace.

# liberty LIB PATH NAME [WHEN]: the number of attribute NAME in the one group at PATH, whose when
# is WHEN where given. PATH names the groups below the library, as cell(CELL)/pin(A); "" is the
# library's own level.
liberty() {
  awk -v want="$2" -v name="$3" -v when="${4:-}" -v number="$number" '
    function path(   p, i) { p = ""; for (i = 2; i <= depth; i++) p = p (i > 2 ? "/" : "") stack[i]; return p }
    /^[ \t]*[a-z_]+ *\([^)]*\) *[{]/ {
      g = $0; sub(/^[ \t]*/, "", g); sub(/ *[{].*$/, "", g); gsub(/[ "]/, "", g)
      stack[++depth] = g; has[depth] = 0; w[depth] = ""
      next
    }
    /^[ \t]*[}]/ {
      if (depth > 0 && has[depth] && w[depth] == when && path() == want) { n++; found = v[depth] }
      depth--
      next
    }
    match($0, /^[ \t]*[a-z_0-9]+ *:/) {
      key = substr($0, 1, RLENGTH - 1); gsub(/[ \t]/, "", key)
      val = substr($0, RLENGTH + 1); gsub(/[ \t";]/, "", val)
      if (key == name) { has[depth] = 1; v[depth] = val }
      if (key == "when") w[depth] = val
    }
    END {
      if (n != 1 || found !~ number) {
        printf "liberty: %s: %d groups at \"%s\" with %s%s, value \"%s\"\n", FILENAME, n, want, name,
               when == "" ? "" : " when " when, found > "/dev/stderr"
        exit 1
      }
      print found
    }' "$1"
}

# lib_voltage LIB NAME: the voltage_map value of NAME.
lib_voltage() {
  awk -v name="$2" -v number="$number" '
    match($0, "^[ \t]*voltage_map *\\( *\"" name "\" *,") {
      v = substr($0, RLENGTH + 1); sub(/ *\).*$/, "", v); gsub(/ /, "", v); n++; found = v
    }
    END {
      if (n != 1 || found !~ number) { printf "lib_voltage: %s: no one voltage_map of %s\n", FILENAME, name > "/dev/stderr"; exit 1 }
      print found
    }' "$1"
}

# lib_index LIB CELL N: every entry of the first index_N inside the cell's group, one a line.
lib_index() {
  awk -v cell="$2" -v n="$3" -v number="$number" '
    /^[ \t]*cell *\(/ { here = index($0, "\"" cell "\"") > 0 }
    here && !seen && $0 ~ "^[ \t]*index_" n " *\\(" {
      seen = 1; line = $0
      if (!match(line, /\( *"[^"]*" *\) *; *$/)) { bad = "no quoted list"; next }
      list = substr(line, RSTART, RLENGTH); sub(/^\( *"/, "", list); sub(/" *\) *; *$/, "", list)
      count = split(list, entry, ",")
      for (i = 1; i <= count; i++) {
        gsub(/[ \t]/, "", entry[i])
        if (entry[i] !~ number) { bad = "entry " i " is \"" entry[i] "\""; next }
      }
    }
    END {
      if (!seen || bad != "" || count < 1) {
        printf "lib_index: %s: no index_%s of numbers in %s%s\n", FILENAME, n, cell, bad == "" ? "" : " (" bad ")" > "/dev/stderr"
        exit 1
      }
      for (i = 1; i <= count; i++) print entry[i]
    }' "$1"
}
