#!/usr/bin/env bash
# Band search logic benches
set -euo pipefail

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
sources=(model/plavix_vco_model.sv rtl/plavix_search.sv)

# Compile, run, and check that the bench printed its figure once
run_bench() {
  local bench="$1" figures="$2"
  shift 2
  echo "logic: compiling $bench"
  iverilog -g2012 -o "$out/$bench.vvp" "$@" || { echo "logic: $bench did not compile"; exit 1; }
  echo "logic: running $bench"
  vvp -n "$out/$bench.vvp" | tee "$out/$bench.log" || { echo "logic: $bench stopped with an error"; exit 1; }
  local figure lines
  for figure in $figures; do
    lines=$(grep -cE "^$figure = [0-9]+\$" "$out/$bench.log" || true)
    if [ "$lines" != 1 ]; then
      echo "logic: $bench printed $lines '$figure' lines instead of one"
      exit 1
    fi
  done
}

run_bench plavix_search_tb failures tb/plavix_search_tb.sv "${sources[@]}"
run_bench plavix_search_reset_tb "unknown_outputs unknown_div_flops" tb/plavix_search_reset_tb.sv rtl/plavix_search.sv
echo "logic: both benches ran"
