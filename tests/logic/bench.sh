#!/usr/bin/env bash
# Controller logic bench

set -u
cd "$(dirname "$0")/../.."

build=build/logic_bench
mkdir -p "$build/obj"
CXX=${CXX:-g++}
CXXFLAGS="-O2 -std=c++17 -Wall -Wextra"

checks=0
failures=0

fail() { echo "logic: $1"; exit 1; }

failure() {
    echo "logic: FAIL $1"
    failures=$((failures + 1))
}

# Count the checks of a log and every line that no pattern accounts for
# A line that none of the patterns matches is a failure, and so is a non-zero
# exit without a failed check, because either can hide a check that never ran.
tally() {
    local name=$1 log=$2 status=$3 patterns=$4
    local passed failed line
    passed=$(grep -c '^    ok  ' "$log")
    failed=$(grep -c '^    FAIL' "$log")
    checks=$((checks + passed + failed))
    failures=$((failures + failed))
    grep '^    FAIL' "$log" | sed "s/^ */logic: $name: /"
    echo "logic: $name: $passed checks passed, $failed failed, exit status $status"
    [ "$status" -eq 0 ] || [ "$failed" -gt 0 ] || failure "$name exited with status $status and no failed check"
    while IFS= read -r line; do
        failure "$name printed an unparsed line: $line"
    done < <(grep -v -E "$patterns" "$log")
}

# Compare a log's own totals with its check lines
totals() {
    local name=$1 log=$2 printed_checks=$3 printed_failures=$4
    local passed failed
    passed=$(grep -c '^    ok  ' "$log")
    failed=$(grep -c '^    FAIL' "$log")
    [ "$printed_checks" = "$((passed + failed))" ] \
        || failure "$name printed ${printed_checks:-no} checks against $((passed + failed)) check lines"
    [ "$printed_failures" = "$failed" ] \
        || failure "$name printed ${printed_failures:-no} failures against $failed failed check lines"
}

# Run the Icarus testbench, whose first case is the reset test
echo "logic: building the Icarus testbench"
iverilog -g2012 -s recoda_controller_tb -o "$build/testbench.vvp" logic/*.sv tests/logic/recoda_controller_tb.sv \
    > "$build/testbench_build.log" 2>&1 || { cat "$build/testbench_build.log"; fail "the testbench does not build"; }
echo "logic: running the Icarus testbench"
vvp -n "$build/testbench.vvp" > "$build/testbench.log" 2>&1
status=$?
grep '^case ' "$build/testbench.log" | sed 's/^/logic: testbench: /'
tally testbench "$build/testbench.log" "$status" \
    '^recoda_controller testbench$|^case |^    |^unknown_outputs = [0-9]+$|^checks = [0-9]+$|^failures = [0-9]+$|^miss: |^[0-9]+ passed, [0-9]+ failed$'
totals testbench "$build/testbench.log" "$(sed -n 's/^checks = //p' "$build/testbench.log")" \
    "$(sed -n 's/^failures = //p' "$build/testbench.log")"
grep -q '^[0-9]* passed, [0-9]* failed$' "$build/testbench.log" || failure "testbench printed no closing line"
unknown=$(sed -n 's/^unknown_outputs = //p' "$build/testbench.log")
[ -n "$unknown" ] || { failure "testbench printed no unknown_outputs"; unknown=1; }

# Check the clock-domain crossings of the flattened controller
# Each list must exist, and the check counts as not run unless it found flops
# in both domains and at least one synchroniser on the way between them.
echo "logic: checking the fb-domain crossings with yosys"
rm -f "$build"/crossing_*.txt
violations=""
if yosys -q -l "$build/crossing.log" -s tests/logic/crossing.ys > /dev/null 2>&1; then
    lists_present=1
    for list in fb_flops ref_flops synchronised violations asynchronous; do
        [ -f "$build/crossing_$list.txt" ] || lists_present=0
    done
    if [ "$lists_present" -eq 1 ] && [ -s "$build/crossing_fb_flops.txt" ] && [ -s "$build/crossing_ref_flops.txt" ] \
            && [ -s "$build/crossing_synchronised.txt" ]; then
        echo "logic: $(wc -l < "$build/crossing_fb_flops.txt") fb-domain flops, $(wc -l < "$build/crossing_ref_flops.txt") reference-domain flops"
        sed 's|^[^/]*/||; s|^\$driver\$||; s|^|logic: crossing through the synchroniser: |' "$build/crossing_synchronised.txt"
        sed 's|^[^/]*/||; s|^\$driver\$||; s|^|logic: set asynchronously from the fb domain: |' "$build/crossing_asynchronous.txt"
        sed 's|^[^/]*/||; s|^\$driver\$||; s|^|logic: crossing violation: |' "$build/crossing_violations.txt"
        violations=$(grep -c . "$build/crossing_violations.txt")
    fi
