#!/usr/bin/env bash
# qp_logic's reset test in Icarus
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:-$root/build/logic_reset}
mkdir -p "$work"
iverilog -g2012 -o "$work/qp_logic_reset.vvp" "$root/rtl/qp_logic_reset_tb.sv" "$root/rtl/qp_logic.sv"
cd "$work"
vvp -n qp_logic_reset.vvp > qp_logic_reset.log
cat qp_logic_reset.log
grep -q '^unknown_outputs = [0-9]*$' qp_logic_reset.log || { echo "logic_reset: no count of unknown outputs" >&2; exit 1; }
