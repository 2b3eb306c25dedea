#!/usr/bin/env bash
set -euo pipefail

folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

# warnings on the model's real-valued always_comb go to the log
if ! iverilog -g2012 -s logic_bench -o "$folder/logic_bench.vvp" \
    benches/logic_bench.sv model/dhow_lane_model.sv rtl/offset_search.sv >"$folder/iverilog.log" 2>&1; then
  cat "$folder/iverilog.log" >&2
  echo "logic: iverilog failed" >&2
  exit 1
fi

vvp -n "$folder/logic_bench.vvp" | tee "$folder/logic.log"
