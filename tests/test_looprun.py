import math

import numpy as np
import pytest

from model import lockmeasure, looprun

VDD = 1.2
PERIOD = looprun.PERIOD
FIT = looprun.Fit(4.455e9, 27e6, 0.4e6, 100e6)


def square(times, edges, width=3e-9, ramp=20e-12):
    points, levels = [0.0], [0.0]
    for edge in edges:
        points += [edge - ramp / 2, edge + ramp / 2, edge + width - ramp / 2, edge + width + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(times, points, levels)


def loop_wave(errors, release=50e-9, cycles=None):
    """Reference edges a period apart from 1 ns, feedback edges the given errors later, hold falling at release.

    The errors start at the first reference edge after the release, and the last one holds to the end."""
    cycles = len(errors) if cycles is None else cycles
    ref_edges = 1e-9 + PERIOD * np.arange(cycles)
    first = int(np.searchsorted(ref_edges, release))
    late = np.zeros(cycles)
    count = min(len(errors), cycles - first)
    late[first:first + count] = errors[:count]
    late[first + count:] = errors[count - 1]
    times = np.arange(0, ref_edges[-1] + 4e-9, 5e-12)
    hold = np.where(times < release, VDD, 0.0)
    wave = {"time": times, "v(ref)": square(times, ref_edges), "v(fb)": square(times, ref_edges + late), "v(hold)": hold}
    return wave, ref_edges[first:]


# fitted law and presets

def test_fit_follows_each_input_with_its_sign():
    assert FIT.frequency(21, 144, 0.6) == pytest.approx(4.455e9)
    assert FIT.frequency(22, 144, 0.6) == pytest.approx(4.455e9 - 27e6)
    assert FIT.frequency(21, 154, 0.6) == pytest.approx(4.455e9 - 4e6)
    assert FIT.frequency(21, 144, 0.65) == pytest.approx(4.455e9 + 5e6)


def test_lock_codes_in_the_lock_band():
    coarse, fine = looprun.lock_codes(FIT, 4.451e9, 0.6)
    assert coarse == 21 and fine == pytest.approx(154)
    coarse, fine = looprun.lock_codes(FIT, 4.451e9, 0.65)
    assert coarse == 21 and fine == pytest.approx(166.5)


def test_lock_codes_move_the_coarse_band_the_right_way():
    coarse, fine = looprun.lock_codes(FIT, 4.455e9 + 60e6, 0.6)
    assert coarse == 19 and fine == pytest.approx(129)
    assert FIT.frequency(coarse, fine, 0.6) == pytest.approx(4.515e9)
    coarse, fine = looprun.lock_codes(FIT, 4.455e9 - 60e6, 0.6)
    assert coarse == 23 and fine == pytest.approx(159)


@pytest.mark.parametrize("target", [3e9, 7e9])
def test_lock_codes_out_of_range_fail(target):
    with pytest.raises(ValueError):
        looprun.lock_codes(FIT, target, 0.6)


def test_lock_codes_with_a_reversed_fit_fail():
    with pytest.raises(ValueError):
        looprun.lock_codes(FIT._replace(fine_lsb=-0.4e6), 4.451e9, 0.6)


# model against transistors

def test_model_error_known_answers():
    transistor = np.array([3.0, -4.0, 3.0, -4.0])
    assert looprun.model_error_pct(transistor, transistor) == 0
    assert looprun.model_error_pct(transistor, np.zeros(4)) == pytest.approx(100)
    assert looprun.model_error_pct(transistor, 0.5 * transistor) == pytest.approx(50)
    assert looprun.model_error_pct(transistor, -transistor) == pytest.approx(200)


def test_model_error_is_relative_to_the_transistor_run():
    large, small = np.full(5, 2.0), np.full(5, 1.0)
    assert looprun.model_error_pct(large, small) == pytest.approx(50)
    assert looprun.model_error_pct(small, large) == pytest.approx(100)


@pytest.mark.parametrize("transistor, model", [
    (np.ones(5), np.ones(4)),
    (np.ones(1), np.ones(1)),
    (np.zeros(5), np.ones(5)),
    (np.array([1.0, np.nan, 1.0]), np.ones(3)),
    (np.ones(3), np.array([1.0, 1.0, np.inf])),
])
def test_model_error_bad_records_fail(transistor, model):
    with pytest.raises(lockmeasure.WaveformError):
        looprun.model_error_pct(transistor, model)


# step placement

def test_step_times_fall_in_a_low_half_and_on_the_next_edge():
    tref = 1.3e-9
    switch, frequency_at = looprun.step_times(tref, 0.5e-6)
    assert 0.5e-6 <= switch < 0.5e-6 + PERIOD
    assert (switch - tref) % PERIOD == pytest.approx(5.1e-9, abs=1e-15)
    assert frequency_at - switch == pytest.approx(PERIOD - 5.0e-9)


# settling record

def test_settling_errors_from_the_release():
    errors = 30e-12 * np.exp(-np.arange(80) / 10)
    wave, ref_edges = loop_wave(errors, cycles=90)
    found, slips, step_cycle = looprun.settling_errors(wave, VDD, ref_edges[20] - PERIOD / 2)
    assert slips == 0 and step_cycle == 20
    assert len(found) == len(ref_edges)
    assert found[:len(errors)] == pytest.approx(errors[:len(found)], abs=0.05e-12)


def test_settling_errors_count_a_slip():
    errors = np.zeros(80)
    errors[40:] = PERIOD * 0.6
    wave, ref_edges = loop_wave(errors, cycles=90)
    _, slips, _ = looprun.settling_errors(wave, VDD, ref_edges[20] - PERIOD / 2)
    assert slips == 1


def test_settling_errors_sign_follows_the_late_edge():
    wave, ref_edges = loop_wave(np.full(80, -20e-12), cycles=90)
    found, _, _ = looprun.settling_errors(wave, VDD, ref_edges[20] - PERIOD / 2)
    assert np.all(found < -19e-12)


def test_settling_errors_without_release_fail():
    wave, ref_edges = loop_wave(np.zeros(80), cycles=90)
    wave["v(hold)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(lockmeasure.WaveformError):
        looprun.settling_errors(wave, VDD, ref_edges[20])


def test_settling_errors_with_the_step_too_late_fail():
    wave, ref_edges = loop_wave(np.zeros(80), cycles=90)
    with pytest.raises(lockmeasure.WaveformError):
        looprun.settling_errors(wave, VDD, ref_edges[-10])


# pre-run

def test_prerun_edges_before_the_release(tmp_path):
    wave, ref_edges = loop_wave(np.zeros(30), release=40e-9, cycles=30)
    path = tmp_path / "prerun.txt"
    with open(path, "w") as handle:
        handle.write("time v(ref) v(fb) v(hold)\n")
        np.savetxt(handle, np.column_stack([wave[name] for name in ("time", "v(ref)", "v(fb)", "v(hold)")]))
    fb_last, ref_first, release = looprun.prerun_edges(str(path), VDD)
    assert release == pytest.approx(40e-9, abs=10e-12)
    assert ref_first == pytest.approx(1e-9, abs=0.05e-12)
    assert fb_last == pytest.approx(1e-9 + 5 * PERIOD, abs=0.05e-12)


def test_prerun_edges_missing_file_fails(tmp_path):
    with pytest.raises(lockmeasure.WaveformError):
        looprun.prerun_edges(str(tmp_path / "none.txt"), VDD)


# ngspice log

def test_run_failures_count_reversals_and_keep_real_errors():
    log = ("Error: time reversal (1.3706e-08->1.368749768e-08) in Icarus Shim VPI!\n"
           "Error: time reversal (3.5478e-08->3.545264336e-08) in Icarus Shim VPI!\n"
           "Transient timepoints = 2331\n")
    assert looprun.run_failures(log) == ([], 2)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(fb)",
    "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.",
    "ngspice.c: simulation(s) aborted",
    "Error: time reversal in the solver",
])
def test_run_failures_report_other_errors(line):
    failures, reversals = looprun.run_failures(f"Error: time reversal (1->0) in Icarus Shim VPI!\n{line}\n")
    assert failures == [line] and reversals == 1
