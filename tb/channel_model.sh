#!/usr/bin/env bash
# Command bench `channel_model`: the behavioural channel with the controller in Icarus (doc/benches.md).
set -uo pipefail
corner=${SIGNOFF_CORNER:-tt}
out=${SIGNOFF_DIR:-build/channel_model/$corner}
if [ "${1:-}" = "--out" ] && [ -n "${2:-}" ]; then
  out=$2
elif [ $# -gt 0 ]; then
  echo "usage: bash tb/channel_model.sh [--out DIR]" >&2
  exit 2
fi
case $corner in tt|ss|ff) ;; *) echo "channel_model: corner '$corner' has no model parameters (tt, ss, ff)" >&2; exit 1 ;; esac
for tool in iverilog vvp python3; do
  command -v "$tool" > /dev/null || { echo "channel_model: $tool not found" >&2; exit 1; }
done
mkdir -p "$out"
python3 -m gusmir.behavioural svh --corner "$corner" --out "$out/gusmir_channel_params.svh" || exit 1
if ! iverilog -g2012 -Wall -I "$out" -o "$out/channel_model_tb.vvp" -s channel_model_tb \
      rtl/gusmir_ctrl.sv rtl/gusmir_channel_model.sv tb/channel_model_tb.sv > "$out/compile.log" 2>&1; then
  cat "$out/compile.log"
  echo "channel_model: compilation failed" >&2
  exit 1
fi
cat "$out/compile.log"

# One run: NAME then the plusargs (mode, light before and after, step and stop times).
run() {
  local name=$1; shift
  if ! vvp -n "$out/channel_model_tb.vvp" "$@" > "$out/$name.log" 2>&1; then
    cat "$out/$name.log"
    echo "channel_model: vvp failed on $name" >&2
    exit 1
  fi
  grep -Eq '^# end at' "$out/$name.log" || { cat "$out/$name.log"; echo "channel_model: $name did not run to its end" >&2; exit 1; }
}
# CODES FROM THE OPERATING POINT: the fourth conversion is the first flagged
run code_2n      +mode=1 +iin0=2e-9   +tstop_ns=5000000
run code_50n     +mode=1 +iin0=50e-9  +tstop_ns=200000
run code_200n    +mode=1 +iin0=200e-9 +tstop_ns=60000
run code_1u_high +mode=2 +iin0=1e-6   +tstop_ns=120000
# THE STEP BENCH'S CASES (benches/step.sp): 1 dark to 50 nA, 2 dark to 200 nA, 3 200 nA to 2 nA,
# all low (mode 1); 6 50 nA to 1 uA at 180 us, 7 1 uA to 50 nA at 100 us, auto (mode 0)
run step1 +mode=1 +iin0=0      +iin1=50e-9  +tstep_ns=5000   +tstop_ns=450000
run step2 +mode=1 +iin0=0      +iin1=200e-9 +tstep_ns=5000   +tstop_ns=140000
run step3 +mode=1 +iin0=200e-9 +iin1=2e-9   +tstep_ns=20000  +tstop_ns=8000000
run step6 +mode=0 +iin0=50e-9  +iin1=1e-6   +tstep_ns=180000 +tstop_ns=300000
run step7 +mode=0 +iin0=1e-6   +iin1=50e-9  +tstep_ns=100000 +tstop_ns=720000
python3 -m gusmir.behavioural compare --corner "$corner" --runs "$out"
