#!/usr/bin/env bash
# da_tail with its device probes written from the netlist that this run simulates
set -euo pipefail

root=$PWD
cd "$SIGNOFF_DIR"
probe() {
    PYTHONPATH="$root/python" "$root/build/venv/bin/python" -m quoin_pulse.fingers \
        "$SIGNOFF_NETLIST" qp_da xdut "$root/benches/da_tail.roles" "$1"
}
for part in saves currents margins; do
    probe $part > "$part.lines"
done

# the corner's vdd comes from the header, so the deck's own is left out
{
    head -n 1 "$root/benches/da_tail.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    tail -n +2 "$root/benches/da_tail.sp" | while IFS= read -r line; do
        case $line in
            "* probes: "*) cat "${line#\* probes: }.lines" ;;
            ".param vdd="*) ;;
            *) printf '%s\n' "$line" ;;
        esac
    done
} > da_tail.sp

ngspice -b da_tail.sp > da_tail.log 2>&1 || { echo "Error: ngspice failed; see $SIGNOFF_DIR/da_tail.log"; exit 1; }
if grep -Eq "Timestep too small|simulation\(s\) aborted|^Error" da_tail.log; then
    echo "Error: $(grep -Em1 'Timestep too small|simulation\(s\) aborted|^Error' da_tail.log)"
    exit 1
fi
grep -E '^[a-z_]+ = ' da_tail.log
