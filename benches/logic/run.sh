#!/bin/sh
# The phase detector's benches: the self-checking bench in Verilator and the reset test in Icarus, built from
# source into $SIGNOFF_DIR (build/logic outside signoff). Prints failures = N, the sum of both; any build
# error, stop or unread count exits non-zero instead.
set -eu

fail() {
  echo "logic: $*" >&2
  exit 1
}

rtl="rtl/gleq_pd_pair.sv rtl/gleq_pd.sv"
for file in $rtl benches/logic/pd_bench.cpp benches/logic/pd_reset.sv tests/cases/pd_directed.txt; do
  [ -f "$file" ] || fail "$file is missing (run from the project's root)"
done
for tool in verilator iverilog vvp make g++; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not installed"
done

dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

count() {
  value=$(sed -n "s/^$1: \([0-9][0-9]*\)\$/\1/p" "$2")
  case "$value" in
    '' | *[!0-9]*) fail "no single count '$1' in $2" ;;
  esac
  echo "$value"
}

# self-checking bench
rm -rf "$dir/verilator"
verilator --version > "$dir/verilator.log"
verilator --cc --exe --build -j 1 -Wall --x-assign unique --x-initial unique --top-module gleq_pd_pair \
  -Mdir "$dir/verilator" -o pd_bench $rtl benches/logic/pd_bench.cpp >> "$dir/verilator.log" 2>&1 ||
  { tail -n 20 "$dir/verilator.log" >&2; fail "the Verilator bench did not build"; }
"$dir/verilator/pd_bench" tests/cases/pd_directed.txt > "$dir/bench.log" 2>&1 ||
  { tail -n 20 "$dir/bench.log" >&2; fail "the Verilator bench stopped"; }
bench=$(count "failed checks" "$dir/bench.log")

# reset test
iverilog -V 2>&1 | head -n 1 > "$dir/icarus.log"
iverilog -g2012 -Wall -Wno-timescale -o "$dir/pd_reset.vvp" -s pd_reset $rtl benches/logic/pd_reset.sv \
  >> "$dir/icarus.log" 2>&1 || { tail -n 20 "$dir/icarus.log" >&2; fail "the reset test did not build"; }
vvp -n "$dir/pd_reset.vvp" > "$dir/reset.log" 2>&1 ||
  { tail -n 20 "$dir/reset.log" >&2; fail "the reset test stopped"; }
reset=$(count "reset failures" "$dir/reset.log")

echo "failures = $((bench + reset))"
