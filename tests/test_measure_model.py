import numpy as np
import pytest
from scipy import signal

from model import measure

RATE = 150e6
CARRIER = 2.2e9


def tone_amplitude(dbc):
    # time-error amplitude of a single-sideband level on the carrier
    return 2 * 10 ** (dbc / 20) / (2 * np.pi * CARRIER)


def tone(frequency, amplitude, length=1 << 18, noise=0.0, seed=1):
    k = np.arange(length)
    values = amplitude * np.sin(2 * np.pi * frequency / RATE * k + 0.3)
    return values + noise * np.random.default_rng(seed).standard_normal(length)


def test_minus_40_dbc_tone_reads_within_0p2_db():
    values = tone(1.234567e6, tone_amplitude(-40), noise=0.2e-12)
    frequency, level = measure.spur_dbc(values, RATE, CARRIER, 100e3, 75e6)
    assert frequency == pytest.approx(1.234567e6, abs=2 * RATE / len(values))
    assert level == pytest.approx(-40, abs=0.2)


def test_twice_the_amplitude_reads_6_db_higher():
    _, single = measure.spur_dbc(tone(3.3e6, tone_amplitude(-40)), RATE, CARRIER, 100e3, 75e6)
    _, double = measure.spur_dbc(tone(3.3e6, 2 * tone_amplitude(-40)), RATE, CARRIER, 100e3, 75e6)
    assert double - single == pytest.approx(6.02, abs=0.1)
    assert abs(double + 40) > 5


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_largest_of_two_tones_in_either_order(order):
    levels = {1: -50.0, 2: -44.0}
    frequencies = {1: 2.1e6, 2: 17.7e6}
    first, second = order
    values = tone(frequencies[first], tone_amplitude(levels[first])) + tone(frequencies[second], tone_amplitude(levels[second]))
    frequency, level = measure.spur_dbc(values, RATE, CARRIER, 100e3, 75e6)
    assert frequency == pytest.approx(17.7e6, abs=2 * RATE / len(values))
    assert level == pytest.approx(-44, abs=0.2)


def test_tone_below_band_is_not_reported():
    values = tone(50e3, tone_amplitude(-30)) + tone(5e6, tone_amplitude(-60))
    frequency, level = measure.spur_dbc(values, RATE, CARRIER, 1e6, 75e6)
    assert frequency == pytest.approx(5e6, abs=2 * RATE / len(values))
    assert level == pytest.approx(-60, abs=0.3)


def test_white_time_error_integrates_to_its_share_of_the_band():
    sigma = 1e-12
    values = sigma * np.random.default_rng(2).standard_normal(1 << 20)
    frequencies, psd = measure.time_error_psd(values, RATE)
    jitter = measure.integrated_jitter(frequencies, psd, 10e3, 75e6)
    assert jitter == pytest.approx(sigma, rel=0.02)
    half = measure.integrated_jitter(frequencies, psd, 10e3, 37.5e6)
    assert half == pytest.approx(sigma / np.sqrt(2), rel=0.02)


def test_integrated_jitter_of_a_known_spectrum():
    # S = A / f^2 gives A (1/low - 1/high)
    frequencies = np.logspace(3, 8, 20001)
    psd = 1e-18 / frequencies ** 2
    expected = np.sqrt(1e-18 * (1 / 10e3 - 1 / 75e6))
    assert measure.integrated_jitter(frequencies, psd, 10e3, 75e6) == pytest.approx(expected, rel=1e-3)


def test_integrated_jitter_needs_the_band_covered():
    frequencies = np.linspace(20e3, 75e6, 100)
    with pytest.raises(measure.MeasureError):
        measure.integrated_jitter(frequencies, np.ones(100), 10e3, 75e6)


def second_order(zeta, natural_hz=1e6):
    omega = 2 * np.pi * natural_hz
    return signal.lti([2 * zeta * omega, omega ** 2], [1, 2 * zeta * omega, omega ** 2])


