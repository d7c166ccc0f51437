#!/usr/bin/env bash
# Self-test counter bench in Icarus
set -uo pipefail
cd "$(dirname "$0")/.."
[ $# -eq 3 ] || { echo "usage: tb/icarus.sh NAME BENCH.sv FIGURE" >&2; exit 2; }
name=$1
bench=$2
figure=$3
out=${SIGNOFF_DIR:-build/$name}
mkdir -p "$out"

fail() { echo "$name: $*" >&2; exit 1; }

# check the tools
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# compile the bench
echo "== $name: compile into $out"
iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" \
  rtl/vt_selftest.sv "$bench" > "$out/compile.log" 2>&1
status=$?
cat "$out/compile.log"
[ "$status" -eq 0 ] || fail "compilation failed (exit $status)"

# run it, streaming its progress
echo "== $name: simulate"
vvp -n "$out/$name.vvp" 2>&1 | tee "$out/sim.log"
status=${PIPESTATUS[0]}
[ "$status" -eq 0 ] || fail "simulation failed (exit $status)"

# require the figure as the last line of the bench
last=$(grep -v '\$finish called' "$out/sim.log" | tail -n 1)
[[ "$last" =~ ^$figure\ =\ [0-9]+$ ]] || fail "figure line missing or unreadable: '$last'"
