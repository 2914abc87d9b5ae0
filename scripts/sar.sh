#!/bin/bash
# ============================================================================
# sar.sh  Compile and run a testbench of the ALC search logic
# ============================================================================
# Usage: bash scripts/sar.sh bench|reset, from the project's root. The figure
# line goes to stdout; anything that stops it from being read exits non-zero.

set -u

case "${1:-}" in
    bench) testbench=tests/sar/alc_sar_tb.sv;       figure=failures ;;
    reset) testbench=tests/sar/alc_sar_reset_tb.sv; figure=unknown_outputs ;;
    *)     echo "usage: $0 bench|reset" >&2; exit 2 ;;
esac

# Run folder
if [ -n "${SIGNOFF_DIR:-}" ]; then
    run=build/sar/$1/$(basename "$SIGNOFF_DIR")
else
    run=build/sar/$1/local
fi
rm -rf "$run"
mkdir -p "$run" || exit 1

# Compile
if ! iverilog -g2012 -o "$run/$1.vvp" rtl/alc_sar.sv "$testbench" > "$run/compile.log" 2>&1; then
    cat "$run/compile.log" >&2
    echo "sar.sh: $1 does not compile" >&2
    exit 1
fi

# Simulate
vvp -n "$run/$1.vvp" > "$run/simulation.log" 2>&1
status=$?
grep '^FAIL' "$run/simulation.log" | head -20 >&2
if [ $status -ne 0 ]; then
    tail -5 "$run/simulation.log" >&2
    echo "sar.sh: $1 simulation exited with $status" >&2
    exit 1
fi

# Figure
lines=$(grep -cE "^$figure = [0-9]+\$" "$run/simulation.log")
if [ "$lines" -ne 1 ]; then
    echo "sar.sh: $1 printed $lines lines of $figure" >&2
    exit 1
fi
grep -E "^$figure = [0-9]+\$" "$run/simulation.log"
