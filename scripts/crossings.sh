#!/bin/bash
# Each block's shortest bench at every crossing corner, outside CI.
set -u
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
corners=$(sed -n 's/^name = "\(.*\)"/\1/p' crossings/corners.toml)

run() {
    local config=$1 bench=$2
    for corner in $corners; do
        signoff sim "$config" "$bench" --corner "$corner" || echo "FAILED: $bench at $corner"
    done > "$out/$bench.log" 2>&1
}

# BENCHES
# Three at a time; each bench keeps its own run folder.
run crossings/rocco.toml trim &
run crossings/rocco.toml start &
{ run crossings/rocco.toml bias; run crossings/rocco.toml outbuf; } &
wait
run crossings/rocco_core.toml core &
run crossings/rocco_bank.toml bank &
wait

# RESULTS
grep -h "^row \|^FAILED\|rror" "$out"/*.log
