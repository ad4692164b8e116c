#!/usr/bin/env bash
# qp_logic's self-checking bench around the model, built at typical
set -euo pipefail

root=$PWD
cd "$SIGNOFF_DIR"
source "$root/model/blocks.sh"

run_model_blocks "$root"
PYTHONPATH="$root/python" "$root/build/venv/bin/python" -m quoin_pulse.model build \
    --dir . --root "$root" --vdd "$SIGNOFF_VDD" > model_build.log 2>&1 \
    || { cat model_build.log; echo "Error: the model could not be built; see $SIGNOFF_DIR/model_build.log"; exit 1; }

iverilog -g2012 -I . -o logic_tb.vvp "$root/rtl/qp_logic.sv" "$root/model/qp_tx_model.sv" "$root/model/qp_tx_sources.sv" \
    "$root/rtl/qp_logic_tb.sv"
vvp -n logic_tb.vvp > logic_tb.log 2>&1 || { echo "Error: the logic bench failed; see $SIGNOFF_DIR/logic_tb.log"; exit 1; }
grep '^failure: ' logic_tb.log || true
grep -Eq '^failures = [0-9]+$' logic_tb.log || { echo "Error: the logic bench printed no failure count; see $SIGNOFF_DIR/logic_tb.log"; exit 1; }
grep -E '^(checked|failures) = ' logic_tb.log
