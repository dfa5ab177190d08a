#!/usr/bin/env bash
# Block benches under planted design slips

set -u
cd "$(dirname "$0")/../../.."

root=build/bench_slips
mkdir -p "$root"
patches=("$@")
[ ${#patches[@]} -gt 0 ] || patches=(tests/cases/bench_slips/*.patch)
status=0

printf '%-22s %-8s %-8s %8s  %s\n' slip bench result cpu_s rows
for patch in "${patches[@]}"; do
    name=$(basename "$patch" .patch)
    bench=$(sed -n 's/^Bench: //p' "$patch")
    corner=$(sed -n 's/^Corner: //p' "$patch")
    corner=${corner:-tt}
    copy="$root/$name/tree"
    out="$PWD/$root/$name/run"
    echo "$name: planting the slip in a copy and running the $bench bench at $corner"

    # Copy the tree and plant the slip
    rm -rf "$root/$name"
    mkdir -p "$copy"
    cp -r benches circuits signoff "$copy/"
    if [ -z "$bench" ] || ! patch -s -p1 -d "$copy" < "$patch"; then
        echo "$name: the patch has no bench or does not apply"
        status=1
        continue
    fi

    # Run the bench on the copy, with the samples that the patch asks for, or two for the buffer bench
    samples=()
    [ "$bench" = buffer ] && samples=(--samples 2)
    count=$(sed -n 's/^Samples: //p' "$patch")
    [ -n "$count" ] && samples=(--samples "$count")
    start=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
    (cd "$copy" && signoff sim signoff/recoda.toml "$bench" --corner "$corner" --out "$out" -j 1 "${samples[@]}") \
        > "$root/$name/sim.log" 2>&1
    end=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
    cpu=$(awk -v ticks="$(getconf CLK_TCK)" -v start="$start" -v end="$end" 'BEGIN {printf "%.1f", (end - start) / ticks}')
    missed=$(grep -c '^row .*, missed' "$root/$name/sim.log")
    measured=$(grep -c '^row .*, \(met\|missed\)' "$root/$name/sim.log")
    unmeasured=$(grep -c '^row .*, not measured' "$root/$name/sim.log")

    # Caught when a row misses its limit, broken when a row gives no figure
    if [ "$unmeasured" -gt 0 ] || [ "$measured" -eq 0 ]; then
        result=broken
        status=1
    elif [ "$missed" -gt 0 ]; then
        result=caught
    else
        result=missed
        status=1
    fi
    rows=$(grep '^row .*, missed' "$root/$name/sim.log" | sed 's/^row \([^,]*\),.*/\1/' | paste -sd ' ' -)
    printf '%-22s %-8s %-8s %8s  %s\n' "$name" "$bench" "$result" "$cpu" "${rows:-none}"
done
exit $status
