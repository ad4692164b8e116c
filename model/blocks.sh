#!/usr/bin/env bash
# Block benches of the model at signoff's corner, sourced by the benches that build the model

model_blocks="pg lo switch da_dc da_ac"

# deck with the corner's header and netlist; the corner sets vdd
assemble_deck() {
    local root=$1 deck=$2
    head -n 1 "$root/model/blocks/$deck.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    tail -n +2 "$root/model/blocks/$deck.sp" | grep -v '^\.param vdd='
}

check_log() {
    local log=$1
    if grep -Eq "Timestep too small|simulation\(s\) aborted|^Error|no such vector" "$log"; then
        echo "Error: $log: $(grep -Em1 'Timestep too small|simulation\(s\) aborted|^Error|no such vector' "$log")"
        return 1
    fi
}

run_model_blocks() {
    local root=$1 deck pids=() failed=0
    for deck in $model_blocks; do
        assemble_deck "$root" "$deck" > "$deck.sp"
        ngspice -b "$deck.sp" > "$deck.log" 2>&1 &
        pids+=($!)
    done
    local index=0
    for deck in $model_blocks; do
        if ! wait "${pids[$index]}"; then
            echo "Error: ngspice failed in block bench $deck; see $SIGNOFF_DIR/$deck.log"
            failed=1
        elif ! check_log "$deck.log"; then
            failed=1
        fi
        index=$((index + 1))
    done
    return $failed
}
