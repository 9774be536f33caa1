#!/bin/bash
# the lane at tt on behavioural stand-ins, then with one more block as transistors each step
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
order=(ffe_driver bias cml_mux cml_clkbuf dcc tspc_div2 ser8to2 duty_det strongarm)
jobs=${JOBS:-4}
# KLU aborts with "out of memory" on the XSPICE stand-ins, so bring-up keeps the default solver
export options="method=gear reltol=3e-3 chgtol=1e-16 abstol=1e-10"
# stand-ins have no model to train on, so bring-up keeps the peak-distortion codes of python -m lieedgetx.ffe
export codes=7,45
mkdir -p build/bringup

steps=() lists=()
standins=$(IFS=,; echo "${order[*]}")
for step in none "${order[@]}"; do
    [ "$step" = none ] || standins=$(echo ",$standins," | sed "s/,$step,/,/; s/^,//; s/,$//")
    steps+=("$step") lists+=("$standins")
done

for index in "${!steps[@]}"; do
    printf '%s %s\n' "${steps[$index]}" "${lists[$index]:-,}"
done | xargs -P "$jobs" -L 1 bash -c '
    folder=build/bringup/$0
    list=${1#,}
    .venv/bin/python -m lieedgetx.lane --corner tt --standins "$list" --folder "$folder" --options "$options" --codes "$codes" > "$folder.txt" 2>&1 || true'

for step in "${steps[@]}"; do
    file=build/bringup/$step.txt
    if grep -q "^bit_errors =" "$file"; then
        verdict=$(grep -E "^(bit_errors|eye_height_mv|eye_width_ui|cpu_s_per_bit) =" "$file" | tr '\n' ' ')
    else
        verdict="failed: $(tail -1 "$file")"
    fi
    echo "transistors up to $step: $verdict"
done | tee build/bringup/summary.txt
