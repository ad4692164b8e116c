#!/usr/bin/env bash
# Long PRBS spectrum on the model at one corner; CPU times go to cpu_time.log
set -euo pipefail

root=$PWD
cd "$SIGNOFF_DIR"
source "$root/model/blocks.sh"
TIMEFORMAT='%U s user, %S s system, %R s wall'

{ time run_model_blocks "$root" >&3 2>&3; } 3>&1 2> cpu_time.log
sed -i '1s/^/block benches: /' cpu_time.log
{ time PYTHONPATH="$root/python" "$root/build/venv/bin/python" -m quoin_pulse.model psd \
    --dir . --root "$root" --vdd "$SIGNOFF_VDD" >&3 2>&3; } 3>&1 2> model_time.log
echo "model build, PRBS run and spectrum: $(cat model_time.log)" >> cpu_time.log
