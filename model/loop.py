"""Reference-rate phase-domain model of the vestigespur loop."""

import math
from dataclasses import dataclass, field

import numpy as np
from numba import njit

REFERENCE_HZ = 150e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
FRACTION_BITS = 16
FRACTION_ONE = 1 << FRACTION_BITS
FCW_MIN = 1900544
FCW_MAX = 1996685

# register presets and limits of the logic
GAIN_RESET = 10752
GAIN_MIN = 6144
GAIN_MAX = 16383
FINE_RESET = 128
LFSR_SEED = 0xACE1

PARAMETER_KEYS = (
    "kvp", "kvp_low", "kvp_high", "fine_lsb", "coarse_step", "icp_up", "icp_dn", "r_prop", "c_prop", "v_ref",
    "pulse_extra", "pump_offset", "pump_slope", "pump_area", "pump_area_slope", "t_sample", "dtc_lsb", "dtc_inl_codes",
    "dtc_inl", "dtc_jitter", "adc_lsb", "adc_offset", "adc_noise", "ripple_sample", "osc_pn_1mhz", "osc_flicker_corner",
    "icp_noise", "ref_jitter", "pfd_jitter")
ARRAY_KEYS = ("dtc_inl_codes", "dtc_inl")
POSITIVE_KEYS = ("kvp", "kvp_low", "kvp_high", "fine_lsb", "coarse_step", "icp_up", "icp_dn", "r_prop",
                 "c_prop", "v_ref", "pulse_extra", "t_sample", "dtc_lsb", "adc_lsb", "osc_flicker_corner")
DEFAULT_KEYS = {"pump_offset": 0.0, "pump_slope": 0.0, "pump_area": 0.0, "pump_area_slope": 0.0}  # not in older sets
NOT_NEGATIVE_KEYS = ("dtc_jitter", "adc_noise", "ripple_sample", "icp_noise", "ref_jitter", "pfd_jitter")

# Flicker FM is built from first-order processes with poles half a decade apart, which gives a 1/f
# frequency noise within about 0.3 dB between the second and the second-last pole.
FLICKER_POLES_HZ = np.logspace(np.log10(100.0), np.log10(100e6), 13)


class ModelError(Exception):
    pass


def check_parameters(params):
    """The characterised figures as floats and arrays; any missing, unknown or unphysical entry raises."""
    missing = [key for key in PARAMETER_KEYS if key not in params and key not in DEFAULT_KEYS]
    if missing:
        raise ModelError(f"model parameters lack {', '.join(missing)}")
    unknown = [key for key in params if key not in PARAMETER_KEYS]
    if unknown:
        raise ModelError(f"unknown model parameters {', '.join(unknown)}")
    checked = {}
    for key in PARAMETER_KEYS:
        value = params.get(key, DEFAULT_KEYS.get(key))
        try:
            value = np.asarray(value, dtype=float) if key in ARRAY_KEYS else float(value)
        except (TypeError, ValueError) as error:
            raise ModelError(f"model parameter {key} is not a number: {value!r}") from error
        if not np.all(np.isfinite(value)):
            raise ModelError(f"model parameter {key} is not finite: {value!r}")
        checked[key] = value
    for key in POSITIVE_KEYS:
        if checked[key] <= 0:
            raise ModelError(f"model parameter {key} must be positive, is {checked[key]!r}")
    for key in NOT_NEGATIVE_KEYS:
        if checked[key] < 0:
            raise ModelError(f"model parameter {key} must not be negative, is {checked[key]!r}")
    codes, inl = checked["dtc_inl_codes"], checked["dtc_inl"]
    if codes.ndim != 1 or codes.shape != inl.shape or len(codes) < 2:
        raise ModelError(f"dtc_inl_codes and dtc_inl must be equal lists of two or more, are {codes.shape} and {inl.shape}")
    if np.any(np.diff(codes) <= 0) or codes[0] > 0 or codes[-1] < 255:
        raise ModelError("dtc_inl_codes must rise and span codes 0 to 255")
    if not checked["kvp_low"] <= checked["kvp"] <= checked["kvp_high"]:
        raise ModelError("kvp must lie between kvp_low and kvp_high")
    if checked["osc_pn_1mhz"] >= 0:
        raise ModelError(f"osc_pn_1mhz must be negative dBc/Hz, is {checked['osc_pn_1mhz']}")
    return checked


