#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossed.sh   Short benches at the crossed corners
# ----------------------------------------------------------------------------
# Each bench runs once at each crossing of benches/crossed.toml, in its own
# folder under build/signoff/crossed. JOBS runs go at once (default 1).
set -uo pipefail

config=benches/crossed.toml
out=build/signoff/crossed
benches=(discharge centre skew speed testmode)
corners=(ss_cold_high ss_hot_low ff_cold_high ff_hot_low ss_bcs ff_wcs)
jobs=${JOBS:-1}

# a subset of the benches may be named on the command line
if [ "$#" -gt 0 ]; then
    benches=("$@")
fi

run() {
    local bench=$1 corner=$2
    local folder="$out/$bench.$corner"
    if ! signoff sim "$config" "$bench" --corner "$corner" --out "$folder" \
            > "$folder.log" 2>&1; then
        echo "FAILED $bench at $corner"
        return
    fi
    # the discharge deck reports its crossings by echo only
    if [ "$bench" = discharge ] \
            && ! grep -q "^pixel" "$folder/spec/$bench/$corner/run.log"; then
        echo "FAILED $bench at $corner: no crossing printed"
        return
    fi
    echo "passed $bench at $corner"
}

mkdir -p "$out"
results=$(mktemp)
trap 'rm -f "$results"' EXIT

# the longest benches are listed last and start first
for (( i = ${#benches[@]} - 1; i >= 0; i-- )); do
    for corner in "${corners[@]}"; do
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
            wait -n
        done
        run "${benches[$i]}" "$corner" >> "$results" &
    done
done
wait

sort "$results"
for bench in "${benches[@]}"; do
    for corner in "${corners[@]}"; do
        echo "---- $bench at $corner ----"
        log="$out/$bench.$corner/spec/$bench/$corner/run.log"
        if [ -f "$log" ]; then
            grep -h -i "^pixel\|=\|wrong\|valid\|margin\|steps\|pass" "$log" | tail -12
        else
            echo "no run log"
        fi
    done
done

failed=$(grep -c "^FAILED" "$results")
if [ "$failed" -gt 0 ]; then
    echo "crossed: $failed runs failed"
    exit 1
fi
echo "crossed: every run passed"
