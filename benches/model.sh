#!/usr/bin/env bash
# The model against the extracted core on the tx_sym pattern, at one corner
set -euo pipefail

root=$PWD
cd "$SIGNOFF_DIR"
source "$root/model/blocks.sh"
ln -sfn "$root/build/rtl/qp_logic.vvp" qp_logic.vvp
ln -sfn "$root/benches/tx_common.spice" tx_common.spice
ln -sfn "$root/spice/qp_logic_delays.spice" qp_logic_delays.spice

# tx_sym on the transistors, without mismatch, beside the block benches
{
    head -n 1 "$root/benches/tx_sym.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed 's#\$ROOT/build/rtl/qp_logic.vvp#./qp_logic.vvp#' "$root/spice/qp_tx.spice"
    tail -n +2 "$root/benches/tx_sym.sp" | grep -v -e '^\.include \.\./spice/qp_tx\.spice' -e '^\.lib ' -e '^\.param vdd='
} > tx_sym.sp
ngspice -b tx_sym.sp > tx_sym.log 2>&1 &
transistors=$!

run_model_blocks "$root" || { kill $transistors 2>/dev/null; exit 1; }
if ! wait $transistors; then
    echo "Error: ngspice failed in tx_sym; see $SIGNOFF_DIR/tx_sym.log"
    exit 1
fi
check_log tx_sym.log

PYTHONPATH="$root/python" "$root/build/venv/bin/python" -m quoin_pulse.model agreement \
    --dir . --root "$root" --vdd "$SIGNOFF_VDD"
