#!/usr/bin/env bash
# Logic bench under planted bugs

set -u
cd "$(dirname "$0")/../../.."

root=build/mutations
mkdir -p "$root"
patches=("$@")
[ ${#patches[@]} -gt 0 ] || patches=(tests/logic/mutations/*.patch)
status=0

printf '%-24s %-8s %9s %11s %10s %8s\n' mutation result failures violations checks cpu_s
for patch in "${patches[@]}"; do
    name=$(basename "$patch" .patch)
    copy="$root/$name"

    # Copy the sources and plant the bug
    rm -rf "$copy"
    mkdir -p "$copy/tests"
    cp -r logic model "$copy/"
    cp -r tests/logic "$copy/tests/"
    if ! patch -s -p1 -d "$copy" < "$patch"; then
        echo "$name: the patch does not apply"
        status=1
        continue
    fi

    # Run the logic bench on the copy
    start=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
    bash "$copy/tests/logic/bench.sh" > "$copy/bench.log" 2>&1
    bench_status=$?
    end=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
    cpu=$(awk -v ticks="$(getconf CLK_TCK)" -v start="$start" -v end="$end" 'BEGIN {printf "%.1f", (end - start) / ticks}')
    failures=$(sed -n 's/^failures = //p' "$copy/bench.log")
    violations=$(sed -n 's/^crossing_violations = //p' "$copy/bench.log")
    checks=$(sed -n 's/^checks = //p' "$copy/bench.log")

    # Caught when a figure that a locked row holds moves off zero
    if [ "$bench_status" -ne 0 ] || [ -z "$failures" ] || [ -z "$violations" ]; then
        result=broken
        status=1
    elif [ "$failures" -gt 0 ] || [ "$violations" -gt 0 ]; then
        result=caught
    else
        result=missed
    fi
    printf '%-24s %-8s %9s %11s %10s %8s\n' "$name" "$result" "${failures:-none}" "${violations:-none}" \
        "${checks:-none}" "$cpu"

    # Show the failed checks that are not listed misses, and the bench's own failures
    logs="$copy/build/logic_bench"
    sed -n 's/^    FAIL  //p' "$logs/testbench.log" "$logs/bench.log" 2>/dev/null | sed 's/ (.*$//' | sort -u \
        | grep -v -x -F -f "$logs/listed.txt" | head -8 | sed 's/^/    check: /'
    sed -n 's/^logic: FAIL /    bench: /p' "$copy/bench.log" | head -4
done
exit $status
