#!/usr/bin/env bash
# Two power-ups of the whole transmitter, each in its own ngspice run, since one
# ngspice process can hold only one Icarus simulation. Both run at once.
set -euo pipefail

root=$PWD
cd "$SIGNOFF_DIR"
ln -sfn "$root/build/rtl/qp_logic.vvp" qp_logic.vvp
ln -sfn "$root/benches/tx_common.spice" tx_common.spice
ln -sfn "$root/spice/qp_logic_delays.spice" qp_logic_delays.spice

nodes=$(grep -v '^#' "$root/benches/startup.nodes" | tr '\n' ' ')
columns="clk rst data mode out pulse out1 out2 lop lon vdd"
runs=(startup_lo startup_late)
pids=()

for run in "${runs[@]}"; do
    tlo=0
    [ "$run" = startup_late ] && tlo=150n
    {
        echo "quoin-pulse $run"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        sed 's#\$ROOT/build/rtl/qp_logic.vvp#./qp_logic.vvp#' "$root/spice/qp_tx.spice"
        echo ".param tlo=$tlo"
        cat "$root/benches/startup.sp"
        echo ".control"
        echo "set num_threads=1"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "option numdgt=7"
        echo "save clk rst_n data mode op on lop lon vdd xtx.pulse xtx.xcore.out1 xtx.xcore.out2 $nodes"
        echo "run"
        echo "let rst = v(rst_n)"
        echo "let out = v(op) - v(on)"
        echo "let pulse = v(xtx.pulse)"
        echo "let out1 = v(xtx.xcore.out1)"
        echo "let out2 = v(xtx.xcore.out2)"
        for node in $nodes; do echo "let ${node//./_} = v($node)"; done
        echo "wrdata $run.dat $columns ${nodes//./_}"
        echo ".endc"
        echo ".end"
    } > "$run.sp"
    ngspice -b "$run.sp" > "$run.log" 2>&1 &
    pids+=($!)
done

for index in 0 1; do
    run=${runs[$index]}
    if ! wait "${pids[$index]}"; then
        echo "Error: ngspice failed in $run; see $SIGNOFF_DIR/$run.log"
        exit 1
    fi
    if grep -Eq "Timestep too small|simulation\(s\) aborted|^Error" "$run.log"; then
        echo "Error: $(grep -Em1 'Timestep too small|simulation\(s\) aborted|^Error' "$run.log")"
        exit 1
    fi
done

PYTHONPATH="$root/python" "$root/build/venv/bin/python" -m quoin_pulse startup --dir . \
    --runs "${runs[@]}" --nodes ${nodes//./_}
