"""Arithmetic of the block characterisation, kept apart from the simulator runs so that it can be tested."""

import math
import os
import re

import numpy as np

from model.lockmeasure import WaveformError, rising_edges


class MeasureError(Exception):
    pass


def load_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames; the scale comes first."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no output file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from error
    if len(header) < 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return data[:, 0], [columns[name.lower()] for name in names]


def figures(output, names):
    """Values echoed by ngspice as 'name = number'; every name must be there exactly once, as a finite number."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{match[1]} printed twice")
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{match[1]} = {match[2]} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{match[1]} = {match[2]}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def window_frequency(time, value, start, stop, minimum_cycles=4):
    """Mean frequency from the rising zero crossings of value between start and stop."""
    edges = rising_edges(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < minimum_cycles + 1:
        raise MeasureError(f"{len(edges)} crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def window_mean(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def gain(frequency_low, frequency_high, voltage_low, voltage_high):
    """Frequency change over voltage change, Hz/V."""
    if abs(voltage_high - voltage_low) < 1e-6:
        raise MeasureError("the two control voltages are the same")
    return (frequency_high - frequency_low) / (voltage_high - voltage_low)


def kick_response(time, reference, kicked, kick_times, charge):
    """Impulse sensitivity from one run with charge kicks and one without.

    Both runs must share their start, so that crossing n of one is crossing n of the other. The phase
    step of each kick is the change in crossing delay from just before it to just before the next one
    (or the end), and the kick's phase is its place in the reference cycle. Returns phases in [0, 2 pi)
    and the phase step per coulomb, positive where a kick moves the crossings earlier."""
    cross_ref = rising_edges(time, reference, 0.0)
    cross_kick = rising_edges(time, kicked, 0.0)
    count = min(len(cross_ref), len(cross_kick))
    if count < 10 or abs(len(cross_ref) - len(cross_kick)) > 1:
        raise MeasureError(f"{len(cross_ref)} and {len(cross_kick)} crossings in the two runs")
    cross_ref, cross_kick = cross_ref[:count], cross_kick[:count]
    period = float(np.median(np.diff(cross_ref)))
    delay = cross_kick - cross_ref
    kick_times = np.asarray(kick_times, dtype=float)
    if np.any(np.diff(kick_times) < 3 * period):
        raise MeasureError("kicks closer than three cycles")
    ends = np.append(kick_times[1:], cross_ref[-1] + 0.1 * period)

    def level(stop):
        keep = (cross_ref > stop - 2.6 * period) & (cross_ref < stop - 0.2 * period)
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"too few crossings before {stop * 1e9:.3f} ns")
        return float(np.mean(delay[keep]))

    phases, steps = [], []
    for kick, stop in zip(kick_times, ends):
        before = np.searchsorted(cross_ref, kick) - 1
        if before < 0 or before + 1 >= count:
            raise MeasureError(f"kick at {kick * 1e9:.3f} ns outside the crossings")
        cycle = cross_ref[before + 1] - cross_ref[before]
        phases.append(2 * math.pi * (kick - cross_ref[before]) / cycle)
        steps.append(-2 * math.pi * (level(stop) - level(kick)) / period / charge)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(steps)[order]


def periodic_interpolate(phases, values, at):
    """Linear interpolation over one cycle of 2 pi, wrapping at both ends."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    extended = np.concatenate([phases[-1:] - 2 * math.pi, phases, phases[:1] + 2 * math.pi])
    wrapped = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.mod(at, 2 * math.pi), extended, wrapped)