def ideal_gain(params, fcw):
    """DTC gain register value (DTC LSB per oscillator period, 6 fraction bits) that cancels the residue."""
    oscillator_period = FRACTION_ONE / (fcw * REFERENCE_HZ)
    return int(round(oscillator_period / params["dtc_lsb"] * 64))


def word(value):
    """Frequency word of a divide ratio, rounded to the 16-bit fraction."""
    return int(round(value * FRACTION_ONE))


@dataclass
class Noise:
    oscillator: bool = True
    pump: bool = True
    detector: bool = True
    dtc: bool = True
    reference: bool = True
    adc: bool = True

    @classmethod
    def off(cls):
        return cls(False, False, False, False, False, False)

    @classmethod
    def only(cls, name):
        noise = cls.off()
        setattr(noise, name, True)
        return noise


@dataclass
class Run:
    """Start state and schedule of one model run. Cycles are reference cycles from the start."""
    cycles: int
    fcw: int
    fine: int = FINE_RESET
    fraction: int = 0
    coarse: int = 16
    gain: int = GAIN_RESET
    phase_error: float = 0.0
    vp: float | None = None
    # where the oscillator sits on the word with vp at v_ref; by default the start codes
    fcw_lock: int | None = None
    fine_lock: float | None = None
    coarse_lock: int | None = None
    word_changes: list = field(default_factory=list)
    lms_on: int = 0
    lms_off: int | None = None
    hold_cycles: int = 0
    step_cycle: int = 0
    phase_step: float = 0.0
    frequency_step: float = 0.0
    modulation: float = 0.0
    modulation_hz: float = 0.0
    ripple_phase: float = 0.0
    noise: Noise = field(default_factory=Noise)
    seed: int = 1
    # modulator residue, LFSR, gap, and the cycle at which a conversion of the start level arrives
    logic: tuple = (0, LFSR_SEED, 0, -1)


@dataclass
class Result:
    error: np.ndarray
    output: np.ndarray
    fine: np.ndarray
    gain: np.ndarray
    code: np.ndarray
    at_limit: np.ndarray


def oscillator_noise(params):
    """Per-cycle white FM phase step (cycles rms) and the flicker FM processes (pole factors, drive)."""
    # L(f) = L1 (1 MHz / f)^2 (1 + fc / f) at the oscillator. Its frequency noise is 2 L1 (1 MHz)^2 Hz^2/Hz,
    # white, plus the same times fc / f.
    level = 10 ** (params["osc_pn_1mhz"] / 10)
    white_fm = 2 * level * 1e12
    white_step = math.sqrt(white_fm * REFERENCE_PERIOD / 2)
    ratio = FLICKER_POLES_HZ[1] / FLICKER_POLES_HZ[0]
    flicker_variance = white_fm * params["osc_flicker_corner"] * math.log(ratio)
    factor = np.exp(-2 * np.pi * FLICKER_POLES_HZ * REFERENCE_PERIOD)
    drive = np.sqrt((1 - factor ** 2) * flicker_variance)
    return white_step, factor, drive


