#!/usr/bin/env bash
# Wall time of acleak against one `ngspice -b` deck per cell (the states bench with the kit's .lib section) on ten sky130 cells
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
jobs=${1:-8}
corner=tt_025C_1v80
cells=(nand3_1 a221oi_1 mux2i_1 inv_1 nand2_1 nor2_1 a2111o_1 o21ai_1 xor2_1 and4_1)
args=()
for cell in "${cells[@]}"; do
    args+=(--cell "$cell")
done

# acleak starts from an empty build folder, as a first run does, so its audit sees no other
# corner; a non-zero exit (a failed cell or audit) is printed, and the time still stands
root=$(mktemp -d)
trap 'rm -rf "$root"' EXIT
cp -r kits decks "$root"
ACLEAK_ROOT=$root /usr/bin/time -f "acleak characterise: %e s wall" \
    ./target/release/acleak characterise --kit sky130hd --corner "$corner" -j "$jobs" "${args[@]}" >/dev/null ||
    echo "acleak characterise exited with $?"

# the plain .lib section, so that every deck reads the models as a user's deck would
folder=$root/build/verify/batch
mkdir -p "$folder"
printf '.lib "%s" tt\n.temp 25\n.param vdd=1.8\n' "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" >"$folder/header.sp"
ACLEAK_ROOT=$root /usr/bin/time -f "ngspice -b per cell: %e s wall" \
    ./target/release/acleak verify states --kit sky130hd --corner "$corner" --header "$folder/header.sp" --dir "$folder" -j "$jobs" "${args[@]}" >/dev/null ||
    echo "acleak verify states exited with $?"
