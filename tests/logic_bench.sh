#!/usr/bin/env bash
# Logic bench: the Icarus reset test, then the cocotb cases around the plant
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$(mktemp -d)}"

bash "$root/tests/logic_reset.sh"

# The simulator's own output goes to a log, so that only the tally prints figures.
mkdir -p "$work/cocotb"
# A cocotb run that crashes or leaves no tally prints no failures figure, so the logic_bench row
# fails for want of a value while the reset figures above are still judged.
status=0
python3 "$root/tests/cocotb/bench.py" run "$work/cocotb" > "$work/cocotb/run.log" 2>&1 || status=$?
if [[ $status -ne 0 ]]; then
  echo "logic bench: cocotb run exited with $status, so no failures figure; see $work/cocotb/run.log" >&2
  exit 0
fi
if ! python3 "$root/tests/cocotb/bench.py" tally "$work/cocotb"; then
  echo "logic bench: the cocotb cases left no tally, so no failures figure" >&2
fi
