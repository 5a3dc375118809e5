#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossed.sh   Short benches at the crossed corners
# ----------------------------------------------------------------------------
set -uo pipefail

config=benches/crossed.toml
out=build/signoff/crossed
benches=(discharge skew speed testmode)
corners=(ss_cold_high ss_hot_low ff_cold_high ff_hot_low ss_bcs ff_wcs)

# a subset of the benches may be named on the command line
if [ "$#" -gt 0 ]; then
    benches=("$@")
fi

failed=()
for bench in "${benches[@]}"; do
    for corner in "${corners[@]}"; do
        echo "---- $bench at $corner ----"
        folder="$out/$bench.$corner"
        if ! signoff sim "$config" "$bench" --corner "$corner" --out "$folder"; then
            failed+=("$bench at $corner")
            continue
        fi

        # the discharge deck reports its crossings by echo only
        if [ "$bench" = discharge ]; then
            if ! grep -h "^pixel" "$folder/spec/$bench/$corner/run.log"; then
                failed+=("$bench at $corner: no crossing printed")
            fi
        fi
    done
done

if [ "${#failed[@]}" -gt 0 ]; then
    echo "crossed: ${#failed[@]} runs failed"
    printf '  %s\n' "${failed[@]}"
    exit 1
fi
echo "crossed: every run passed"