else
    tail -20 "$build/crossing.log"
fi
checks=$((checks + 1))
if [ -z "$violations" ]; then
    failure "the crossing check did not run"
    violations=1
elif [ "$violations" -ne 0 ]; then
    failure "$violations reference-domain flops take fb-domain data past the synchroniser"
fi

# Verilate the controller
echo "logic: verilating the controller into $build/controller"
verilator_root=$(verilator --getenv VERILATOR_ROOT) || fail "verilator not found"
verilator --cc --build --build-jobs 1 -O2 --top-module recoda_controller --Mdir "$build/controller" logic/*.sv \
    > "$build/verilator.log" 2>&1 || { tail -20 "$build/verilator.log"; fail "Verilator failed"; }

# Build the bench against the model's loop
echo "logic: building the loop bench with the model sources"
includes="-Imodel -isystem $build/controller -isystem $verilator_root/include -isystem $verilator_root/include/vltstd"
objects=()
for source in model/tables.cpp model/plant.cpp model/loop.cpp model/nominal_tables.cpp tests/logic/bench.cpp; do
    [ -f "$source" ] || fail "$source is missing"
    object="$build/obj/$(basename "${source%.cpp}").o"
    $CXX $CXXFLAGS $includes -c "$source" -o "$object" || fail "$source does not compile"
    objects+=("$object")
done
$CXX $CXXFLAGS -o "$build/recoda_logic_bench" "${objects[@]}" \
    "$build/controller/libVrecoda_controller.a" "$build/controller/libverilated.a" -pthread || fail "the bench does not link"

# Run the loop bench
echo "logic: running the loop bench"
"$build/recoda_logic_bench" 2>&1 | tee "$build/bench.log"
status=${PIPESTATUS[0]}
tally "loop bench" "$build/bench.log" "$status" '^logic: |^    |^miss: |^loop bench checks = [0-9]+, failures = [0-9]+$'
closing=$(sed -n 's/^loop bench checks = \([0-9]*\), failures = \([0-9]*\)$/\1 \2/p' "$build/bench.log")
totals "loop bench" "$build/bench.log" "${closing% *}" "${closing#* }"

# Take the listed misses out of the failures
# A listed miss is a failing case that stays in the bench and is printed
# apart. A miss that is not listed fails, and so does a listed one that
# passes now, to keep the list exact.
sed -n 's/^testbench: //p; s/^bench: //p' tests/logic/misses.txt | sort -u > "$build/listed.txt"
sed -n 's/^    FAIL  //p' "$build/testbench.log" "$build/bench.log" | sed 's/ (.*$//' | sort > "$build/failed.txt"
listed_failed=$(grep -c -x -F -f "$build/listed.txt" "$build/failed.txt")
failures=$((failures - listed_failed))
sort -u "$build/failed.txt" > "$build/misses.txt"
while IFS= read -r line; do [ -n "$line" ] && echo "logic: listed miss: $line"; done < "$build/listed.txt"
while IFS= read -r line; do
    failure "listed miss that passes now: $line"
done < <(comm -13 "$build/misses.txt" "$build/listed.txt")

# Report the CPU time of the builds and simulations, user and system
times > "$build/times.txt"
echo "logic: $(tail -1 "$build/times.txt" | awk '{for (i = 1; i <= 2; i++) {split($i, part, "m"); total += part[1] * 60 + part[2]}
    printf "%.1f", total}') CPU seconds"

echo "crossing_violations = $violations"
echo "checks = $checks"
echo "failures = $failures"
echo "listed_misses = $listed_failed"
echo "unknown_outputs = $unknown"
exit 0
