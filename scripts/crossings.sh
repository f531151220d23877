#!/bin/bash
# Each block's shortest bench, and the tank and trim rows, at every crossing corner, outside CI.
set -u
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
corners=$(sed -n 's/^name = "\(.*\)"/\1/p' crossings/corners.toml | paste -sd,)

# BENCHES
# One bench at a time, its corners in parallel, each in its own run folder.
run() {
    local config=$1 bench=$2
    signoff sim "$config" "$bench" --corner "$corners" > "$out/$bench.log" 2>&1 || echo "FAILED: $bench"
}
run crossings/rocco.toml trim
run crossings/rocco.toml tank
run crossings/rocco.toml start
run crossings/rocco.toml bias
run crossings/rocco.toml outbuf
run crossings/rocco_core.toml core
run crossings/rocco_bank.toml bank

# RESULTS
grep -h "^row \|^FAILED\|rror" "$out"/*.log
