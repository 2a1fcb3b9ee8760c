#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

work="${SIGNOFF_DIR:-build/logic}"
rtl="${KW_CORR_RTL:-rtl/kw_corr.sv}"
mkdir -p "$work"

fail() {
    echo "reset test: $1" >&2
    [ -f "$2" ] && tail -n 20 "$2" >&2
    exit 1
}

# compile and run
iverilog -g2012 -Wall -s kw_corr_reset_tb -o "$work/reset.vvp" \
    benches/logic/kw_corr_reset_tb.sv "$rtl" >"$work/reset_compile.log" 2>&1 ||
    fail "compilation failed" "$work/reset_compile.log"

vvp -n "$work/reset.vvp" >"$work/reset_run.log" 2>&1 ||
    fail "simulation failed" "$work/reset_run.log"

# exactly one count line
lines=$(grep -E '^unknown_outputs = [0-9]+$' "$work/reset_run.log" || true)
if [ "$(printf '%s' "$lines" | grep -c '^unknown_outputs')" != 1 ]; then
    fail "no single unknown_outputs line in the log" "$work/reset_run.log"
fi
echo "$lines"
