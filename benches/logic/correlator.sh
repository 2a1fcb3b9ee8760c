#!/usr/bin/env bash
# the correlator's self-checking bench around the model, with the model fitted at ss
set -euo pipefail
cd "$(dirname "$0")/../.."

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
parameters=model/parameters_ss.txt
[ -s "$parameters" ] || { echo "missing $parameters" >&2; exit 1; }

overrides=()
while read -r name equals value; do
    case "$name" in ''|'#'*) continue ;; esac
    if [ "$equals" != "=" ] || [ -z "$value" ]; then
        echo "unreadable line in $parameters: $name $equals $value" >&2
        exit 1
    fi
    overrides+=(-P "correlator_tb.$name=$value")
done < "$parameters"

iverilog -g2012 -I model/bench "${overrides[@]}" -o "$work/correlator.vvp" \
    model/kw_mixer_m.sv model/kw_ifstage_m.sv model/kw_det_m.sv model/kw_slicer_m.sv model/kw_rx_m.sv \
    rtl/kw_corr.sv benches/logic/correlator_tb.sv
vvp -n "$work/correlator.vvp" | tee "$work/correlator.log" | grep -v '^\S*: \$finish'
grep -q '^failures = [0-9]*$' "$work/correlator.log" || { echo "the bench printed no failure count" >&2; exit 1; }
