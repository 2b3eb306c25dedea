#!/usr/bin/env bash
# "bash benches/logic.sh array_wake_bench" runs that bench in place of logic_bench
set -euo pipefail

bench=${1:-logic_bench}
name=${bench%_bench}
folder=${SIGNOFF_DIR:-build/$name}
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$folder"

# the clock gate's functional model from the kit, with its unit delays empty
# warnings on the model's real-valued always_comb go to the log
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$bench" -o "$folder/$bench.vvp" \
    "benches/$bench.sv" model/dhow_lane_model.sv rtl/offset_search.sv \
    "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" >"$folder/iverilog.log" 2>&1; then
  cat "$folder/iverilog.log" >&2
  echo "$bench: iverilog failed" >&2
  exit 1
fi

vvp -n "$folder/$bench.vvp" | tee "$folder/$name.log"
