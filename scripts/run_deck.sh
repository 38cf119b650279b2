#!/usr/bin/env bash
# Runs one GUSMIR bench deck in plain ngspice, outside signoff (doc/benches.md).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
die() { echo "run_deck: $*" >&2; exit 1; }
dir="" netlists=schematic
while [ $# -gt 0 ]; do
  case $1 in
    --out) dir=$2; shift 2 ;;
    --netlists) netlists=$2; shift 2 ;;
    --*) die "unknown option $1" ;;
    *) break ;;
  esac
done
[ $# -ge 4 ] || die "usage: run_deck.sh [--out DIR] [--netlists schematic|signoff] DECK CORNER VDD TEMP [SEED] [-- lines]"
case $netlists in schematic|signoff) ;; *) die "--netlists is schematic or signoff, not '$netlists'" ;; esac
deck=$1 corner=$2 vdd=$3 temp=$4; shift 4
seed=""
if [ $# -gt 0 ] && [ "$1" != "--" ]; then seed=$1; shift; fi
[ "${1:-}" = "--" ] && shift
[ -f "$root/$deck" ] || die "no deck $deck"
[ -n "$dir" ] || dir=$root/build/run/$(basename "$deck" .sp)_${corner}${seed:+_$seed}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
rm -f "$dir/run.log" "$dir/top.sp"
# The leaves: name, netlist and where it comes from, one line each.
leaves=()
for sch in "$root"/build/xschem/*.spice; do
  [ -f "$sch" ] || die "no leaf netlists in build/xschem: run make netlists"
  cell=$(basename "$sch" .spice) ext=$root/build/extracted/$cell.spice gds=$root/build/layout/$cell.gds
  if [ "$netlists" = signoff ] && [ -f "$ext" ]; then
    [ ! -f "$gds" ] || [ ! "$gds" -nt "$ext" ] || die "$ext is older than $gds: run make pex"
    leaves+=("$cell ${ext#$root/} extracted from ${gds#$root/}")
  else
    leaves+=("$cell ${sch#$root/} schematic")
  fi
done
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
printf '%s\n' "set ngbehavior=hsa" "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" > "$dir/.spiceinit"
{
  echo "* $deck at $corner, $vdd V, $temp C (scripts/run_deck.sh)"
  "$root/scripts/kit_header.sh" "$corner" "$vdd" "$temp" $seed
  for leaf in "${leaves[@]}"; do
    read -r cell net from <<< "$leaf"
    echo "* leaf $cell: $net ($from)"
    echo ".include $root/$net"
  done
  expand "$root/$deck" | sed -e "1d" -e '/^\.end[[:space:]]*$/d'
  for line in "$@"; do echo "$line"; done
  # the corner's temperature and supply once more, after the deck: the last .param wins, so a
  # deck's own value can never override the corner asked for
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".end"
} > "$dir/top.sp"
for leaf in "${leaves[@]}"; do
  read -r cell net from <<< "$leaf"
  echo "leaf $cell: $net ($from)" >&2
done
# d_cosim's paths are lower-cased by ngspice: link the compiled controller into the folder.
[ -f "$root/build/rtl/gusmir_ctrl_cosim.so" ] && ln -sf "$root/build/rtl/gusmir_ctrl_cosim.so" "$dir/ctrl.so"
cd "$dir"
set +e
SPICE_USERINIT_DIR=$dir stdbuf -oL ngspice -b top.sp > run.log 2>&1
rc=$?
set -e
cat run.log
errors='^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|failed to load'
if [ $rc -ne 0 ] || grep -Eq "$errors" run.log; then
  cause=$(grep -Em1 "$errors" run.log | sed -e 's/^[[:space:]]*//' || true)
  die "ngspice failed on $deck at $corner, $vdd V, $temp C: ${cause:-exit status $rc} (log: $dir/run.log)"
fi