def simulate(params, run):
    """One run of the loop, cycle by cycle."""
    p = check_parameters(params)
    if not FCW_MIN <= run.fcw <= FCW_MAX:
        raise ModelError(f"word {run.fcw} is outside {FCW_MIN} to {FCW_MAX}")
    if run.cycles < 1:
        raise ModelError("a run needs at least one cycle")
    if not (0 <= run.fine <= 255 and 0 <= run.fraction < FRACTION_ONE and GAIN_MIN <= run.gain <= GAIN_MAX):
        raise ModelError(f"presets fine {run.fine}, fraction {run.fraction} or gain {run.gain} outside their registers")
    check_logic(run.logic)
    changes = sorted(run.word_changes)
    for cycle, value in changes:
        if not FCW_MIN <= value <= FCW_MAX:
            raise ModelError(f"word {value} at cycle {cycle} is outside {FCW_MIN} to {FCW_MAX}")
    fine_lock = run.fine + run.fraction / FRACTION_ONE if run.fine_lock is None else run.fine_lock
    coarse_lock = run.coarse if run.coarse_lock is None else run.coarse_lock
    fcw_lock = run.fcw if run.fcw_lock is None else run.fcw_lock
    vp = p["v_ref"] if run.vp is None else run.vp
    lms_off = run.cycles if run.lms_off is None else run.lms_off

    noise = run.noise
    white_step, flicker_factor, flicker_drive = oscillator_noise(p)
    if not noise.oscillator:
        white_step, flicker_drive = 0.0, np.zeros_like(flicker_drive)
    pump_charge = math.sqrt(p["icp_noise"] / 2 * p["pulse_extra"]) if noise.pump else 0.0

    result = Result(
        error=np.empty(run.cycles), output=np.empty(run.cycles), fine=np.empty(run.cycles, np.int64),
        gain=np.empty(run.cycles, np.int64), code=np.empty(run.cycles, np.int64),
        at_limit=np.empty(run.cycles, np.int64),
    )
    _loop(
        run.cycles, run.seed,
        run.fcw, np.array([c for c, _ in changes], np.int64), np.array([w for _, w in changes], np.int64),
        run.fine, run.fraction, run.gain, *run.logic, run.phase_error, vp - p["v_ref"],
        fcw_lock, fine_lock, float(run.coarse - coarse_lock),
        run.lms_on, lms_off, run.hold_cycles,
        run.step_cycle, run.phase_step, run.frequency_step, run.modulation, run.modulation_hz, run.ripple_phase,
        p["kvp"], p["fine_lsb"], p["coarse_step"], p["icp_up"], p["icp_dn"], p["r_prop"], p["c_prop"],
        p["pulse_extra"], p["pump_offset"], p["pump_slope"], p["pump_area"], p["pump_area_slope"], p["t_sample"],
        p["dtc_lsb"], p["dtc_inl_codes"], p["dtc_inl"], p["adc_lsb"], p["adc_offset"], p["ripple_sample"],
        p["adc_noise"] if noise.adc else 0.0, p["dtc_jitter"] if noise.dtc else 0.0,
        p["ref_jitter"] if noise.reference else 0.0, p["pfd_jitter"] if noise.detector else 0.0,
        pump_charge, white_step, flicker_factor, flicker_drive,
        result.error, result.output, result.fine, result.gain, result.code, result.at_limit,
    )
    return result


@njit(cache=False)
def _pulse_value(current, resistance, tau, start, time):
    # vp deviation at time from a current step switched on at start, into R to vref and C
    if time <= start:
        return 0.0
    return current * resistance * (1.0 - math.exp(-(time - start) / tau))


@njit(cache=False)
def _pulse_area(current, resistance, tau, start, time):
    # integral of _pulse_value from start to time
    if time <= start:
        return 0.0
    span = time - start
    return current * resistance * (span - tau * (1.0 - math.exp(-span / tau)))


