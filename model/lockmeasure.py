"""Edge times, per-cycle phase error, slips, residual and supply power of a closed-loop run."""

import argparse
import math
import os
import sys

import numpy as np


class WaveformError(Exception):
    pass


def load_wave(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise WaveformError(f"{path}: empty waveform file")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable row ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not numbers")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: columns[name.lower()] for name in ["time", *names]}


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, interpolated between samples."""
    below = value < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_frequency(edges):
    """Mean frequency of a run of rising edges, from the first to the last."""
    if len(edges) < 3:
        raise WaveformError(f"{len(edges)} edges are too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def outputs_toggling(time, waves, vdd, frequency, start, tolerance=0.01):
    """How many of the waves rise at the given frequency, within the tolerance, after start."""
    span = time[-1] - start
    if span * frequency < 10:
        raise WaveformError(f"{span * 1e9:.3g} ns after the start is too short to count edges")
    good = 0
    for wave in waves:
        edges = rising_edges(time, wave, vdd / 2)
        count = np.count_nonzero(edges >= start)
        if abs(count - span * frequency) <= tolerance * span * frequency + 1:
            good += 1
    return good


def phase_errors(ref_edges, fb_edges, settle_cycles=10):
    """Per-cycle error (fb minus ref, positive when the feedback is late) and slips after the settling cycles.

    Each reference edge is paired with the nearest feedback edge. A slip shows as a step in the index offset
    between the paired edges, so the slips are the sum of those steps after the first settle_cycles edges."""
    if len(ref_edges) <= settle_cycles + 1 or len(fb_edges) < 2:
        raise WaveformError(f"{len(ref_edges)} reference and {len(fb_edges)} feedback edges are too few")
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1)
    earlier = ref_edges - fb_edges[nearest - 1] < fb_edges[nearest] - ref_edges
    nearest = nearest - earlier
    errors = fb_edges[nearest] - ref_edges
    offset = nearest - np.arange(len(ref_edges))
    slips = int(np.sum(np.abs(np.diff(offset[settle_cycles:]))))
    return errors, slips


def count_error(ref_edges, fb_edges, start, cycles=10, period=1 / 150e6):
    """Feedback edges counted over the given reference cycles after start, less that number of cycles.

    The window runs from half a period before the first reference edge after start to half a period
    before the edge that many cycles later, so edges near alignment fall inside it either way."""
    following = ref_edges[ref_edges > start]
    if len(following) <= cycles:
        raise WaveformError(f"{len(following)} reference edges after the start, {cycles + 1} needed")
    low, high = following[0] - period / 2, following[cycles] - period / 2
    counted = np.count_nonzero((fb_edges >= low) & (fb_edges < high))
    return abs(int(counted) - cycles)


def correction_sign(late, early, tail=3):
    """1 where two runs started late and early draw together over their cycles, else 0.

    The two runs see the same modulator sequence and DTC errors, so their difference holds the loop's
    correction alone: it must shrink by a tenth or more by the mean of the last cycles."""
    late, early = np.asarray(late), np.asarray(early)
    if len(late) != len(early) or len(late) <= tail:
        raise WaveformError(f"{len(late)} and {len(early)} cycles cannot be compared")
    spread = late - early
    if not spread[0] > 0:
        raise WaveformError(f"the late start is {spread[0] * 1e12:.3g} ps from the early one, not later")
    return int(np.mean(spread[-tail:]) < 0.9 * spread[0])


def residual(errors, cycles=32):
    """Spread of the phase error about its mean over the last cycles, rms."""
    if len(errors) < cycles:
        raise WaveformError(f"only {len(errors)} cycles, {cycles} needed")
    tail = errors[-cycles:]
    return float(np.sqrt(np.mean((tail - tail.mean()) ** 2)))


def supply_power(time, current, vdd, start):
    """Mean power drawn from the supply after start; ngspice gives a source's current as negative when it delivers."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise WaveformError("no samples in the power window")
    energy = np.trapezoid(-current[keep], time[keep]) * vdd
    power = energy / (time[keep][-1] - time[keep][0])
    if power <= 0:
        raise WaveformError(f"supply delivers {power * 1e3:.3g} mW, which is no load")
    return float(power)


def measure(path, stop, vdd, ref="ref", fb="fb", supply="i_vdd", period=1 / 150e6):
    wave = load_wave(path, [ref, fb, supply])
    time = wave["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"{path}: ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    ref_edges = rising_edges(time, wave[ref], vdd / 2)
    fb_edges = rising_edges(time, wave[fb], vdd / 2)
    errors, slips = phase_errors(ref_edges, fb_edges)
    start = ref_edges[-32] if len(ref_edges) >= 32 else math.inf
    return {
        "slips": slips,
        "residual_ps": residual(errors) * 1e12,
        "mean_error_ps": float(np.mean(errors[-32:])) * 1e12,
        "power_mw": supply_power(time, wave[supply], vdd, start) * 1e3,
        "cycles": len(ref_edges),
    }, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--stop", type=float, required=True, help="simulated stop time, s")
    parser.add_argument("--errors", help="also write the per-cycle error here, ps")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        figures, errors = measure(os.path.join(folder, args.wave), args.stop, vdd)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.errors:
        np.savetxt(os.path.join(folder, args.errors), errors * 1e12, fmt="%.4f")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
