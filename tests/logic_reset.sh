#!/usr/bin/env bash
# Icarus reset test of the loop logic, as a signoff bench
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$(mktemp -d)}"

iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" "$root"/rtl/*.sv "$root/tests/lms/reset_tb.sv"

# A failed check ends the test normally and shows in its figure, so a
# non-zero exit is a simulator error.
status=0
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log" 2>&1 || status=$?
if [[ $status -ne 0 ]]; then
  echo "reset test: simulator exited with $status, see $work/reset_tb.log" >&2
  exit 1
fi

missing=0
for figure in reset_unknowns reset_vector_errors reset_hold_errors; do
  if ! grep -E "^$figure = [0-9]+\$" "$work/reset_tb.log"; then
    echo "reset test: no $figure figure in $work/reset_tb.log" >&2
    missing=1
  fi
done
exit $missing
