#!/usr/bin/env bash
# gusmir_ctrl through OpenROAD-flow-scripts on sky130hd, then OpenSTA of the routed design (doc/benches.md).
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME unset}" "${PDK_ROOT:?PDK_ROOT unset}"
ROOT=$(pwd)
OUT=$ROOT/build/flow
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
test -f "$ROOT/rtl/gusmir_ctrl.sv" || { echo "run from the project's root"; exit 1; }
export TMPDIR=/tmp

# Flow: synthesis to final report and the abstract (write_abstract_lef), two cores; the working
# folder is the output folder. The macro's views of an earlier run go first, so a failed run
# leaves none.
MACRO=$ROOT/build/macro
rm -rf "$OUT"; mkdir -p "$OUT" "$MACRO"; rm -f "$MACRO"/gusmir_ctrl.gds "$MACRO"/gusmir_ctrl.lef
( cd "$OUT" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
    WORK_HOME="$OUT" NUM_CORES=2 finish generate_abstract ) > "$OUT/flow.log" 2>&1 \
  || { tail -n 40 "$OUT/flow.log"; echo "flow failed: $OUT/flow.log"; exit 1; }
RES=$OUT/results/sky130hd/gusmir_ctrl/base
REP=$OUT/reports/sky130hd/gusmir_ctrl/base

# Timing: one OpenSTA session a corner, parasitics from the flow's SPEF (OpenRCX, routed).
for c in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  STA_CORNER=${c%%:*} STA_LIB=$LIB/sky130_fd_sc_hd__${c#*:}.lib STA_NETLIST=$RES/6_final.v \
  STA_SPEF=$RES/6_final.spef STA_SDC=$ROOT/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" > "$OUT/sta_${c%%:*}.log" 2>&1 \
    || { tail -n 20 "$OUT/sta_${c%%:*}.log"; echo "sta failed at ${c%%:*}"; exit 1; }
  grep -E '^(setup_slack_ns|hold_slack_ns|cell_count)_' "$OUT/sta_${c%%:*}.log"
done

# Figures: the worse corner of each slack; DRC count from the detailed router's final report
# (one "violation type" line a violation; empty when clean); core area from the flow's metrics.
worst() {
  awk -v k="$1" '$1 ~ "^" k "_(slow|fast)$" && $2 == "=" && $3 ~ /^-?[0-9.]+$/ { n++; if (n == 1 || $3 < m) m = $3 }
    END { if (n != 2) exit 1; print m }' "$OUT"/sta_slow.log "$OUT"/sta_fast.log
}
setup=$(worst setup_slack_ns) || { echo "setup slack not read"; exit 1; }
hold=$(worst hold_slack_ns) || { echo "hold slack not read"; exit 1; }
DRC=$REP/5_route_drc.rpt
test -f "$DRC" || { echo "no detailed-route DRC report"; exit 1; }
drc=$(grep -c '^violation type' "$DRC" || true)
if [ "$drc" = 0 ] && [ -s "$DRC" ]; then echo "DRC report not parsed: $DRC"; exit 1; fi
area=$(awk -F'[:,]' '/"finish__design__core__area"/ { print $2 + 0 }' "$OUT/logs/sky130hd/gusmir_ctrl/base/6_report.json")
test -n "$area" || { echo "core area not read"; exit 1; }
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "drc_violations = $drc"
echo "core_area_um2 = $area"

# Macro views, once every figure is read: the final GDS and the abstract LEF.
for f in 6_final.gds gusmir_ctrl.lef; do test -s "$RES/$f" || { echo "flow wrote no $RES/$f"; exit 1; }; done
cp "$RES/6_final.gds" "$MACRO/gusmir_ctrl.gds"
cp "$RES/gusmir_ctrl.lef" "$MACRO/gusmir_ctrl.lef"
