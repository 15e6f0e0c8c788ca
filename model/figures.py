"""Loop figures of one corner from the model: jitter, fractional spur, jitter transfer and LMS settling."""

import numpy as np

from model import loop
from model import measure

JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 75e6

# divide ratios of the sweep: near-integer words on both sides, eighths and the range ends
SWEEP_RATIOS = (
    29 + 2 ** -16, 29 + 2 ** -10, 29 + 2 ** -9, 29 + 2 ** -8, 30 - 2 ** -9,
    29.25, 29.375, 29.5, 29.7, 30.125, loop.FCW_MAX / loop.FRACTION_ONE,
)
RIPPLE_PHASES = (0.0, 0.5 * np.pi, np.pi, 1.5 * np.pi)

# Near-integer words and 3/8 also start 20% either side of the ideal gain, at the first ripple phase.
PRESET_ERRORS = (0.2, -0.2)
PRESET_RATIOS = (29 + 2 ** -16, 29 + 2 ** -10, 29 + 2 ** -9, 29 + 2 ** -8, 30 - 2 ** -9, 29.375)

# schedule in reference cycles
LMS_START = 1500
CALIBRATION = 45000
RETURN_SETTLE = 30000
RECORD_LEAST = 300000
SPUR_PERIODS = 25
# LMS settling is judged on the mean gain of several seeds, which keeps its trajectory and drops the
# step noise of about 1% that a single run carries
SETTLE_SEEDS = 8

# The lock point sits between two fine codes, as it will on silicon, so that the dither runs. A lock
# point on a whole code would leave the dither idle and hide its noise.
FINE_LOCK = loop.FINE_RESET + 0.318

# near-integer words calibrate at a helper word 2^-4 toward mid-range
NEAR_INTEGER = 1 << 10
HELPER_SHIFT = 1 << 12

TRANSFER_RATIO = 29.375
TRANSFER_HZ = np.logspace(5, 7.5, 26)
TRANSFER_AMPLITUDE = 10e-12
TRANSFER_SETTLE = 3000
TRANSFER_RECORD = 6000


def helper_word(fcw):
    """Helper word for calibration, or None where the fraction is far enough from an integer."""
    fraction = fcw % loop.FRACTION_ONE
    if fraction == 0:
        return None
    if fraction <= NEAR_INTEGER:
        return fcw + HELPER_SHIFT
    if fraction >= loop.FRACTION_ONE - NEAR_INTEGER:
        return fcw - HELPER_SHIFT
    return None


def fundamental_hz(fcw):
    """Lowest fractional offset of a word, or 0 for an integer word."""
    fraction = fcw % loop.FRACTION_ONE
    return min(fraction, loop.FRACTION_ONE - fraction) / loop.FRACTION_ONE * loop.REFERENCE_HZ


def calibrated_run(params, fcw, ripple_phase=0.0, seed=1, noise=None, gain=loop.GAIN_RESET, calibration_only=False):
    """Run from the gain preset: calibrate (at the helper word where needed), then record.

    Returns the result and the first cycle of the record. The oscillator starts on frequency at the
    calibration word, so only the gain starts off."""
    helper = helper_word(fcw)
    fundamental = fundamental_hz(fcw)
    record = RECORD_LEAST
    if fundamental > 0:
        record = max(record, int(np.ceil(SPUR_PERIODS * loop.REFERENCE_HZ / fundamental)))
    start_word = fcw if helper is None else helper
    fine_shift = (start_word - fcw) * loop.REFERENCE_HZ / loop.FRACTION_ONE / params["fine_lsb"]
    fine_start = FINE_LOCK - fine_shift
    if not 8 <= fine_start <= 247:
        raise loop.ModelError(f"the helper word needs fine code {fine_start:.1f}, beyond the bank")
    fine = int(np.floor(fine_start))
    fraction = int((fine_start - fine) * loop.FRACTION_ONE)
    if helper is None:
        cycles = CALIBRATION + record
        changes, lms_off, first = [], None, CALIBRATION
    else:
        cycles = CALIBRATION + RETURN_SETTLE + record
        changes, lms_off, first = [(CALIBRATION, fcw)], CALIBRATION, CALIBRATION + RETURN_SETTLE
    if calibration_only:
        cycles = CALIBRATION
    run = loop.Run(
        cycles=cycles, fcw=start_word, fine=fine, fraction=fraction, gain=gain,
        fcw_lock=fcw, fine_lock=FINE_LOCK, word_changes=changes,
        lms_on=LMS_START, lms_off=lms_off, ripple_phase=ripple_phase, seed=seed,
        noise=loop.Noise() if noise is None else noise,
    )
    return loop.simulate(params, run), first


def word_figures(params, fcw, ripple_phase=0.0, seed=1, gain=loop.GAIN_RESET):
    """Jitter, spur and converged gain error of one word at one ripple phase, from a gain preset."""
    result, first = calibrated_run(params, fcw, ripple_phase, seed, gain=gain)
    carrier = fcw * loop.REFERENCE_HZ / loop.FRACTION_ONE / 2
    output = result.output[first:]
    frequencies, psd = measure.time_error_psd(output, loop.REFERENCE_HZ)
    jitter = measure.integrated_jitter(frequencies, psd, JITTER_LOW_HZ, JITTER_HIGH_HZ)
    fundamental = fundamental_hz(fcw)
    spur_hz, spur = measure.spur_dbc(output, loop.REFERENCE_HZ, carrier, 0.8 * fundamental, JITTER_HIGH_HZ)
    calibration = result.gain[LMS_START:CALIBRATION].astype(float)
    target = loop.ideal_gain(params, helper_word(fcw) or fcw)
    return {
        "jitter_s": jitter, "spur_dbc": spur, "spur_hz": spur_hz,
        "gain_error": measure.converged_error(calibration, target), "at_limit": bool(result.at_limit[first:].any()),
    }


