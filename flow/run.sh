#!/usr/bin/env bash
# Stock ORFS run of the loop logic, its sign-off figures and its gate-level case
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
log=$work/flow.log
results=$work/results/ihp-sg13g2/vestigespur_logic/base
figures=$work/figures.txt

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The stock flow is run as from a shell of its own. Called under a parallel make (make test runs pytest
# and the configurations side by side), the flow's make would take the caller's -j and jobserver from
# MAKEFLAGS and fail at once on its floorplan step ("No rule to make target ... 2_1_floorplan.sdc").
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# below the lock bench, which has the tightest time-out of the sign-off
if ! nice -n 10 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 >"$log" 2>&1; then
  echo "flow failed, see $log" >&2
  exit 1
fi

if ! RESULTS=$results SDC=$root/flow/constraint.sdc FIGURES=$figures \
        openroad -no_init -exit "$root/flow/figures.tcl" >>"$log" 2>&1; then
  echo "final checks failed, see $log" >&2
  exit 1
fi

read_figure() {
  local value
  value=$(awk -v key="$1" '$1 == key { print $2 }' "$figures")
  if [[ ! $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
    echo "no $1 figure in $figures" >&2
    exit 1
  fi
  echo "$value"
}

drc=$(read_figure drc)
antenna=$(read_figure antenna)
setup=$(read_figure setup)
hold=$(read_figure hold)

echo "route_violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

# gate-level case on this run's own netlist
if ! gate=$(nice -n 10 bash "$root/tests/gate/run.sh" "$results" "$work/gate"); then
  echo "gate-level case failed, see $work/gate" >&2
  exit 1
fi
if [[ ! $gate =~ ^gate_level_failures\ =\ [0-9]+$ ]]; then
  echo "gate-level case printed no figure: $gate" >&2
  exit 1
fi
echo "$gate"
