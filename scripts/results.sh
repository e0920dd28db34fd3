#!/usr/bin/env bash
# Every figure of Results run again on the current commit, into a scratch tree, with a plain-text report
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ $# -ge 1 ] || { echo "usage: scripts/results.sh REPORT [JOBS]" >&2; exit 2; }
report=$(realpath -m "$1")
jobs=${2:-4}
# acleak takes the working folder as the project when it holds kits/
source scripts/scratch.sh results
: >"$report"

# report helpers
section() {
    printf '\n== %s\ncommit %s, %s cores, load average %s\n' "$1" "$commit" "$(nproc)" "$(cut -d' ' -f1-3 /proc/loadavg)" >>"$report"
}

note() {
    printf '%s\n' "$@" >>"$report"
}

# Runs a command, writes it and the lines of its output that match PATTERN, and notes a
# non-zero exit; a run that fails stays in the report and the script goes on.
run() {
    local pattern=$1
    shift
    local shown="$*"
    shown=${shown#in_project }
    printf '$ %s\n' "${shown/#timed /\/usr\/bin\/time -f \"$format\" }" >>"$report"
    local status=0
    "$@" >"$scratch/output" 2>&1 || status=$?
    grep -E -- "$pattern" "$scratch/output" >>"$report" || true
    [ "$status" -eq 0 ] || printf 'exit status %s\n' "$status" >>"$report"
}

in_project() {
    (cd "$project" && "$@")
}

format="%e s wall, %M KB largest process"
timed() {
    /usr/bin/time -f "$format" "$@"
}

summary='summary|cells written|cells failed|    [^ ]+: |left out|worker processes|model loads|wall time|largest worker|worker time|not characterised yet|s wall'
bench='^== |states under|worst state|states of .* cells in|shipped group|exactly zero|kit median over|worst_ratio|kit_median_pct|past bound|rejected|acleak verify states'
test_result='^test result|panicked|FAILED'
results=build/results

# Characterisation of the sample

section "Characterisation of the sample"
for kit in sky130hd sg13g2; do
    run "$summary" taskset -c 0,1 /usr/bin/time -f "$format" acleak characterise --kit "$kit" -j 2 --out "$scratch/two/$kit"
done
run "$summary|: [0-9]+ cells (written|in)" timed acleak characterise -j "$jobs"
run "$summary" timed acleak characterise -j 1 --out "$scratch/one"

note "-- split residual, largest over the sample"
jq -r -s '[.[] | .kit as $kit | .corner.name as $corner | .cells[] | .cell as $cell | .states[]
        | select(.split != null and .power != 0)
        | {share: ((.split.residual / .power) | if . < 0 then -. else . end), at: "\($kit) \($corner) \($cell) \(.when)"}]
    | (max_by(.share) | "all states: \(.share) of P at \(.at)"),
      (map(select(.at | startswith("sky130hd"))) | max_by(.share) | "sky130hd: \(.share) of P at \(.at)")' \
    "$results"/*/*.json >>"$report"

# -j 1 against -j JOBS, through the sample comparison with the -j JOBS libraries in place of the samples
mkdir -p "$scratch/grouping/liberty" "$scratch/grouping/build"
cp build/lib/*/*/*.lib "$scratch/grouping/liberty"
ln -s "$scratch/one/lib" "$scratch/grouping/build/lib"
note "-- -j 1 against -j $jobs"
run . python3 scripts/compare_sample.py "$scratch/grouping"
note "-- against the committed samples under liberty/"
run . python3 scripts/compare_sample.py .

# Written states against batch ngspice

section "Written states against batch ngspice"
for kit in sky130hd sg13g2; do
    run "$bench" timed acleak verify states --kit "$kit" -j "$jobs"
done

# Audit of the shipped tables

section "Audit of the shipped tables"
mkdir -p "$scratch/audit"
cp -r build/report "$scratch/audit/before"
run "rror|arning|ail" acleak audit
if diff -r -q "$scratch/audit/before" build/report >"$scratch/audit/diff"; then
    note "acleak audit wrote the same reports as the audit at the end of characterise"
else
    note "acleak audit wrote other reports than the audit at the end of characterise:"
    cat "$scratch/audit/diff" >>"$report"
