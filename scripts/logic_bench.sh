#!/usr/bin/env bash
# Controller bench around the ideal model in Verilator

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_bench_work}
mkdir -p "$work"
cd "$root"

# Build the bench, model and controller from source
echo "verilating into $work/obj"
rm -rf "$work/obj"
if ! verilator --binary --timing -O2 -Wno-fatal -j 2 --top-module sar_logic_tb \
    --Mdir "$work/obj" -o sar_logic_tb \
    tb/sar_logic_tb.sv rtl/sar_adc_model.sv rtl/sar_control.sv > "$work/verilator.log" 2>&1; then
  cat "$work/verilator.log"
  echo "error: verilator could not build the logic bench" >&2
  exit 1
fi
echo "built $work/obj/sar_logic_tb"

# Run it with the ideal converter
echo "running the logic bench"
if ! "$work/obj/sar_logic_tb" +ideal 2>&1 | tee "$work/run.log"; then
  echo "error: the logic bench did not reach its end" >&2
  exit 1
fi

# Fail a run that printed no count
if ! grep -Eq '^failures = [0-9]+$' "$work/run.log"; then
  echo "error: the logic bench printed no failures line" >&2
  exit 1
fi
