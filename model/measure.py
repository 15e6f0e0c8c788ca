"""Spur, jitter, jitter-transfer and convergence measurements on the model's per-cycle sequences."""

import numpy as np
from scipy import signal


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    """A record that is still outside its band at the end."""


def check_sequence(values, least, name="sequence"):
    """A one-dimensional finite float array of at least `least` samples, else MeasureError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} has shape {array.shape}, not one dimension")
    if len(array) < least:
        raise MeasureError(f"{name} has {len(array)} samples, needs at least {least}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds values that are not numbers")
    return array


def time_error_to_dbc(amplitude, carrier_hz):
    """Single-sideband level of a sinusoidal time error of the given amplitude on a carrier."""
    beta = 2 * np.pi * carrier_hz * amplitude
    return 20 * np.log10(beta / 2)


def largest_tone(values, rate, low, high):
    """Frequency and amplitude of the largest sinusoid between low and high.

    A flat-top window keeps the amplitude within 0.02 dB wherever the tone falls between bins, and a
    record must hold at least 20 periods of low so that the window's skirt stays clear of DC."""
    array = check_sequence(values, 1024, "tone record")
    if not 0 < low < high <= rate / 2:
        raise MeasureError(f"band {low} to {high} Hz does not fit a rate of {rate} Hz")
    if len(array) < 20 * rate / low:
        raise MeasureError(f"{len(array)} samples hold fewer than 20 periods of {low} Hz")
    window = signal.windows.flattop(len(array), sym=False)
    detrended = signal.detrend(array, type="linear")
    spectrum = np.abs(np.fft.rfft(detrended * window)) * 2 / window.sum()
    frequencies = np.fft.rfftfreq(len(array), 1 / rate)
    band = np.nonzero((frequencies >= low) & (frequencies <= high))[0]
    if len(band) == 0:
        raise MeasureError(f"no bin between {low} and {high} Hz")
    peak = band[np.argmax(spectrum[band])]
    return frequencies[peak], spectrum[peak]


def spur_dbc(time_error, rate, carrier_hz, low, high):
    """Largest tone of a time-error sequence between low and high, in dBc on the carrier."""
    frequency, amplitude = largest_tone(time_error, rate, low, high)
    return frequency, time_error_to_dbc(amplitude, carrier_hz)


def time_error_psd(time_error, rate, segment=1 << 16):
    """One-sided PSD of a time-error sequence, s^2/Hz, by Welch's method with a Hann window."""
    array = check_sequence(time_error, 2 * segment, "time-error record")
    return signal.welch(array, fs=rate, window="hann", nperseg=segment, detrend="linear", scaling="density")


def integrated_jitter(frequencies, psd, low, high):
    """rms time error from a one-sided PSD between low and high, trapezoidal."""
    frequencies = check_sequence(frequencies, 2, "frequency grid")
    psd = check_sequence(psd, 2, "PSD")
    if len(frequencies) != len(psd):
        raise MeasureError(f"{len(frequencies)} frequencies against {len(psd)} PSD values")
    if np.any(np.diff(frequencies) <= 0) or np.any(psd < 0):
        raise MeasureError("frequencies must rise and the PSD must not be negative")
    if frequencies[0] > low or frequencies[-1] < high:
        raise MeasureError(f"the grid {frequencies[0]} to {frequencies[-1]} Hz does not cover {low} to {high} Hz")
    grid = np.concatenate(([low], frequencies[(frequencies > low) & (frequencies < high)], [high]))
    return float(np.sqrt(np.trapezoid(np.interp(grid, frequencies, psd), grid)))