@njit(cache=False)
def _loop(
    cycles, seed,
    fcw, change_cycles, change_words,
    fine_preset, fraction_preset, gain_preset, residue_start, lfsr_start, gap_start, pending_start, phase_error, vp_offset,
    fcw_lock, fine_lock, coarse_offset,
    lms_on, lms_off, hold_cycles,
    step_cycle, phase_step, frequency_step, modulation, modulation_hz, ripple_phase,
    kvp, fine_lsb, coarse_step, icp_up, icp_dn, r_prop, c_prop,
    pulse_extra, pump_offset, pump_slope, pump_area, pump_area_slope, t_sample, dtc_lsb, inl_codes, inl_values,
    adc_lsb, adc_offset, ripple_sample,
    adc_noise, dtc_jitter, ref_jitter, pfd_jitter,
    pump_charge, white_step, flicker_factor, flicker_drive,
    error_out, output_out, fine_out, gain_out, code_out, at_limit_out,
):
    np.random.seed(seed)
    period = 1.0 / 150e6
    tau = r_prop * c_prop
    decay = math.exp(-period / tau)
    flicker = np.zeros(len(flicker_factor))
    next_change = 0

    # modulator and DTC pipeline
    residue = residue_start
    gain_pipe = np.full(4, gain_preset, np.int64)

    # converter sequencer; a conversion from before the start holds vp's start level
    lfsr, gap = lfsr_start, gap_start
    sample = 0
    code = 32
    code_valid = 0
    pending_code = min(max(math.floor((vp_offset + adc_offset) / adc_lsb + 32.5), 0), 63)
    pending_edge = pending_start

    # integral path
    history0 = history1 = history2 = 32
    code_sum = 128
    sum_valid = 0
    primed = 0
    acquire = 1
    integral_step = 0
    update = 0
    integral = (fine_preset << 18) | (fraction_preset << 2)
    integral_top = (1 << 26) - 1
    dither = 0
    fine = fine_preset

    # LMS
    residue_paired = 0
    centred = 0
    deviation = 0
    product = 0
    stage0 = 0
    stage1 = 0
    lms = gain_preset << 12
    lms_lower = 6144 << 12
    lms_upper = (16383 << 12) | 0xFFF
    at_limit = 0

    # vp deviation from vref, and the oscillator phase against the word's running count in cycles
    x = vp_offset
    phase = 0.0
    first = True

    for k in range(cycles):
        while next_change < len(change_cycles) and change_cycles[next_change] <= k:
            fcw = change_words[next_change]
            next_change += 1
            # the sequencer re-arms the acquisition gear on a new word
            acquire = 1
            primed = 0
        fraction = fcw & 0xFFFF
        f_word = fcw * 150e6 / 65536.0

        # modulator: the divider edge of this cycle is early by residue oscillator periods
        residue = (residue + fraction) & 0xFFFF

        # reference-domain registers, all from their values before this edge
        sampled_now = sample == 1
        new_code_valid = 0
        new_code = code
        if pending_edge == k:
            new_code = pending_code
            new_code_valid = 1
            pending_edge = -1
        if gap == 0:
            new_sample = 1
            new_gap = 7 + (lfsr & 1)
            feedback = ((lfsr >> 15) ^ (lfsr >> 13) ^ (lfsr >> 12) ^ (lfsr >> 10)) & 1
            new_lfsr = ((lfsr << 1) & 0xFFFF) | feedback
        else:
            new_sample = 0
            new_gap = gap - 1
            new_lfsr = lfsr

        # the first conversion after reset fills the whole history
        new_history0, new_history1, new_history2, new_code_sum = history0, history1, history2, code_sum
        new_primed = primed
        if code_valid == 1 and primed == 0:
            new_history0, new_history1, new_history2 = code, code, code
            new_code_sum = 4 * code
            new_primed = 1
        elif code_valid == 1:
            new_history0, new_history1, new_history2 = code, history0, history1
            new_code_sum = code + history0 + history1 + history2
        new_sum_valid = code_valid

        # the raised gain only while the average sits at an end of the window
        new_step, new_acquire = integral_step, acquire
        if sum_valid == 1:
            in_window = 4 <= code_sum <= 251
            new_step = (code_sum - 128) << (14 if acquire == 1 and not in_window else 9)
            if in_window:
                new_acquire = 0
        new_update = sum_valid
        new_integral = integral
        if update == 1:
            total = integral - integral_step
            new_integral = 0 if total < 0 else (integral_top if total > integral_top else total)
        dither_sum = dither + ((integral >> 2) & 0xFFFF)
        fine_sum = (integral >> 18) + (dither_sum >> 16)
        new_dither = dither_sum & 0xFFFF
        new_fine = 255 if fine_sum > 255 else fine_sum

        # The residue taken on the falling edge while sample is high belongs to this cycle's feedback edge.
        new_residue_paired = (residue >> 8) if sample == 1 else residue_paired
        new_centred = (residue_paired - 128) if code_valid == 1 else centred
        new_deviation = (history0 * 4 - code_sum) if sum_valid == 1 else deviation
        new_product = deviation * centred
        new_lms = lms
        new_at_limit = at_limit
        if stage1 == 1 and lms_on <= k < lms_off:
            candidate = lms - (product << 8)
            if candidate < lms_lower:
                new_lms, new_at_limit = lms_lower, 1
            elif candidate > lms_upper:
                new_lms, new_at_limit = lms_upper, 1
            else:
                new_lms, new_at_limit = candidate, 0

        lfsr, gap, sample, code, code_valid = new_lfsr, new_gap, new_sample, new_code, new_code_valid
        history0, history1, history2, code_sum, sum_valid = new_history0, new_history1, new_history2, new_code_sum, new_sum_valid
        primed = new_primed
        integral_step, acquire, update, integral = new_step, new_acquire, new_update, new_integral
        dither, fine = new_dither, new_fine
        residue_paired, centred, deviation, product = new_residue_paired, new_centred, new_deviation, new_product
        stage1, stage0 = stage0, new_update
        lms, at_limit = new_lms, new_at_limit

        # The gain launched on this cycle's falling edge reaches the DTC code four feedback edges on.
        gain = gain_pipe[k & 3]
        gain_pipe[k & 3] = lms >> 12

        # DTC code as the logic rounds it, and the delay with INL
        rounded = ((gain * (residue >> 4)) >> 17) + 1
        dtc_code = 255 if rounded >= 512 else rounded >> 1
        delay = dtc_code * dtc_lsb + np.interp(float(dtc_code), inl_codes, inl_values)
        if dtc_jitter > 0.0:
            delay += dtc_jitter * np.random.normal()

        # reference edge, relative to k periods
        reference = 0.0
        if k >= step_cycle:
            reference += phase_step
        if modulation != 0.0:
            reference += modulation * math.sin(2.0 * math.pi * modulation_hz * k * period)
        if ref_jitter > 0.0:
            reference += ref_jitter * np.random.normal()

        # The first cycle places the oscillator so that the detector sees the given error.
        if first:
            phase = f_word * (delay - reference - phase_error) - residue / 65536.0
            first = False

        # timing error at the detector, feedback minus reference
        error = (-residue / 65536.0 - phase) / f_word + delay - reference
        if pfd_jitter > 0.0:
            error += pfd_jitter * np.random.normal()
        feedback_edge = reference + error

        # Pump: up from the reference edge and down from the feedback edge, both until the reset ends
        # pulse_extra after the later edge. Noise and the pump's charge beyond these pulses, which is
        # an offset and a part that follows the error, flow while both are on.
        values_at_end = 0.0
        area = 0.0
        at_sample = 0.0
        sample_time = reference + t_sample
        if k >= hold_cycles:
            reset = max(reference, feedback_edge) + pulse_extra
            noise_current = 0.0
            if pump_charge > 0.0:
                noise_current = pump_charge * np.random.normal() / pulse_extra
            both_on = noise_current + (pump_offset + pump_slope * error) / pulse_extra
            for current, start in ((icp_up, reference), (-icp_up, reset), (-icp_dn, feedback_edge), (icp_dn, reset),
                                   (both_on, reset - pulse_extra), (-both_on, reset)):
                values_at_end += _pulse_value(current, r_prop, tau, start, period)
                area += _pulse_area(current, r_prop, tau, start, period)
                at_sample += _pulse_value(current, r_prop, tau, start, sample_time)
            # The switches' kicks leave little charge, but the oscillator follows vp through them.
            area += pump_area + pump_area_slope * error

        # converter sample, with the ripple at twice the oscillator frequency locked to the oscillator phase
        if sampled_now:
            cycles_at_sample = residue / 65536.0 + phase + f_word * sample_time
            v = x * math.exp(-sample_time / tau) + at_sample + adc_offset
            v += ripple_sample * math.sin(4.0 * math.pi * cycles_at_sample + ripple_phase)
            if adc_noise > 0.0:
                v += adc_noise * np.random.normal()
            level = math.floor(v / adc_lsb + 32.5)
            pending_code = 0 if level < 0 else (63 if level > 63 else int(level))
            pending_edge = k + 7
            code_out[k] = pending_code
        else:
            code_out[k] = -1

        # The outputs are the oscillator divided by 2, so their edges carry the oscillator's time error,
        # and a time error t is 2 pi f_out t of output phase, half the oscillator's.
        error_out[k] = error
        output_out[k] = -phase / f_word
        fine_out[k] = fine
        gain_out[k] = gain
        at_limit_out[k] = at_limit

        # oscillator over the cycle
        offset_hz = (fcw_lock - fcw) * 150e6 / 65536.0 - fine_lsb * (fine - fine_lock) - coarse_step * coarse_offset
        if k >= step_cycle:
            offset_hz += frequency_step
        for i in range(len(flicker)):
            flicker[i] = flicker_factor[i] * flicker[i] + flicker_drive[i] * np.random.normal()
            offset_hz += flicker[i]
        area += x * tau * (1.0 - decay)
        phase += offset_hz * period + kvp * area
        if white_step > 0.0:
            phase += white_step * np.random.normal()
        x = x * decay + values_at_end


