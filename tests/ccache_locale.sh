#!/usr/bin/env bash
# The build's ccache settings, one compile in a tree of its own and one in a copy elsewhere, the copy
# under the locale that signoff's children carry: the copy's compile must come from the cache. Each
# tree is its own base folder, as CCACHE_BASEDIR is the tree's root in the build.
set -u
source_file="$1"; shift
launcher=("$@")
[ -s "$source_file" ] || { echo "ccache_locale: no source $source_file"; exit 1; }
[ "${#launcher[@]}" -gt 0 ] || { echo "ccache_locale: no compile launcher: ccache is not installed"; exit 1; }
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
export CCACHE_DIR="$work/cache"

compile() {  # TREE, then env settings
  local tree="$1"; shift
  mkdir -p "$tree/src" "$tree/build"
  cp "$source_file" "$tree/src/unit.cpp"
  (cd "$tree/build" && env "$@" CCACHE_BASEDIR="$tree" CCACHE_STATSLOG="$tree/stats.log" "${launcher[@]}" \
    c++ -O2 -c "$tree/src/unit.cpp" -o unit.o) || { echo "ccache_locale: the compile in $tree failed"; exit 1; }
  [ -s "$tree/stats.log" ] || { echo "ccache_locale: no ccache counts for $tree"; exit 1; }
}
hits() { CCACHE_STATSLOG="$1/stats.log" ccache --show-log-stats 2>/dev/null | awk '/^ *Hits:/ { print $2; exit }'; }

compile "$work/tree" -u LANG -u LC_ALL -u LC_CTYPE
compile "$work/copy" -u LANG -u LC_ALL LC_CTYPE=C.UTF-8
first="$(hits "$work/tree")"; second="$(hits "$work/copy")"
[ -n "$first" ] && [ -n "$second" ] || { echo "ccache_locale: ccache printed no hit count"; exit 1; }
echo "ccache_locale: tree $first hit, copy $second hit"
[ "$first" = 0 ] || { echo "ccache_locale: the first compile hit an empty cache"; exit 1; }
[ "$second" = 1 ] || { echo "ccache_locale: the copy under another locale missed the cache"; exit 1; }
