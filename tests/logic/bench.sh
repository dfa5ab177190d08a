#!/usr/bin/env bash
# Controller bench around the loop model

set -u
cd "$(dirname "$0")/../.."

build=build/logic_bench
mkdir -p "$build/obj"
CXX=${CXX:-g++}
CXXFLAGS="-O2 -std=c++17 -Wall -Wextra"

fail() { echo "logic: $1"; exit 1; }

# Reset test in Icarus
echo "logic: Icarus reset test"
iverilog -g2012 -s recoda_controller_tb -o "$build/reset_test.vvp" logic/*.sv tests/logic/recoda_controller_tb.sv \
    > "$build/reset_test_build.log" 2>&1 || { cat "$build/reset_test_build.log"; fail "the reset test does not build"; }
vvp -n "$build/reset_test.vvp" +reset_only > "$build/reset_test.log" 2>&1
unknown=$(sed -n 's/^unknown_outputs = //p' "$build/reset_test.log")
[ -n "$unknown" ] || { tail -20 "$build/reset_test.log"; fail "the reset test printed no unknown_outputs"; }
echo "logic: reset test done, $(grep -c '^    ok' "$build/reset_test.log") checks passed, $(grep -c '^    FAIL' "$build/reset_test.log") failed"

# Verilate the controller
echo "logic: verilating the controller into $build/controller"
verilator_root=$(verilator --getenv VERILATOR_ROOT) || fail "verilator not found"
verilator --cc --build --build-jobs 1 -O2 --top-module recoda_controller --Mdir "$build/controller" logic/*.sv \
    > "$build/verilator.log" 2>&1 || { tail -20 "$build/verilator.log"; fail "Verilator failed"; }

# Build the bench against the model's loop
echo "logic: building the bench with the model sources"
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

# Run the bench
echo "logic: running the bench"
"$build/recoda_logic_bench" | tee "$build/bench.log"
status=${PIPESTATUS[0]}
[ "$status" -eq 0 ] || fail "the bench stopped with status $status"
grep -q '^failures = ' "$build/bench.log" || fail "the bench printed no failures count"

# Print the listed misses and any that are not listed
# A listed miss is a case that fails and stays in the bench; it still counts in failures.
sed -n 's/^bench: //p' tests/logic/misses.txt | sort > "$build/listed.txt"
sed -n 's/^miss: //p' "$build/bench.log" | sort > "$build/misses.txt"
while IFS= read -r line; do [ -n "$line" ] && echo "logic: listed miss: $line"; done < "$build/listed.txt"
comm -23 "$build/misses.txt" "$build/listed.txt" | while IFS= read -r line; do echo "logic: miss not listed: $line"; done
comm -13 "$build/misses.txt" "$build/listed.txt" | while IFS= read -r line; do echo "logic: listed miss that passes now: $line"; done

echo "unknown_outputs = $unknown"
exit 0
