#!/usr/bin/env bash
# Writes the kit's model and corner lines for a plain ngspice run of a GUSMIR bench (doc/benches.md).
set -euo pipefail
[ $# -ge 3 ] || { echo "usage: kit_header.sh CORNER VDD TEMP [SEED]" >&2; exit 2; }
corner=$1 vdd=$2 temp=$3 seed=${4:-}
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$lib" ] || { echo "kit_header: no model library at $lib" >&2; exit 1; }
case $corner in
  tt) rc=typical ;;
  ss) rc=high ;;
  ff) rc=low ;;
  *) echo "kit_header: unknown corner '$corner' (tt, ss, ff)" >&2; exit 1 ;;
esac
section=$corner
[ -n "$seed" ] && section=${corner}_mm
out=$(awk -v s="$section" -v d="$(dirname "$lib")" -v rc="$rc" '
  $1==".lib" && $2==s {on=1; next}
  on && $1==".endl" {exit}
  on && $1==".include" {
    f=$2; gsub(/"/, "", f)
    if (rc != "typical") {   # the kit pairs its passive corners with tt only
      sub(/res_nom/, "res_" rc, f); sub(/cap_nom/, "cap_" rc, f)
      sub(/res_typical__cap_typical/, "res_" rc "__cap_" rc, f)
    }
    print ".include " d "/" f; next }
  on && /^\./ {print}
' "$lib")
[ -n "$out" ] || { echo "kit_header: no section $section in $lib" >&2; exit 1; }
echo "* kit models: $section, passives $rc (written by scripts/kit_header.sh)"
echo "$out"
echo ".option seed=${seed:-1}"
echo ".temp $temp"
echo ".param vdd=$vdd"
