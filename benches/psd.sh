#!/usr/bin/env bash
# Long PRBS spectrum on the model at one corner: the block benches, the model
# built from them, 127 x 64 PRBS-7 pulses with the LO at 4 GHz, and a Welch spectrum.
set -euo pipefail

root=$PWD
cd "$SIGNOFF_DIR"
source "$root/model/blocks.sh"

run_model_blocks "$root"
PYTHONPATH="$root/python" "$root/build/venv/bin/python" -m quoin_pulse.model psd \
    --dir . --root "$root" --vdd "$SIGNOFF_VDD"