def phase_error_response(params, *, phase_error, fine, fraction, coarse, gain, fcw, cycles,
                         step_cycle=0, phase_step=0.0, frequency_step=0.0, fine_lock=None, coarse_lock=None,
                         fcw_lock=None, vp=None, hold_cycles=0, logic=(0, LFSR_SEED, 0, -1), noise=False, seed=1):
    """Per-cycle phase error at the detector (fb minus ref, s) from a start state, for the comparison
    with the transistor loop. A phase step delays the reference edges, a frequency step raises the
    oscillator's free-running frequency, both from step_cycle on. The LMS runs from the start."""
    run = Run(
        cycles=cycles, fcw=fcw, fine=fine, fraction=fraction, coarse=coarse, gain=gain, phase_error=phase_error,
        vp=vp, fcw_lock=fcw_lock, fine_lock=fine_lock, coarse_lock=coarse_lock, hold_cycles=hold_cycles,
        step_cycle=step_cycle, phase_step=phase_step, frequency_step=frequency_step, logic=tuple(logic),
        noise=Noise() if noise else Noise.off(), seed=seed,
    )
    return simulate(params, run).error


def check_logic(logic):
    """The logic's start state (residue, LFSR, gap, pending conversion); a state the logic cannot reach raises."""
    try:
        residue, lfsr, gap, pending = (int(value) for value in logic)
    except (TypeError, ValueError) as error:
        raise ModelError(f"logic start state {logic!r} is not four integers") from error
    # the converter finishes a conversion before it samples again
    if not (0 <= residue < FRACTION_ONE and 0 < lfsr < 1 << 16 and 0 <= gap <= 8 and -1 <= pending <= gap + 1):
        raise ModelError(f"logic start residue {residue}, LFSR {lfsr:#x}, gap {gap} or pending conversion at "
                         f"{pending} outside their registers")


def dtc_code(gain, residue):
    """DTC code as the logic rounds gain times residue, for arrays or scalars."""
    rounded = ((np.asarray(gain, dtype=np.int64) * (np.asarray(residue, dtype=np.int64) >> 4)) >> 17) + 1
    return np.where(rounded >= 512, 255, rounded >> 1)


def lfsr_step(lfsr):
    """The converter sequencer's LFSR after one conversion."""
    feedback = ((lfsr >> 15) ^ (lfsr >> 13) ^ (lfsr >> 12) ^ (lfsr >> 10)) & 1
    return ((lfsr << 1) & 0xFFFF) | feedback