def noise_parts(frequency, spectrum, carrier, low=10e3, high=100e3):
    """White level at the carrier and flicker coefficient K (S = white + K/f at low frequency) of a PSD."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency[0] > low or frequency[-1] < carrier or np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise MeasureError("noise spectrum does not cover the band or is not a PSD")
    logf = np.log(frequency)
    at = lambda f: float(np.exp(np.interp(math.log(f), logf, np.log(np.maximum(spectrum, 1e-300)))))
    white = at(carrier)
    flicker = max(0.0, (at(low) - at(high)) / (1 / low - 1 / high))
    return white, flicker


def phase_noise(sensitivity, white, flicker, offset):
    """Single-sided phase noise in dBc/Hz at offset from the carrier, and the 1/f^3 corner in Hz.

    sensitivity is the phase step per coulomb at a set of evenly spaced phases of the cycle, white (A^2/Hz)
    and flicker (A^2, the K of K/f) are the noise current into the same port at those phases."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("negative noise density")
    white_term = float(np.mean(sensitivity**2 * white))
    flicker_term = float(np.mean(sensitivity * np.sqrt(flicker))) ** 2
    if white_term <= 0:
        raise MeasureError("no white noise reaches the phase")
    omega = 2 * math.pi * offset
    level = (white_term + flicker_term / offset) / (2 * omega**2)
    return 10 * math.log10(level), flicker_term / white_term


def noise_rms(frequency, spectrum, low, high, window=None):
    """rms of a single-sided PSD between low and high, optionally weighted by the sinc^2 of a time window."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise MeasureError("noise spectrum does not cover the band")
    grid = np.geomspace(low, high, 2000)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(spectrum, 1e-300))))
    if window:
        density = density * np.sinc(grid * window) ** 2
    return math.sqrt(float(np.trapezoid(density, grid)))


def inl(codes, delays):
    """Step of the end-point line and the deviation from it at each code."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    order = np.argsort(codes)
    codes, delays = codes[order], delays[order]
    if len(codes) < 3 or codes[0] == codes[-1]:
        raise MeasureError("too few codes for an INL")
    step = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    return step, codes, delays - (delays[0] + step * (codes - codes[0]))


def binary_inl(codes, delays, bits=8):
    """End-point step and INL at every code of a binary-weighted DTC, from the codes around each major transition.

    The delay is fitted as a weight per bit plus a quadratic and cubic bend in the code, and the fit's
    residual at the measured codes is interpolated back in, so every measured delay is kept exactly.
    A bit of the wrong weight then shows at every code that sets it, not only at the measured ones."""
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    full = (1 << bits) - 1
    if codes.shape != delays.shape or len(set(codes.tolist())) != len(codes):
        raise MeasureError("codes and delays must be equal lists of distinct codes")
    if not np.all(np.isfinite(delays)) or np.any((codes < 0) | (codes > full)):
        raise MeasureError("a delay that is not a number or a code out of range")
    needed = {0, full} | {(1 << k) - 1 for k in range(1, bits)} | {1 << k for k in range(bits)}
    missing = sorted(needed - set(codes.tolist()))
    if missing:
        raise MeasureError(f"codes {missing} are needed to see every bit's weight")
    order = np.argsort(codes)
    codes, delays = codes[order], delays[order]

    def basis(values):
        scaled = values / full
        columns = [np.ones(len(values))] + [(values >> k) & 1 for k in range(bits)] + [scaled**2, scaled**3]
        return np.column_stack(columns).astype(float)

    # in ps, so the fit is well scaled
    coefficients, _, rank, _ = np.linalg.lstsq(basis(codes), delays * 1e12, rcond=None)
    if rank < bits + 3:
        raise MeasureError("the codes do not separate the bit weights from the bend")
    residual = delays * 1e12 - basis(codes) @ coefficients
    every = np.arange(full + 1)
    return inl(every, (basis(every) @ coefficients + np.interp(every, codes, residual)) * 1e-12)