def settle_figure(params, fcw, seeds=SETTLE_SEEDS):
    """Time from the LMS start until the mean gain over the seeds stays within 1% of its final value.

    Returns the time and whether the gain settled. A gain that still wanders by more than 1% at the end
    gives the record's length, which is then only a lower bound; the other figures are still worth having
    (a DTC with a wrong bit weight does this, and shows in the spur)."""
    traces = []
    for seed in range(1, seeds + 1):
        # The model steps cycle by cycle, so a run that stops at the calibration's end gives the same gain.
        result, _ = calibrated_run(params, fcw, seed=100 + seed, noise=loop.Noise(), calibration_only=True)
        traces.append(result.gain[LMS_START:CALIBRATION])
    mean = np.mean(traces, axis=0)
    times = np.arange(len(mean)) * loop.REFERENCE_PERIOD
    try:
        return measure.settle_time(times, mean), True
    except measure.NotSettled:
        return float(len(mean) * loop.REFERENCE_PERIOD), False


def transfer(params, kvp=None, seed=3):
    """Jitter transfer from a reference phase modulation to the outputs, with the loop's own schedule."""
    if kvp is not None:
        params = dict(params, kvp=kvp)
    fcw = loop.word(TRANSFER_RATIO)
    gains = []
    for frequency in TRANSFER_HZ:
        record = max(TRANSFER_RECORD, int(np.ceil(8 * loop.REFERENCE_HZ / frequency)))
        run = loop.Run(
            cycles=TRANSFER_SETTLE + record, fcw=fcw, gain=loop.ideal_gain(params, fcw), lms_on=0, lms_off=0,
            modulation=TRANSFER_AMPLITUDE, modulation_hz=frequency, seed=seed,
        )
        result = loop.simulate(params, run)
        cycles = np.arange(TRANSFER_SETTLE, run.cycles)
        stimulus = TRANSFER_AMPLITUDE * np.sin(2 * np.pi * frequency * cycles * loop.REFERENCE_PERIOD)
        gains.append(abs(measure.tone_response(stimulus, result.output[TRANSFER_SETTLE:], loop.REFERENCE_HZ, frequency)))
    return TRANSFER_HZ.copy(), np.array(gains)


def corner_figures(params, ratios=SWEEP_RATIOS, phases=RIPPLE_PHASES, report=None):
    """The bench's figures, worst over the word sweep, the ripple phases, the gain presets and the Kvp spread."""
    params = loop.check_parameters(params)
    worst = {"jitter_s": 0.0, "spur_dbc": -np.inf}
    settle = 0.0
    for ratio in ratios:
        fcw = loop.word(ratio)
        word_settle, settled = settle_figure(params, fcw)
        settle = max(settle, word_settle)
        if report:
            if settled:
                report(f"word {ratio:.6f}: LMS settling {word_settle * 1e6:.2f} us")
            else:
                report(f"word {ratio:.6f}: the LMS gain did not stay within 1% by the end of its "
                       f"{word_settle * 1e6:.2f} us record; the settling figure is a lower bound")
        cases = [(phase, loop.GAIN_RESET) for phase in phases]
        if ratio in PRESET_RATIOS:
            ideal = loop.ideal_gain(params, helper_word(fcw) or fcw)
            # Where the DTC's LSB is short (fast corner), 20% above the ideal gain lies beyond the
            # register, so that start is the register's end.
            cases += [(phases[0], min(max(int(round(ideal * (1 + error))), loop.GAIN_MIN), loop.GAIN_MAX))
                      for error in PRESET_ERRORS]
        for phase, preset in cases:
            figures = word_figures(params, fcw, phase, gain=preset)
            if figures["at_limit"]:
                raise loop.ModelError(f"the gain sits at a clamp at word {ratio}, ripple phase {phase:.2f}, preset {preset}")
            if report:
                report(f"word {ratio:.6f} ripple phase {phase:.2f} preset {preset}: "
                       f"jitter {figures['jitter_s'] * 1e12:.3f} ps, spur {figures['spur_dbc']:.1f} dBc "
                       f"at {figures['spur_hz'] / 1e3:.1f} kHz, gain error {figures['gain_error'] * 100:+.2f}%")
            for key in worst:
                worst[key] = max(worst[key], figures[key])
    peaking = 0.0
    bandwidth = None
    for kvp in (params["kvp_low"], params["kvp"], params["kvp_high"]):
        frequencies, gains = transfer(params, kvp)
        peaking = max(peaking, measure.peaking_db(frequencies, gains))
        if report:
            report(f"Kvp {kvp / 1e6:.1f} MHz/V: peaking {measure.peaking_db(frequencies, gains):.2f} dB, "
                   f"bandwidth {measure.bandwidth_hz(frequencies, gains) / 1e6:.2f} MHz")
        if kvp == params["kvp"]:
            bandwidth = measure.bandwidth_hz(frequencies, gains)
    return {
        "jitter_ps": worst["jitter_s"] * 1e12,
        "frac_spur_dbc": worst["spur_dbc"],
        "jtf_peaking_db": peaking,
        "bandwidth_mhz": bandwidth / 1e6,
        "lms_settle_us": settle * 1e6,
    }
