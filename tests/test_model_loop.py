import importlib.util
import json
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from model import figures
from model import loop
from model import measure

ROOT = Path(__file__).resolve().parents[1]


def plan_parameters():
    with open(ROOT / "tests/cases/model_params_plan.json") as handle:
        params = json.load(handle)
    params.pop("_note")
    return params


def lms_run(module, params, ratio, preset_ratio, cycles=45000):
    fcw = module.word(ratio)
    ideal = module.ideal_gain(params, fcw)
    run = module.Run(cycles=cycles, fcw=fcw, gain=int(round(ideal * preset_ratio)), lms_on=1500, seed=5)
    result = module.simulate(params, run)
    return result, result.gain[-cycles // 5:].mean() / ideal - 1


@pytest.mark.parametrize("fraction", [1 / 4, 3 / 8, 1 / 2])
@pytest.mark.parametrize("preset", [1.2, 0.8])
def test_lms_converges_from_20_percent(fraction, preset):
    result, error = lms_run(loop, plan_parameters(), 29 + fraction, preset)
    assert not result.at_limit.any()
    assert abs(error) < 0.015


def load_patched(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    shutil.copy(ROOT / "model/loop.py", copy / "model/loop.py")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(ROOT / patch)], check=True, capture_output=True, text=True)
    assert "fuzz" not in applied.stdout and "offset" not in applied.stdout, applied.stdout
    spec = importlib.util.spec_from_file_location("patched_loop", copy / "model/loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_planted_lms_sign_flip_diverges(tmp_path):
    patched = load_patched(tmp_path, "tests/faults/model_lms_sign_flip.patch")
    result, error = lms_run(patched, plan_parameters(), 29.375, 1.2, cycles=15000)
    assert result.at_limit.any() or abs(error) > 0.1


def test_missing_key_is_an_error():
    params = plan_parameters()
    del params["kvp"]
    with pytest.raises(loop.ModelError, match="kvp"):
        loop.check_parameters(params)


@pytest.mark.parametrize("key, value", [
    ("icp_up", float("nan")), ("r_prop", -1.0), ("dtc_inl", [0.0, 1e-12]), ("osc_pn_1mhz", 3.0), ("kvp", "fast"),
])
def test_bad_values_are_errors(key, value):
    params = plan_parameters()
    params[key] = value
    with pytest.raises(loop.ModelError):
        loop.check_parameters(params)


def test_unknown_key_is_an_error():
    params = plan_parameters()
    params["kvp_typo"] = 1.0
    with pytest.raises(loop.ModelError, match="kvp_typo"):
        loop.check_parameters(params)


def test_word_out_of_range_is_an_error():
    with pytest.raises(loop.ModelError):
        loop.simulate(plan_parameters(), loop.Run(cycles=10, fcw=loop.FCW_MAX + 1))


def response(**changes):
    params = plan_parameters()
    fcw = loop.word(29.7)
    settings = dict(phase_error=0.0, fine=128, fraction=0, coarse=14, gain=loop.ideal_gain(params, fcw),
                    fcw=fcw, cycles=600)
    settings.update(changes)
    return loop.phase_error_response(params, **settings)


@pytest.mark.parametrize("start", [30e-12, -30e-12])
def test_start_error_is_seen_and_pulled_in(start):
    error = response(phase_error=start)
    assert error[0] == pytest.approx(start, abs=0.5e-12)
    # the proportional path alone takes about 8% a cycle
    assert 0.55 < error[5] / start < 0.85
    assert abs(error[-100:].mean()) < 1e-12


def test_late_reference_reads_as_early_feedback():
    error = response(step_cycle=200, phase_step=20e-12)
    assert error[200] == pytest.approx(-20e-12, abs=2e-12)
    assert abs(error[-100:].mean()) < 1e-12


def test_faster_oscillator_reads_as_early_feedback():
    error = response(step_cycle=200, frequency_step=1e6, cycles=3000)
    # one cycle at 1 MHz more gains 1e6 / f_osc of a reference period
    expected = -1e6 / (29.7 * 150e6) / 150e6
    assert error[201] - error[200] == pytest.approx(expected, rel=0.3)
    assert error[220] < -5e-12
    assert abs(error[-200:].mean()) < 1e-12


def test_helper_words():
    assert figures.helper_word(loop.word(29 + 2 ** -9)) == loop.word(29 + 2 ** -9) + 4096
    assert figures.helper_word(loop.word(30 - 2 ** -9)) == loop.word(30 - 2 ** -9) - 4096
    assert figures.helper_word(loop.word(29.375)) is None
    assert figures.helper_word(loop.word(29.0)) is None


def test_two_milliseconds_run_fast():
    params = plan_parameters()
    loop.simulate(params, loop.Run(cycles=100, fcw=loop.word(29.375)))
    started = time.process_time()
    loop.simulate(params, loop.Run(cycles=300000, fcw=loop.word(29.375)))
    assert time.process_time() - started < 10


def test_plain_lms_stalls_near_an_integer_word():
    # The loop tracks the slow residue sawtooth and the gradient is lost, which the helper word avoids.
    params = plan_parameters()
    _, error = lms_run(loop, params, 29 + 2 ** -9, 1.2, cycles=150000)
    assert error > 0.05


@pytest.mark.parametrize("ratio", [29 + 2 ** -9, 30 - 2 ** -9])
def test_helper_word_calibrates_near_an_integer_word(ratio):
    params = plan_parameters()
    helper = figures.helper_word(loop.word(ratio))
    preset = int(round(loop.ideal_gain(params, helper) * 1.2))
    result, first = figures.calibrated_run(params, loop.word(ratio), gain=preset)
    held = result.gain[first:]
    assert np.all(held == held[0])
    assert abs(held[0] / loop.ideal_gain(params, helper) - 1) < 0.015


def test_ripple_at_the_sample_biases_the_gain_both_ways():
    # 3 mV of ripple correlates with the residue by 3 mV / (4 pi) at the worst phase, against about
    # 10 mV for each unit of gain error, so the gain settles a few percent off, with the phase's sign.
    params = dict(plan_parameters(), ripple_sample=3e-3)
    fcw = loop.word(29.25)
    ideal = loop.ideal_gain(params, fcw)
    errors = []
    for phase in (0.5 * np.pi, 1.5 * np.pi):
        result = loop.simulate(params, loop.Run(cycles=60000, fcw=fcw, gain=ideal, lms_on=1500, ripple_phase=phase, seed=5))
        errors.append(result.gain[-20000:].mean() / ideal - 1)
    assert errors[0] < -0.015
    assert errors[1] > 0.015


def test_free_running_oscillator_noise_at_the_outputs():
    # A pump of 1 fA and a converter step of 10 V leave the oscillator free-running. At the outputs the
    # phase noise is the oscillator's less 6 dB.
    params = dict(plan_parameters(), icp_up=1e-15, icp_dn=1e-15, adc_lsb=10.0)
    fcw = loop.word(29.375)
    run = loop.Run(cycles=600000, fcw=fcw, lms_off=0, noise=loop.Noise.only("oscillator"), seed=3)
    output = loop.simulate(params, run).output
    frequencies, psd = measure.time_error_psd(output, loop.REFERENCE_HZ)
    carrier = fcw * loop.REFERENCE_HZ / loop.FRACTION_ONE / 2
    for offset in (50e3, 10e6):
        band = (frequencies > 0.9 * offset) & (frequencies < 1.1 * offset)
        level = 10 * np.log10((2 * np.pi * carrier) ** 2 * psd[band].mean() / 2)
        expected = (params["osc_pn_1mhz"] - 20 * np.log10(offset / 1e6) - 6.02
                    + 10 * np.log10(1 + params["osc_flicker_corner"] / offset))
        assert level == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("preset", [{"fine": 256}, {"fraction": -1}, {"gain": loop.GAIN_MAX + 1}])
def test_presets_outside_their_registers_are_errors(preset):
    with pytest.raises(loop.ModelError):
        loop.simulate(plan_parameters(), loop.Run(cycles=10, fcw=loop.word(29.5), **preset))


def test_ripple_reaches_the_codes_with_its_amplitude():
    # With the LMS held, the codes' correlation with the residue over two ripple phases a quarter turn
    # apart gives the ripple's amplitude over 4 pi, whatever its phase against the residue.
    params = dict(plan_parameters(), ripple_sample=3e-3)
    fcw = loop.word(29.318)
    residues = ((np.arange(1, 90001) * (fcw % loop.FRACTION_ONE)) % loop.FRACTION_ONE) / loop.FRACTION_ONE
    correlations = []
    for ripple, phase in ((0.0, 0.0), (3e-3, 0.0), (3e-3, 0.5 * np.pi)):
        run = loop.Run(cycles=90000, fcw=fcw, gain=loop.ideal_gain(params, fcw), lms_off=0, ripple_phase=phase,
                       noise=loop.Noise.only("adc"), seed=9)
        codes = loop.simulate(dict(params, ripple_sample=ripple), run).code
        sampled = codes >= 0
        correlations.append(measure.residue_correlation(codes[sampled] * params["adc_lsb"], residues[sampled]))
    baseline, first, second = correlations
    amplitude = 4 * np.pi * np.hypot(first - baseline, second - baseline)
    assert amplitude == pytest.approx(3e-3, rel=0.1)


@pytest.mark.parametrize("charge", [2e-15, -2e-15])
def test_pump_offset_charge_moves_the_settled_error_against_it(charge):
    params = plan_parameters()
    fcw = loop.word(29.7)
    settings = dict(phase_error=0.0, fine=128, fraction=0, coarse=14, gain=loop.ideal_gain(params, fcw),
                    fcw=fcw, cycles=600)
    plain = loop.phase_error_response(params, **settings)
    offset = loop.phase_error_response({**params, "pump_offset": charge}, **settings)
    shift = offset[-100:].mean() - plain[-100:].mean()
    # extra up charge is balanced by an earlier feedback edge, about a charge's worth of pump time
    assert shift == pytest.approx(-charge / params["icp_up"], rel=0.25)


def test_pump_offset_that_is_not_a_number_is_an_error():
    with pytest.raises(loop.ModelError, match="pump_offset"):
        loop.check_parameters({**plan_parameters(), "pump_offset": "none"})


def test_pump_slope_weakens_the_pull_on_a_start_error():
    params = plan_parameters()
    plain = response(phase_error=30e-12)
    # a slope of minus a quarter of the up current leaves three quarters of the pump's pull
    weak = loop.phase_error_response({**params, "pump_slope": -0.25 * params["icp_up"]}, phase_error=30e-12,
                                     fine=128, fraction=0, coarse=14, gain=loop.ideal_gain(params, loop.word(29.7)),
                                     fcw=loop.word(29.7), cycles=600)
    assert 1 - weak[5] / 30e-12 == pytest.approx(0.75 * (1 - plain[5] / 30e-12), rel=0.15)
    assert abs(weak[-100:].mean()) < 1e-12


def test_dtc_code_and_lfsr_known_answers():
    # gain 2^14 (256 LSB a period) times half a period is code 128
    assert loop.dtc_code(16384, 0x8000) == 128
    assert loop.dtc_code(16383, 0xFFFF) == 255
    assert loop.dtc_code(8192, 0x1000).tolist() == 8
    assert loop.lfsr_step(0xACE1) == 0x59C3
    assert loop.lfsr_step(0x8000) == 0x0001


def start_run(**changes):
    params = plan_parameters()
    fcw = loop.word(29.7)
    settings = dict(cycles=40, fcw=fcw, fine=128, fraction=0, coarse=14, gain=loop.ideal_gain(params, fcw),
                    noise=loop.Noise.off())
    settings.update(changes)
    return loop.simulate(params, loop.Run(**settings))


def test_logic_start_defaults_are_the_reset_state():
    plain = start_run()
    stated = start_run(logic=(0, loop.LFSR_SEED, 0, -1))
    assert np.array_equal(plain.error, stated.error) and np.array_equal(plain.code, stated.code)


def test_logic_start_moves_the_conversions_and_the_residue():
    result = start_run(logic=(0, loop.lfsr_step(loop.LFSR_SEED), 4, -1))
    assert np.nonzero(start_run().code >= 0)[0][:3].tolist() == [1, 10, 19]
    # the stepped LFSR gives the gaps of the second conversion on
    assert np.nonzero(result.code >= 0)[0][:3].tolist() == [5, 14, 23]
    # With the DTC gain 20% low, a fifth of each residue is left in the error, so the error follows the
    # residue that the start state gives.
    fraction = loop.word(29.7) & 0xFFFF
    cycles = np.arange(1, 31)
    gain = int(0.8 * loop.ideal_gain(plan_parameters(), loop.word(29.7)))
    for steps in (0, 2):
        error = start_run(logic=((steps * fraction) & 0xFFFF, loop.LFSR_SEED, 0, -1), cycles=30, gain=gain).error
        own = np.corrcoef(error, ((cycles + steps) * fraction) & 0xFFFF)[0, 1]
        other = np.corrcoef(error, ((cycles + 2 - steps) * fraction) & 0xFFFF)[0, 1]
        assert abs(own) > 0.8 and abs(other) < 0.5


@pytest.mark.parametrize("offset, sign", [(40e-3, -1), (-40e-3, 1)])
def test_pending_conversion_of_the_start_level_reaches_the_integral(offset, sign):
    # A start level at an end of the converter's range engages the acquisition gear (8 fine LSB a
    # step). A high code is a slow oscillator, so the integral lowers the fine code.
    plain = start_run(vp=0.6 + offset, logic=(0, loop.LFSR_SEED, 4, -1))
    pending = start_run(vp=0.6 + offset, logic=(0, loop.LFSR_SEED, 4, 2))
    assert np.all(plain.fine[:9] == 128)
    assert sign * (pending.fine[8] - 128) == pytest.approx(8, abs=1)


@pytest.mark.parametrize("logic", [(1 << 16, 0xACE1, 0, -1), (0, 0, 0, -1), (0, 0xACE1, 9, -1),
                                   (0, 0xACE1, 0, -2), (0, 0xACE1, 4, 6), (0, 0xACE1, 4), ("none", 0xACE1, 0, -1)])
def test_logic_start_outside_its_registers_is_an_error(logic):
    with pytest.raises(loop.ModelError):
        start_run(logic=logic)


@pytest.mark.parametrize("kick", [-10e-12, 10e-12])
def test_pump_area_moves_the_oscillator_by_kvp_times_its_area(kick):
    # A positive area speeds the oscillator, so the next feedback edge comes kvp times the area cycles early.
    params = plan_parameters()
    fcw = loop.word(29.7)
    settings = dict(phase_error=0.0, fine=128, fraction=0, coarse=14, gain=loop.ideal_gain(params, fcw), fcw=fcw,
                    cycles=3)
    plain = loop.phase_error_response(params, **settings)
    kicked = loop.phase_error_response({**params, "pump_area": kick}, **settings)
    assert kicked[1] - plain[1] == pytest.approx(-params["kvp"] * kick / (fcw * 150e6 / 65536), rel=1e-6)
    sloped = loop.phase_error_response({**params, "pump_area_slope": kick / 10e-12}, **{**settings, "phase_error": 10e-12})
    shifted = loop.phase_error_response(params, **{**settings, "phase_error": 10e-12})
    assert sloped[1] - shifted[1] == pytest.approx(-params["kvp"] * kick / (fcw * 150e6 / 65536), rel=1e-3)


def test_pump_area_slope_that_is_not_a_number_is_an_error():
    with pytest.raises(loop.ModelError, match="pump_area_slope"):
        loop.check_parameters({**plan_parameters(), "pump_area_slope": "none"})
