#!/usr/bin/env bash
# Controller lint, synthesis check and testbench

set -u
cd "$(dirname "$0")/../.."

build=build/logic
mkdir -p "$build"
status=0

# Lint the RTL
echo "lint: verilator --lint-only -Wall"
if verilator --lint-only -Wall --top-module recoda_controller logic/*.sv > "$build/lint.log" 2>&1; then
    echo "lint: clean"
else
    cat "$build/lint.log"
    echo "lint: failed"
    status=1
fi

# Check that the RTL synthesises
echo "synthesis: yosys read_slang, synth -top recoda_controller"
if yosys -q -l "$build/yosys.log" \
        -p "read_slang logic/*.sv; synth -top recoda_controller; tee -q -o $build/stat.txt stat" > /dev/null 2>&1; then
    cells=$(grep -E '^ +[0-9]+ +cells$' "$build/stat.txt" | tail -1 | awk '{print $1}')
    flops=$(grep -E '^ +[0-9]+ +\$_DFF' "$build/stat.txt" | awk '{n += $1} END {print n + 0}')
    echo "synthesis: ${cells:-unknown} cells, $flops flip-flops"
    [ -n "${cells:-}" ] || status=1
else
    tail -20 "$build/yosys.log"
    echo "synthesis: failed"
    status=1
fi

# Build the controller alone, as the loop simulation loads it
echo "build: $build/recoda_controller.vvp"
iverilog -g2012 -s recoda_controller -o "$build/recoda_controller.vvp" logic/*.sv || status=1

# Run the testbench
echo "testbench: compiling"
if ! iverilog -g2012 -s recoda_controller_tb -o "$build/recoda_controller_tb.vvp" \
        logic/*.sv tests/logic/recoda_controller_tb.sv; then
    echo "testbench: failed to compile"
    echo "0 passed, 1 failed"
    exit 1
fi
echo "testbench: running"
vvp -n "$build/recoda_controller_tb.vvp" | tee "$build/testbench.log"
bench=${PIPESTATUS[0]}

if [ "$status" -ne 0 ]; then
    echo "lint, synthesis or the controller build failed"
    exit 1
fi

# Compare the misses with the listed ones
# A case that fails and is not mended yet stays in the bench and is listed in
# tests/logic/misses.txt under "testbench:", so it is printed but does not fail
# the run. Any other miss fails, and so does a listed miss that no longer fails,
# to keep the list exact.
grep -q '^[0-9]* passed, [0-9]* failed$' "$build/testbench.log" || { echo "testbench: no closing line"; exit 1; }
grep '^miss: ' "$build/testbench.log" | sed 's/^miss: //; s/ (.*$//' | sort -u > "$build/misses.txt"
sed -n 's/^testbench: //p' tests/logic/misses.txt | sort > "$build/listed.txt"
unlisted=$(comm -23 "$build/misses.txt" "$build/listed.txt")
fixed=$(comm -13 "$build/misses.txt" "$build/listed.txt")
while IFS= read -r line; do [ -n "$line" ] && echo "listed miss: $line"; done < "$build/listed.txt"
if [ -n "$unlisted" ]; then
    echo "testbench: misses not listed:"; echo "$unlisted"; exit 1
fi
if [ -n "$fixed" ]; then
    echo "testbench: listed misses that now pass (remove them from tests/logic/misses.txt):"; echo "$fixed"; exit 1
fi
if [ "$bench" -ne 0 ] && [ ! -s "$build/misses.txt" ]; then
    echo "testbench: failed without a miss"; exit 1
fi
unknown=$(sed -n 's/^unknown_outputs = //p' "$build/testbench.log")
[ "$unknown" = "0" ] || { echo "testbench: unknown outputs after reset: ${unknown:-not printed}"; exit 1; }
exit 0