fi
for file in build/report/*/*/audit.json; do
    jq -r '"\(.kit) \(.corner): \(.histogram.states) states, median \(.histogram.median_pct) %, under the floor \(.histogram.zero_states | length)",
        "  counts \(.counts | to_entries | map("\(.key) \(.value)") | join(", "))",
        "  least below all-zero: \([.minimum_vectors[] | select(.lower_than_all_zero) | "\(.short) \(.least)" + (if (.tied | length) > 0 then " (tied \(.tied | map(.[0]) | join(", ")))" else "" end)] | join("; "))",
        (.findings[] | select(.kind == "cell_leakage_power") | "  \(.cell): \(.detail)")' "$file" >>"$report"
done
note "-- median error, build/report/audit.md"
sed -n '/^## Median error/,/^## Kits/p' build/report/audit.md | grep '^|' >>"$report"
note "-- growth from tt_025C_1v80 to tt_100C_1v80"
jq -r '.temperature[] | "all \(.all | tostring)", "n-well led \(.nwell_led | tostring)", "others \(.others | tostring)",
    (.rows[] | select(.cell | endswith("nand3_1")) | select(.state == "A&B&C") | "nand3_1 A&B&C \(tostring)")' \
    build/report/sky130hd/tt_100C_1v80/audit.json >>"$report"

# Decoder study

section "Decoder study"
run "mapped onto|least of|flat ngspice|table sum|worst_error_pct|s wall|rror" taskset -c 0,1 /usr/bin/time -f "$format" acleak decoder
for file in build/report/*/*/decoder.md; do
    note "-- $file"
    grep -E '^\| 1 \||all-zero|all-one|^\| EN=0 A=0000 \|' "$file" | grep -v 'below the mean' >>"$report" || true
done

# Parts of the nand3_1 leakage, the split against a second method

section "Parts of the nand3_1 leakage"
for pair in sg13g2/typ_1p20V_25C sky130hd/tt_025C_1v80; do
    note "-- $pair, in pW: P, subthreshold, gate, junction, residual"
    jq -r '.cells[] | select(.cell | test("nand3_1$")) | .states[]
        | "\(.when) \(.power * 1e12) \(.split.power.subthreshold * 1e12) \(.split.power.gate * 1e12) \(.split.power.junction * 1e12) \(.split.residual * 1e12)"' \
        "$results/$pair.json" >>"$report"
done
run "P |split|test result|panicked" in_project cargo test --release --test split second_method_nand3 -- --nocapture

# Pin capacitance by a second method

section "Pin capacitance by a second method"
run "pin A|$test_result" in_project cargo test --release --test capacitance_method -- --nocapture

# Three-state buffers