@pytest.mark.parametrize("zeta, expected", [(0.707, 2.1), (1.41, 0.72)])
def test_peaking_of_second_order_loops(zeta, expected):
    system = second_order(zeta)
    frequencies = np.logspace(5, 7.3, 40)
    gains = []
    for frequency in frequencies:
        cycles = max(6000, int(8 * RATE / frequency))
        time = np.arange(cycles + 3000) / RATE
        stimulus = 1e-11 * np.sin(2 * np.pi * frequency * time)
        _, response, _ = signal.lsim(system, stimulus, time)
        gains.append(abs(measure.tone_response(stimulus[3000:], response[3000:], RATE, frequency)))
    assert measure.peaking_db(frequencies, np.array(gains)) == pytest.approx(expected, abs=0.1)


def test_bandwidth_of_a_second_order_loop():
    zeta, natural = 0.707, 1e6
    frequencies = np.logspace(5, 7.5, 200)
    _, response = signal.freqresp(second_order(zeta, natural), 2 * np.pi * frequencies)
    expected = natural * np.sqrt(1 + 2 * zeta ** 2 + np.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    assert measure.bandwidth_hz(frequencies, np.abs(response)) == pytest.approx(expected, rel=0.01)


def test_bandwidth_needs_the_fall():
    frequencies = np.logspace(5, 6, 10)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_hz(frequencies, np.ones(10))


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    tau = 1e-6
    times = np.arange(20000) * 1e-9
    values = 100 * (1 + sign * 0.2 * np.exp(-times / tau))
    # inside 1% once 0.2 exp(-t / tau) falls below 0.01
    assert measure.settle_time(times, values) == pytest.approx(tau * np.log(20), rel=0.01)


def test_settle_time_needs_a_settled_tail():
    times = np.arange(1000) * 1e-9
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, 1 + 0.1 * np.sin(2 * np.pi * times / 50e-9))


@pytest.mark.parametrize("broken", [
    np.ones(10),
    np.concatenate((np.ones(5000), [np.nan], np.ones(5000))),
    np.ones((100, 100)),
    ["a"] * 5000,
    [],
])
def test_truncated_or_garbled_records_fail(broken):
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(broken, RATE, CARRIER, 100e3, 75e6)


def test_record_too_short_for_the_lowest_tone_fails():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(tone(1e6, 1e-13, length=1 << 14), RATE, CARRIER, 100e3, 75e6)


def test_response_lengths_must_agree():
    with pytest.raises(measure.MeasureError):
        measure.tone_response(np.ones(5000), np.ones(4999), RATE, 1e6)


def test_converged_error():
    values = np.concatenate((np.full(800, 120.0), np.full(200, 101.0)))
    assert measure.converged_error(values, 100.0) == pytest.approx(0.01)


def test_one_picosecond_tone_on_2p2_ghz():
    # beta = 2 pi 2.2 GHz 1 ps = 0.01382, and the sideband is beta / 2
    assert measure.time_error_to_dbc(1e-12, 2.2e9) == pytest.approx(-43.21, abs=0.01)


@pytest.mark.parametrize("phase, expected", [(0.0, -1.4e-3 / (4 * np.pi)), (np.pi, 1.4e-3 / (4 * np.pi))])
def test_residue_correlation_of_a_ripple(phase, expected):
    residues = np.random.default_rng(4).random(200000)
    values = 1.4e-3 * np.sin(4 * np.pi * residues + phase) + 0.6
    assert measure.residue_correlation(values, residues) == pytest.approx(expected, rel=0.03)


def test_residue_correlation_needs_fractions():
    with pytest.raises(measure.MeasureError):
        measure.residue_correlation(np.ones(100), np.linspace(0, 2, 100))


def test_a_record_that_never_settles_is_its_own_error():
    times = np.arange(2000) * 1e-9
    with pytest.raises(measure.NotSettled):
        measure.settle_time(times, 1 + 0.1 * np.sin(2 * np.pi * times / 50e-9))
    with pytest.raises(measure.MeasureError) as raised:
        measure.settle_time(times, np.zeros_like(times))
    assert not isinstance(raised.value, measure.NotSettled)
