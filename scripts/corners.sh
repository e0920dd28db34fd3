#!/usr/bin/env bash
# The sample (or with --all every cell) of each kit at every shipped corner, into a scratch tree,
# with a plain-text report
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
usage="usage: scripts/corners.sh REPORT [JOBS [--all [KIT...]]]"
[ $# -ge 1 ] || { echo "$usage" >&2; exit 2; }
report=$(realpath -m "$1")
jobs=${2:-4}
selection=()
kits=(sky130hd sg13g2)
if [ $# -ge 3 ]; then
    [ "$3" = --all ] || { echo "$usage" >&2; exit 2; }
    selection=(--all)
    [ $# -lt 4 ] || kits=("${@:4}")
fi
what=${selection[0]:-the sample}
what=${what/--all/every cell}
# the libraries go to a tree of their own through --out
source scripts/scratch.sh corners
tree=$scratch/tree
: >"$report"
rows=$scratch/rows
: >"$rows"

note() {
    printf '%s\n' "$@" >>"$report"
}

shipped() {
    python3 -c 'import sys, tomllib; print("\n".join(tomllib.load(open(sys.argv[1], "rb"))["corners"]["shipped"]))' "kits/$1.toml"
}

now() {
    date +%s.%N
}

seconds() {
    awk -v from="$1" -v to="$2" 'BEGIN { printf "%.1f", to - from }'
}

summary='summary|cells written|cells failed|    [^ ]+: |refused|wall time|rror'
bench='states of .* cells in|worst state|kit median over|worst_ratio|kit_median_pct|past bound|rejected|exceeds|rror'

note "== ${what^} at every shipped corner"
note "commit $commit, $(nproc) cores, load average $(cut -d' ' -f1-3 /proc/loadavg), -j $jobs"

for kit in "${kits[@]}"; do
    for corner in $(shipped "$kit"); do
        note "" "-- $kit $corner"

        # characterise
        printf '$ acleak characterise --kit %s --corner %s %s-j %s --out TREE\n' "$kit" "$corner" "${selection[*]:+${selection[*]} }" "$jobs" >>"$report"
        start=$(now)
        status=0
        acleak characterise --kit "$kit" --corner "$corner" "${selection[@]}" -j "$jobs" --out "$tree" >"$scratch/characterise" 2>&1 || status=$?
        characterise_wall=$(seconds "$start" "$(now)")
        grep -E -- "$summary" "$scratch/characterise" >>"$report" || true
        [ "$status" -eq 0 ] || note "exit status $status"
        written=$(sed -n 's/^  cells written *\([0-9]*\).*/\1/p' "$scratch/characterise")
        failed=$(sed -n 's/^  cells failed *\([0-9]*\).*/\1/p' "$scratch/characterise")
        first=$(awk '/^  cells failed/ { on = 1; next } on && /^    [^ ]+: / { sub(/^    /, ""); print; exit } on && /^  [a-z]/ { exit }' "$scratch/characterise")
        if [ -z "$written" ]; then
            first=$(grep -m1 -E '^acleak: ' "$scratch/characterise" || echo "exit status $status, no summary")
        fi

        # states bench on the library of the corner, or the unpublished one beside its report
        library=$tree/lib/$kit/$corner/acleak_${kit}_$corner.lib
        [ -f "$library" ] || library=$tree/report/$kit/$corner/acleak_${kit}_$corner.lib
        printf '$ acleak verify states --kit %s --corner %s -j %s --liberty LIBRARY\n' "$kit" "$corner" "$jobs" >>"$report"
        start=$(now)
        status=0
        acleak verify states --kit "$kit" --corner "$corner" -j "$jobs" --liberty "$library" \
            --dir "$scratch/verify/$kit/$corner" >"$scratch/bench" 2>&1 || status=$?
        bench_wall=$(seconds "$start" "$(now)")
        grep -E -- "$bench" "$scratch/bench" | grep -v '^  ' >>"$report" || true
        [ "$status" -eq 0 ] || note "exit status $status"
        states=$(sed -n 's/^\([0-9]*\) states of .* cells in.*/\1/p' "$scratch/bench")
        ratio=$(sed -n 's/^\(left_out_\)\{0,1\}worst_ratio = //p' "$scratch/bench")
        median=$(sed -n 's/^\(left_out_\)\{0,1\}kit_median_pct = //p' "$scratch/bench")
        past=$(sed -n 's/^past bound: \([0-9]*\) of.*/\1/p' "$scratch/bench")
        [ "$status" -eq 0 ] || bench_error=$(grep -m1 -E '^acleak verify states: ' "$scratch/bench" || echo "exit status $status")

        note "characterise $characterise_wall s, bench $bench_wall s"
        printf '%s\037%s\037%s\037%s\037%s\037%s\037%s\037%s\037%s\037%s\037%s\037%s\n' "$kit" "$corner" "${written:--}" "${failed:--}" "${first:-}" \
            "${states:--}" "${ratio:--}" "${median:--}" "${past:--}" "$characterise_wall" "$bench_wall" \
            "$([ "$status" -eq 0 ] || echo "${bench_error:-}")" >>"$rows"
        unset bench_error
    done
done

# One row a corner. The fields are split on the unit separator, because a tab in IFS would
# merge an empty reason with its neighbour.
note "" "== Table" "commit $commit, $(nproc) cores, load average $(cut -d' ' -f1-3 /proc/loadavg), -j $jobs"
note "kit | corner | written | failed | states | worst ratio | kit median % | past bound | characterise s | bench s | first failure"
while IFS=$'\037' read -r kit corner written failed first states ratio median past characterise_wall bench_wall bench_error; do
    reason=$first
    [ -z "$bench_error" ] || reason="${reason:+$reason; }$bench_error"
    note "$kit | $corner | $written | $failed | $states | $ratio | $median | $past | $characterise_wall | $bench_wall | ${reason:-none}"
done <"$rows"
