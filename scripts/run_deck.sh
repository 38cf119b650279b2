#!/usr/bin/env bash
# Runs one GUSMIR bench deck in plain ngspice, outside signoff, for design work and for
# `make channel`: kit models of the corner (scripts/kit_header.sh), the leaf netlists that
# make built from the xschem schematics, then the deck with $ROOT set to the project's root.
# Usage: run_deck.sh DECK CORNER VDD TEMP [SEED] [-- .param lines...]
# Work goes to build/run/<deck>_<corner>[_<seed>]/; the log is printed and kept as run.log.
# Exits non-zero when ngspice fails or its log holds an error line.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$1 corner=$2 vdd=$3 temp=$4; shift 4
seed=""
if [ $# -gt 0 ] && [ "$1" != "--" ]; then seed=$1; shift; fi
[ "${1:-}" = "--" ] && shift
name=$(basename "$deck" .sp)_${corner}${seed:+_$seed}
dir=$root/build/run/$name
mkdir -p "$dir"
# The deck with the project's own .include $ROOT/... files read in (as signoff reads them), $ROOT
# set, and the compiled controller named by its link in the run folder.
expand() {
  local line
  while IFS= read -r line || [ -n "$line" ]; do
    if [[ $line =~ ^\.include[[:space:]]+\$ROOT/([^[:space:]]+) ]]; then
      expand "$root/${BASH_REMATCH[1]}"
    else
      line=${line//\$ROOT\/build\/rtl\/gusmir_ctrl_cosim.so/.\/ctrl.so}
      printf '%s\n' "${line//\$ROOT/$root}"
    fi
  done < "$1"
}
printf '%s\n' "set ngbehavior=hsa" "set num_threads=1" "set ng_nomodcheck" "set numdgt=10" > "$dir/.spiceinit"
{
  echo "* $deck at $corner, $vdd V, $temp C (scripts/run_deck.sh)"
  "$root/scripts/kit_header.sh" "$corner" "$vdd" "$temp" $seed
  for leaf in "$root"/build/xschem/*.spice; do echo ".include $leaf"; done
  expand "$root/$deck" | sed -e "1d" -e '/^\.end[[:space:]]*$/d'
  for line in "$@"; do echo "$line"; done
  # the corner's temperature and supply once more, after the deck: the last .param wins, so a
  # deck's own value can never override the corner asked for (design review R17)
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".end"
} > "$dir/top.sp"
# d_cosim's paths are lower-cased by ngspice: link the compiled controller into the folder.
[ -f "$root/build/rtl/gusmir_ctrl_cosim.so" ] && ln -sf "$root/build/rtl/gusmir_ctrl_cosim.so" "$dir/ctrl.so"
cd "$dir"
set +e
SPICE_USERINIT_DIR=$dir stdbuf -oL ngspice -b top.sp > run.log 2>&1
rc=$?
set -e
cat run.log
if [ $rc -ne 0 ] || grep -Eq '^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted' run.log; then
  echo "run_deck: ngspice failed on $deck at $corner (see $dir/run.log)" >&2
  exit 1
fi