def threshold(levels, decisions):
    """Input level where a staircase of comparisons turns from 0 to 1, midway between the two steps.

    The decisions must turn exactly once, from low to high levels."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    order = np.argsort(levels)
    levels, decisions = levels[order], decisions[order]
    turns = np.nonzero(np.diff(decisions))[0]
    if len(turns) != 1 or decisions[0] != 0 or decisions[-1] != 1:
        raise MeasureError(f"comparisons {''.join(map(str, decisions))} do not turn once from 0 to 1")
    return float((levels[turns[0]] + levels[turns[0] + 1]) / 2)


def crossing(time, value, level, rising=True, after=0.0):
    """First time after 'after' at which value crosses level in the given direction."""
    signed = value if rising else -value
    edges = rising_edges(time, signed, level if rising else -level)
    edges = edges[edges > after]
    if not len(edges):
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} after {after * 1e9:.3f} ns")
    return float(edges[0])


def slope_at(time, value, at):
    """dv/dt at a time, from the two samples around it."""
    index = int(np.searchsorted(time, at))
    if index < 1 or index >= len(time):
        raise MeasureError("slope asked for outside the run")
    return float((value[index] - value[index - 1]) / (time[index] - time[index - 1]))


def slope_through(time, value, after, level, delta=0.05):
    """Magnitude of the slope between level - delta and level + delta at the first crossing of level after a time."""
    for rising in (True, False):
        try:
            edge = crossing(time, value, level, rising, after)
        except MeasureError:
            edge = math.inf
        if rising:
            rise = edge
        else:
            fall = edge
    if math.isinf(min(rise, fall)):
        raise MeasureError(f"no crossing of {level:.3g} after {after * 1e9:.3f} ns")
    rising = rise < fall
    start = crossing(time, value, level - delta if rising else level + delta, rising, min(rise, fall) - 1e-9)
    stop = crossing(time, value, level + delta if rising else level - delta, rising, start)
    if stop <= start:
        raise MeasureError("edge without a slope")
    return 2 * delta / (stop - start)


def hold_instant(time, held, after, slope, smoothing=50e-12):
    """First time after 'after' at which a node that follows a ramp of the given slope moves at less than half of it."""
    grid = np.arange(after, time[-1] - smoothing, smoothing / 5)
    if len(grid) < 10:
        raise MeasureError("no run left after the edge")
    rate = (np.interp(grid + smoothing, time, held) - np.interp(grid, time, held)) / smoothing
    if abs(rate[0]) < abs(slope) / 2:
        raise MeasureError("the node does not follow the ramp at the edge")
    slow = np.nonzero(np.abs(rate) < abs(slope) / 2)[0]
    if not len(slow):
        raise MeasureError("the node follows the ramp to the end")
    return float(grid[slow[0]] + smoothing / 2)


def edge_jitter(noise, slopes):
    """Timing noise of a chain of stages, each with the given voltage noise, summed in power over their slopes."""
    slopes = np.asarray(slopes, dtype=float)
    if noise < 0 or np.any(slopes <= 0):
        raise MeasureError("noise or slopes out of range")
    return float(noise * math.sqrt(np.sum(1 / slopes**2)))


def step_response(time, value, start, current, stop, settle=5e-9):
    """Resistance and capacitance of a node from its response to a current step at start.

    The resistance is the final change over the current. The time constant is the area between
    the final value and the response over the final change, which is exact for one pole."""
    before = window_mean(time, value, start - 3e-9, start)
    final = window_mean(time, value, stop - settle, stop)
    change = final - before
    if current == 0 or change / current <= 0:
        raise MeasureError(f"the node moved {change * 1e3:.3g} mV for {current * 1e6:.3g} uA")
    keep = time >= start
    tau = float(np.trapezoid(final - value[keep], time[keep])) / change
    if not 0 < tau < (stop - start) / 5:
        raise MeasureError(f"time constant {tau * 1e9:.3g} ns does not settle within the run")
    resistance = change / current
    return resistance, tau / resistance


def ripple_amplitude(time, value, frequency, start, stop):
    """Amplitude of the component of value at the given frequency over a whole number of its cycles.

    A straight line is taken out first, so that a node still settling does not leak into the tone."""
    cycles = math.floor((stop - start) * frequency)
    if cycles < 2:
        raise MeasureError("fewer than two cycles for the ripple")
    stop = start + cycles / frequency
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    if grid[0] < time[0] or stop > time[-1]:
        raise MeasureError("ripple window outside the run")
    sample = np.interp(grid, time, value)
    sample = sample - np.polyval(np.polyfit(grid - start, sample, 1), grid - start)
    phase = 2 * math.pi * frequency * grid
    return float(2 * math.hypot(np.mean(sample * np.cos(phase)), np.mean(sample * np.sin(phase))))


def pulse_step(current, resistance, capacitance, start, time):
    """Deviation of a node with R to its rest level and C to ground at time, from a current step at start."""
    if time <= start:
        return 0.0
    return current * resistance * (1 - math.exp(-(time - start) / (resistance * capacitance)))


def pump_offset(time, vp, reference, feedback, rest, resistance, capacitance, up, down, extra,
                before=0.3e-9, after=1.5e-9):
    """Charge that one comparison puts on vp beyond the pump's two ideal pulses, coulombs, up positive.

    vp is read before the reference edge and after the pulses, and the loop model's own pulses (up from
    the reference edge, down from the feedback edge, both until extra after the later one) are taken
    from the change, with the node's decay towards rest. The rest is returned as the charge that the
    model places while both switches are on, so the model gives back the measured change exactly."""
    tau = resistance * capacitance
    if resistance <= 0 or capacitance <= 0 or up <= 0 or down <= 0 or extra <= 0:
        raise MeasureError("resistance, capacitance, currents and reset width must be positive")
    error = feedback - reference
    reset = max(0.0, error) + extra
    if abs(error) > extra or after <= reset + 0.1e-9:
        raise MeasureError(f"edges {error * 1e12:.3g} ps apart are not a comparison that ends before the read")
    if reference - before < time[0] or reference + after > time[-1]:
        raise MeasureError("the pulse's window lies outside the run")
    start, stop = np.interp([reference - before, reference + after], time, vp)
    predicted = rest + (start - rest) * math.exp(-(before + after) / tau)
    for current, at in ((up, 0.0), (-up, reset), (-down, error), (down, reset)):
        predicted += pulse_step(current, resistance, capacitance, at, after)
    per_coulomb = (pulse_step(1 / extra, resistance, capacitance, reset - extra, after)
                   - pulse_step(1 / extra, resistance, capacitance, reset, after))
    return float((stop - predicted) / per_coulomb)


def pump_area(time, vp, reference, feedback, rest, resistance, capacitance, up, down, extra, offset, slope,
              before=0.3e-9, after=1.5e-9):
    """Area of vp beyond the loop model's own wave over one comparison, volt seconds.

    The model's wave starts from vp before the reference edge and carries the two pulses and the extra
    charge of offset + slope * error while both switches are on. The switches' own kicks come and go
    within the comparison, so they leave little charge but move the oscillator through this area."""
    tau = resistance * capacitance
    if resistance <= 0 or capacitance <= 0 or up <= 0 or down <= 0 or extra <= 0:
        raise MeasureError("resistance, capacitance, currents and reset width must be positive")
    error = feedback - reference
    reset = max(0.0, error) + extra
    if abs(error) > extra or after <= reset + 0.1e-9:
        raise MeasureError(f"edges {error * 1e12:.3g} ps apart are not a comparison that ends before the read")
    if reference - before < time[0] or reference + after > time[-1]:
        raise MeasureError("the pulse's window lies outside the run")
    grid = np.linspace(-before, after, 1 + round((before + after) / 2.5e-12))
    start = np.interp(reference - before, time, vp) - rest
    model = start * np.exp(-(grid + before) / tau)
    both = (offset + slope * error) / extra
    for current, at in ((up, 0.0), (-up, reset), (-down, error), (down, reset), (both, reset - extra), (-both, reset)):
        model += np.where(grid > at, current * resistance * (1 - np.exp(-np.clip(grid - at, 0, None) / tau)), 0.0)
    return float(np.trapezoid(np.interp(reference + grid, time, vp) - rest - model, grid))


def charge_line(errors, charges, spread=5e-12):
    """Offset at zero error and slope of a straight line through charges measured at two or more errors."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or len(errors) < 2:
        raise MeasureError("errors and charges must be equal lists of two or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("an error or charge that is not a number")
    if np.ptp(errors) < spread:
        raise MeasureError(f"errors {np.ptp(errors) * 1e12:.3g} ps apart are too close for a slope")
    slope, offset = np.polyfit(errors, charges, 1)
    return float(offset), float(slope)


__all__ = ["MeasureError", "WaveformError"]