section "Three-state buffers"
for file in "$results"/*/*.json; do
    jq -r '.corner.name as $corner | .cells[] | select(.three_state | length > 0) | .vdd as $vdd
        | def magnitude: if . < 0 then -. else . end;
        "\(.cell) \($corner)",
        "  floating \([.states[] | select(.floating != null) | "\(.when) \(.floating | to_entries | map("\(.key) \(.value) V") | join(" "))"] | join(", "))",
        "  largest into Z, disabled \([.states[] | select(.floating != null) | .held[].currents.Z | magnitude] | max) A",
        "  smallest against the rail, enabled \([.states[] | select(.floating == null) | [.held[].currents.Z | magnitude] | max] | min) A",
        "  float limit \($vdd / 1e7) A",
        (.three_state[] | "  \(.output): three_state \(.measured) (shipped \(.shipped)), capacitance \(.capacitance.capacitance) F"),
        (.functions[] | "  \(.output): function \(.measured) (shipped \(.shipped))")' "$file" >>"$report"
done
run "Z, side|$test_result" in_project cargo test --release --test three_state output_capacitance -- --nocapture

# Stored states

section "Stored states"
for pair in sky130hd/tt_025C_1v80/dfrtp_1 sg13g2/typ_1p20V_25C/dfrbpq_1; do
    IFS=/ read -r kit corner cell <<<"$pair"
    run "$summary" acleak characterise --kit "$kit" --corner "$corner" --cell "$cell" -j 1 --out "$scratch/stored/$kit"
    run "$bench" acleak verify states --kit "$kit" --corner "$corner" --cell "$cell" -j 1
done

# Bus holder

section "Bus holder"
for corner in typ_1p20V_25C slow_1p08V_125C fast_1p65V_m40C; do
    run "$summary" acleak characterise --kit sg13g2 --corner "$corner" --cell sighold -j 1 --out "$scratch/sighold"
    run "acleak_W|sighold|$bench" acleak verify states --kit sg13g2 --corner "$corner" --cell sighold -j 1 \
        --liberty "$scratch/sighold/lib/sg13g2/$corner/acleak_sg13g2_$corner.lib"
    jq -r '.corner.name as $corner | .cells[] | select(.bus_hold != null) | . as $cell
        | (.states[] | .when as $when | (if .inputs[$cell.bus_hold] then $cell.vdd else 0 end) as $rail
            | "\($corner) \($when): SH at \(.outputs[$cell.bus_hold]) V, left to the keeper \(.power) W, held \(.held[] | select(.rail == $rail) | .power) W, gmin \(.gmin)"),
          (.capacitance[] | "\($corner) \(.pin): rise \(.rise_mean) F, fall \(.fall_mean) F, written \(.capacitance) F")' \
        "$scratch/sighold/results/sg13g2/$corner.json" >>"$report"
done

# Length fault of the nand3_1 bottom device, in a copy of HEAD with the fault's patch

section "Length fault of the nand3_1 bottom device"
fault=$scratch/fault
mkdir -p "$fault"
git -C "$project" archive HEAD | tar -x -C "$fault"
(cd "$fault" && git apply "$project/tests/faults/nand3_bottom_length.patch")
(cd "$fault" && cargo build --release --locked -q -j "$jobs")
note "-- without the fault"
run "acleak_W|nand3_1|$bench" acleak verify states --kit sg13g2 --corner typ_1p20V_25C --cell sg13g2_nand3_1 -j 1
note "-- with tests/faults/nand3_bottom_length.patch, characterised and checked in the copy"
(
    cd "$fault"
    run "$summary" ./target/release/acleak characterise --kit sg13g2 --corner typ_1p20V_25C --cell sg13g2_nand3_1 -j 1
    run "acleak_W|nand3_1|$bench" acleak verify states --kit sg13g2 --corner typ_1p20V_25C --cell sg13g2_nand3_1 --max-ratio 1 -j 1
)

# Every cell of both kits at the typical corners

section "Every cell of both kits"
for pair in sky130hd/tt_025C_1v80 sg13g2/typ_1p20V_25C; do
    IFS=/ read -r kit corner <<<"$pair"
    run "$summary" timed acleak characterise --kit "$kit" --corner "$corner" --all -j "$jobs"
    note "cells in the shipped library: $(grep -c -E '^\s*cell\s*\(' "$(jq -r .corner.liberty "build/all/results/$pair.json")")"
    jq -r '"states written: \([.cells[].states | length] | add)",
        "cells that draw exactly 0 W: \([.cells[] | select(all(.states[]; .power == 0)) | .cell] | join(" "))",
        (.cells[] | select(.cell | test("decap")) | "\(.cell): \([.states[].power] | min) to \([.states[].power] | max) W")' \
        "build/all/results/$pair.json" >>"$report"
    jq -r '"audit: \(.histogram.states) states, median \(.histogram.median_pct) %, under the floor \(.histogram.zero_states | join(" "))",
        "  counts \(.counts | to_entries | map("\(.key) \(.value)") | join(", "))"' "build/all/report/$pair/audit.json" >>"$report"
    run "$bench" timed acleak verify states --kit "$kit" --corner "$corner" -j "$jobs" \
        --liberty "build/all/lib/$pair/acleak_${kit}_$corner.lib"
done

# Cost of a whole kit; each script starts from empty build folders of its own

section "Cost of a whole kit"
for round in 1 2; do
    note "-- round $round, load average $(cut -d' ' -f1-3 /proc/loadavg)"
    run . in_project scripts/scaling.sh "$jobs"
    run . in_project scripts/batch_ratio.sh "$jobs"
done

section "end"
