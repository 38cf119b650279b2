#!/usr/bin/env bash
# Command bench `ctrl`: the controller's RTL bench (tb/gusmir_ctrl_tb.sv) in Icarus Verilog.
set -uo pipefail
out=build/ctrl
if [ "${1:-}" = "--out" ] && [ -n "${2:-}" ]; then
  out=$2
elif [ $# -gt 0 ]; then
  echo "usage: bash tb/ctrl.sh [--out DIR]" >&2
  exit 2
fi
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "ctrl: $tool not found" >&2; exit 1; }
done
mkdir -p "$out"
if ! iverilog -g2012 -Wall -o "$out/gusmir_ctrl_tb.vvp" -s gusmir_ctrl_tb \
      rtl/gusmir_ctrl.sv tb/gusmir_ctrl_tb.sv > "$out/compile.log" 2>&1; then
  cat "$out/compile.log"
  echo "ctrl: compilation failed" >&2
  exit 1
fi
cat "$out/compile.log"
vvp -n "$out/gusmir_ctrl_tb.vvp" > "$out/sim.log" 2>&1
rc=$?
cat "$out/sim.log"
if [ $rc -ne 0 ]; then
  echo "ctrl: vvp exited with $rc" >&2
  exit 1
fi
if ! grep -Eq '^failures = [0-9]+$' "$out/sim.log"; then
  echo "ctrl: no 'failures = ' line from the bench" >&2
  exit 1
fi
exit 0
