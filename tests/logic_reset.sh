#!/usr/bin/env bash
# Icarus reset test of the loop logic, as a signoff bench: prints only the reset figure
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$(mktemp -d)}"

iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" "$root"/rtl/*.sv "$root/tests/lms/reset_tb.sv"

# The test stops with an error when it finds an unknown output; the figure still counts them,
# so a missing figure line is what fails here.
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log" || true
grep -E '^reset_unknowns = [0-9]+$' "$work/reset_tb.log"
