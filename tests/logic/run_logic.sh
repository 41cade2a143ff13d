#!/usr/bin/env bash
set -u

cd "$(dirname "$0")/../.."

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
image="$work/pheldo_ctrl_tb.vvp"
log="$work/pheldo_ctrl_tb.log"
rm -f "$image" "$log"

if ! iverilog -g2012 -Wall -s pheldo_ctrl_tb -o "$image" rtl/pheldo_ctrl.sv tests/logic/pheldo_ctrl_tb.sv; then
  echo "run_logic: iverilog failed" >&2
  exit 1
fi

if ! timeout 60 vvp -n "$image" > "$log" 2>&1; then
  cat "$log" >&2
  echo "run_logic: vvp failed" >&2
  exit 1
fi

# a bench that stops early must not pass on figures printed before it stopped
if ! grep -qx "pheldo_ctrl_tb complete" "$log"; then
  cat "$log" >&2
  echo "run_logic: end marker missing" >&2
  exit 1
fi

grep "^FAIL" "$log" >&2 || true

figures=$(grep -E "^(failures|unknown_outputs) = [0-9]+$" "$log")
if [ "$(printf '%s\n' "$figures" | grep -c .)" -ne 2 ]; then
  echo "run_logic: figures missing" >&2
  exit 1
fi
printf '%s\n' "$figures"
