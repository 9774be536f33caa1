#!/bin/bash
# the lane at tt on behavioural stand-ins, then with one more block as transistors each step
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
order=(ffe_driver bias cml_mux cml_clkbuf dcc tspc_div2 ser8to2 duty_det strongarm)
summary=build/bringup/summary.txt
mkdir -p build/bringup
: > "$summary"

standins=$(IFS=,; echo "${order[*]}")
for step in "none" "${order[@]}"; do
    if [ "$step" != none ]; then
        standins=$(echo ",$standins," | sed "s/,$step,/,/; s/^,//; s/,$//")
    fi
    folder=build/bringup/$step
    if .venv/bin/python -m lieedgetx.lane --corner tt --standins "$standins" --folder "$folder" > "$folder.txt" 2>&1; then
        verdict=$(grep -E "^(bit_errors|eye_height_mv|eye_width_ui|cpu_s_per_bit) =" "$folder.txt" | tr '\n' ' ')
    else
        verdict="failed: $(tail -1 "$folder.txt")"
    fi
    echo "transistors up to $step: $verdict" | tee -a "$summary"
done