def tone_response(stimulus, response, rate, frequency):
    """Complex ratio of response to stimulus at one frequency, by a Hann-windowed single-bin transform."""
    stimulus = check_sequence(stimulus, 64, "stimulus")
    response = check_sequence(response, 64, "response")
    if len(stimulus) != len(response):
        raise MeasureError(f"stimulus of {len(stimulus)} and response of {len(response)} samples")
    if len(stimulus) < 4 * rate / frequency:
        raise MeasureError(f"{len(stimulus)} samples hold fewer than 4 periods of {frequency} Hz")
    window = np.hanning(len(stimulus))
    probe = window * np.exp(-2j * np.pi * frequency / rate * np.arange(len(stimulus)))
    into = np.dot(stimulus - stimulus.mean(), probe)
    if abs(into) == 0:
        raise MeasureError(f"no stimulus at {frequency} Hz")
    return np.dot(response - response.mean(), probe) / into


def peaking_db(frequencies, gains):
    """Largest gain of a transfer in dB above the low-frequency gain of 0 dB."""
    frequencies = check_sequence(frequencies, 3, "frequencies")
    gains = check_sequence(gains, 3, "gains")
    if len(frequencies) != len(gains) or np.any(np.diff(frequencies) <= 0) or np.any(gains <= 0):
        raise MeasureError("peaking needs rising frequencies and as many positive gains")
    return float(max(0.0, 20 * np.log10(gains.max())))


def bandwidth_hz(frequencies, gains):
    """Frequency where the gain, past its peak, falls through -3 dB, interpolated in log frequency."""
    frequencies = check_sequence(frequencies, 3, "frequencies")
    gains = check_sequence(gains, 3, "gains")
    if len(frequencies) != len(gains) or np.any(np.diff(frequencies) <= 0) or np.any(gains <= 0):
        raise MeasureError("bandwidth needs rising frequencies and as many positive gains")
    decibels = 20 * np.log10(gains)
    start = int(np.argmax(decibels))
    below = np.nonzero(decibels[start:] < -3)[0]
    if decibels[start] < -3 or len(below) == 0:
        raise MeasureError("the transfer does not fall through -3 dB within the sweep")
    index = start + below[0]
    fraction = (decibels[index - 1] + 3) / (decibels[index - 1] - decibels[index])
    logs = np.log10(frequencies[index - 1:index + 1])
    return float(10 ** (logs[0] + fraction * (logs[1] - logs[0])))


def settle_time(times, values, tolerance=0.01, tail=0.2):
    """Time after which values stay within tolerance (relative) of their final value.

    The final value is the mean over the last `tail` of the record, which must itself stay inside."""
    times = check_sequence(times, 16, "times")
    values = check_sequence(values, 16, "values")
    if len(times) != len(values) or np.any(np.diff(times) <= 0):
        raise MeasureError("settling needs rising times and as many values")
    last = max(2, int(len(values) * tail))
    final = values[-last:].mean()
    if final == 0:
        raise MeasureError("final value of zero")
    outside = np.abs(values / final - 1) > tolerance
    if np.any(outside[-last:]):
        raise NotSettled("the record does not settle within its last part")
    if not np.any(outside):
        return float(times[0])
    return float(times[np.nonzero(outside)[0][-1] + 1])


def converged_error(values, target, tail=0.2):
    """Relative error of the mean of the last `tail` of a record against a target."""
    values = check_sequence(values, 16, "values")
    if target == 0 or not np.isfinite(target):
        raise MeasureError(f"target {target} cannot scale an error")
    return float(values[-max(2, int(len(values) * tail)):].mean() / target - 1)


def residue_correlation(values, residues):
    """Mean of (value minus its mean) times (residue minus one half), the LMS's gradient.

    A term A sin(4 pi r + phi) that follows the oscillator's phase gives -A cos(phi) / (4 pi)."""
    values = check_sequence(values, 16, "values")
    residues = check_sequence(residues, 16, "residues")
    if len(values) != len(residues):
        raise MeasureError(f"{len(values)} values against {len(residues)} residues")
    if np.any(residues < 0) or np.any(residues >= 1):
        raise MeasureError("residues must lie in [0, 1)")
    return float(np.mean((values - values.mean()) * (residues - 0.5)))
