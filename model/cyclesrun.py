"""Ten reference cycles of the whole transistor loop at the corner, started in lock once late and once early."""

import argparse
import os
import sys
import time

import numpy as np

from model import lockmeasure
from model.lockrun import (CORNER_FINE, FINE, PERIOD, PRERUN_STOP, ROOT, cancel, corner, finish, loop_run, presets,
                           recorded, settled_runs, start_state)

CYCLES = 10


def main(argv=None):
    # The lock bench has the tightest time-out of the sign-off, so this bench and its simulations
    # run at a lower priority and leave it the cores it needs.
    os.nice(10)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--body", default=str(ROOT / "benches/lock.sp"))
    parser.add_argument("--error", type=float, default=30e-12, help="phase offset of each start, s")
    parser.add_argument("--prerun", type=float, default=PRERUN_STOP)
    parser.add_argument("--minutes", type=float, default=53, help="for the whole bench")
    args = parser.parse_args(argv)
    begun = time.time()

    def left():
        return args.minutes - (time.time() - begun) / 60

    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "build/cyclesrun"))
    header, netlist, vdd = corner(folder)
    start = start_state(header, netlist, folder, left())
    corner_name = os.environ.get("SIGNOFF_CORNER", "tt")
    fine_start = CORNER_FINE.get(corner_name, FINE)

    # both starts at once, each to a cycle past the tenth after the detector's release, started on the
    # recorded presets beside the pre-runs
    probes = ["v(ref)", "v(fb)", "v(hold)"]

    def measured(chosen):
        stop = chosen.release + (CYCLES + 2) * PERIOD
        return [loop_run(args.body, header, netlist, folder, name, chosen, error, stop, probes, start)
                for name, error in (("late", args.error), ("early", -args.error))]

    guess = recorded(corner_name)
    started = measured(guess) if guess else []
    try:
        found = presets(args.body, header, netlist, folder, vdd, start, args.prerun, left, fine_start)
    except BaseException:
        for run in started:
            cancel(run)
        raise
    runs, chosen = settled_runs(started, found, guess, measured)
    stop = chosen.release + (CYCLES + 2) * PERIOD
    for run in runs:
        finish(run, left())

    errors, counts = {}, []
    try:
        for name in ("late", "early"):
            wave = lockmeasure.load_wave(os.path.join(folder, f"{name}.txt"), probes)
            if wave["time"][-1] < stop * (1 - 1e-6):
                raise lockmeasure.WaveformError(f"{name}: ends at {wave['time'][-1] * 1e9:.3f} ns")
            released = lockmeasure.rising_edges(wave["time"], vdd - wave["v(hold)"], vdd / 2)
            if not len(released):
                raise lockmeasure.WaveformError(f"{name}: the detector was never released")
            ref_edges = lockmeasure.rising_edges(wave["time"], wave["v(ref)"], vdd / 2)
            fb_edges = lockmeasure.rising_edges(wave["time"], wave["v(fb)"], vdd / 2)
            counts.append(lockmeasure.count_error(ref_edges, fb_edges, released[0], CYCLES))
            following = ref_edges[ref_edges > released[0]][:CYCLES]
            nearest = fb_edges[np.clip(np.searchsorted(fb_edges, following - PERIOD / 2), 0, len(fb_edges) - 1)]
            errors[name] = nearest - following
        sign = lockmeasure.correction_sign(errors["late"], errors["early"])
    except lockmeasure.WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("late", "early"):
        print(f"{name} start, errors in ps: " + " ".join(f"{value * 1e12:.1f}" for value in errors[name]), file=sys.stderr)
        print(f"{name}_first_ps = {errors[name][0] * 1e12:.4g}")
        print(f"{name}_last_ps = {errors[name][-1] * 1e12:.4g}")
    print(f"coarse = {found.coarse}")
    print(f"fine_preset = {found.fine:.4f}")
    print(f"run_fine = {chosen.fine:.4f}")
    print(f"count_error = {max(counts)}")
    print(f"sign_ok = {sign}")
    print(f"bench_minutes = {(time.time() - begun) / 60:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
