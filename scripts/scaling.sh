#!/usr/bin/env bash
# Time of acleak on 10, 100 and every combinational sky130_fd_sc_hd cell, and on every combinational sg13g2 cell
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-8}
corner=tt_025C_1v80

# Each run starts from an empty build folder of its own, as a first run does, so the audit at
# its end sees no other corner
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# the summary lines of one run, after its label and GNU time's figures
run() {
    local label=$1
    shift
    echo "== $label"
    root=$scratch/$RANDOM
    mkdir -p "$root"
    cp -r kits decks "$root"
    ACLEAK_ROOT=$root /usr/bin/time -f "%e s wall, %M KB largest process" ./target/release/acleak characterise "$@" -j "$jobs" \
        2>"$scratch/stderr" | grep -E "cells written|cells failed|worker processes|model loads|wall time|largest worker|worker time" || true
    tail -n 1 "$scratch/stderr"
}

run "sky130hd, every combinational cell" --kit sky130hd --corner "$corner" --all --combinational

# the first 100 of those cells in library order
library=$root/build/all/lib/sky130hd/$corner/acleak_sky130hd_$corner.lib
mapfile -t first < <(grep -o 'cell (sky130_fd_sc_hd__[^)]*)' "$library" | sed 's/cell (sky130_fd_sc_hd__\(.*\))/\1/' | head -n 100)
[ "${#first[@]}" -eq 100 ] || { echo "scaling: $library gave ${#first[@]} cells, not 100" >&2; exit 1; }
args=()
for cell in "${first[@]}"; do
    args+=(--cell "$cell")
done
run "sky130hd, first 100 combinational cells" --kit sky130hd --corner "$corner" "${args[@]}"

ten=(nand3_1 a221oi_1 mux2i_1 inv_1 nand2_1 nor2_1 a2111o_1 o21ai_1 xor2_1 and4_1)
args=()
for cell in "${ten[@]}"; do
    args+=(--cell "$cell")
done
run "sky130hd, the ten cells of scripts/batch_ratio.sh" --kit sky130hd --corner "$corner" "${args[@]}"

run "sg13g2, every combinational cell" --kit sg13g2 --corner typ_1p20V_25C --all --combinational
