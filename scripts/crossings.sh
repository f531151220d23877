#!/bin/bash
# Short benches outside CI, at the five crossings of the ranges or at every vertex.
set -u
cd "$(dirname "$0")/.."
grid=${1:-crossings}
shift $(( $# > 0 ? 1 : 0 ))
case "$grid" in
    crossings)
        corner_file=crossings/corners.toml
        benches=${*:-trim tank start bias outbuf core bank}
        ;;
    vertices)
        corner_file=crossings/vertices.toml
        benches=${*:-start tank trim}
        ;;
    *)
        echo "unknown grid $grid: crossings or vertices" >&2
        exit 2
        ;;
esac
out=build/$grid
mkdir -p "$out"
# CORNERS (a comma list) narrows the grid, JOBS caps the cores
corners=${CORNERS:-$(sed -n 's/^name = "\(.*\)"/\1/p' "$corner_file" | paste -sd,)}
jobs=${JOBS:+-j $JOBS}

config() {
    case "$grid:$1" in
        crossings:core) echo crossings/rocco_core.toml ;;
        crossings:bank) echo crossings/rocco_bank.toml ;;
        crossings:*) echo crossings/rocco.toml ;;
        vertices:start | vertices:tank | vertices:trim) echo crossings/vertices_rocco.toml ;;
        *) echo "no configuration for $1 at the $grid grid" >&2; return 1 ;;
    esac
}

# BENCHES
# One bench at a time, its corners in parallel, each in its own run folder.
failed=0
for bench in $benches; do
    if ! configuration=$(config "$bench"); then
        failed=1
        continue
    fi
    if ! signoff sim "$configuration" "$bench" --corner "$corners" --out "$out/$bench" $jobs > "$out/$bench.log" 2>&1; then
        echo "FAILED: $bench, a row missed or a run failed ($out/$bench.log)"
        failed=1
    fi
done

# RESULTS
for bench in $benches; do
    [ -f "$out/$bench.log" ] && grep -h "^row \|rror" "$out/$bench.log"
done
exit $failed
