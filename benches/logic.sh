#!/usr/bin/env bash
# Icarus runs of the logic: its testbench around the model, and the self-test on the model's codes.
set -euo pipefail
folder="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$folder"

# TESTBENCH
iverilog -g2012 -o "$folder/logic_tb.vvp" rtl/adc_logic.sv model/adc_model.sv benches/logic_tb.sv
vvp -n "$folder/logic_tb.vvp" > "$folder/logic_tb.log"
grep -v '^failures = \|^unknown_outputs = ' "$folder/logic_tb.log" || true
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$folder/logic_tb.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$folder/logic_tb.log")
[ -n "$failures" ] && [ -n "$unknown" ] || { echo "the testbench printed no failures or unknown_outputs" >&2; exit 1; }

# SELF-TEST ON THE MODEL'S CODES
# A converter with the model's tt parameters, and the same with one range's residue moved by 2 LSB
python3 scripts/model_codes.py --out "$folder/codes" tests/cases/model_tt.params --missing tests/cases/model_missing_code.params
python3 scripts/bist_check.py "$folder"/codes/*_ramp_codes.txt > "$folder/bist.log"
sed "s/^bist_disagreements = /  disagreements in this file: /; s/^file = /code file: /" "$folder/bist.log"
checked=$(grep -c '^bist_disagreements = [0-9]' "$folder/bist.log" || true)
[ "$checked" = 2 ] || { echo "the self-test's check judged $checked of 2 code files" >&2; exit 1; }
disagreements=$(sed -n 's/^bist_disagreements = \([0-9][0-9]*\)$/\1/p' "$folder/bist.log" | awk '{ total += $1 } END { print total }')

echo "testbench_failures = $failures"
echo "bist_disagreements = $disagreements"
echo "failures = $((failures + disagreements))"
echo "unknown_outputs = $unknown"
