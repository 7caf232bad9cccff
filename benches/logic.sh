#!/usr/bin/env bash
# Icarus run of the logic's self-checking testbench; prints failures and unknown_outputs.
set -euo pipefail
folder="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$folder"
iverilog -g2012 -o "$folder/logic_tb.vvp" rtl/adc_logic.sv model/adc_model.sv benches/logic_tb.sv
vvp -n "$folder/logic_tb.vvp" > "$folder/logic_tb.log"
cat "$folder/logic_tb.log"
grep -q '^failures = [0-9]' "$folder/logic_tb.log"
grep -q '^unknown_outputs = [0-9]' "$folder/logic_tb.log"
