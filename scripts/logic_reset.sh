#!/usr/bin/env bash
# Controller reset test in Icarus

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_reset_work}
mkdir -p "$work"

# Compile the testbench with the controller
echo "compiling into $work"
if ! iverilog -g2012 -Wall -s sar_control_reset_tb -o "$work/sar_control_reset.vvp" \
    "$root/tb/sar_control_reset_tb.sv" "$root/rtl/sar_control.sv" > "$work/iverilog.log" 2>&1; then
  cat "$work/iverilog.log"
  echo "error: iverilog could not compile the reset testbench" >&2
  exit 1
fi
cat "$work/iverilog.log"

# Run it
echo "running vvp"
if ! vvp -n "$work/sar_control_reset.vvp" 2>&1 | tee "$work/vvp.log"; then
  echo "error: the reset testbench did not finish" >&2
  exit 1
fi

# Fail a run that stopped on $fatal or printed no count
if grep -q "FATAL" "$work/vvp.log"; then
  echo "error: the reset testbench stopped on a fatal error" >&2
  exit 1
fi
if ! grep -Eq '^unknown_outputs = [0-9]+$' "$work/vvp.log"; then
  echo "error: the reset testbench printed no unknown_outputs line" >&2
  exit 1
fi
