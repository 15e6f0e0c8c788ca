import math

import numpy as np
import pytest

from model import lockmeasure, loop, looprun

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


# logic state at the release

START_LINES = [".ic v(xadc.vpf)=0.57001", ".ic v(xadc.vrf)=0.570008", ".ic v(xadc.vs)=1.01747",
               ".ic v(xadc.vn)=1.01748", ".ic v(xadc.xcs5.1)=1.01747", ".ic v(xadc.xcsf.1)=1.01747",
               ".ic v(xadc.xc0.1)=1.01748", ".ic v(xadc.xco.1)=1.01748", ".ic v(xadc.xcr.1)=0.2",
               ".ic v(xadc.xcd1.1)=0.3", ".ic v(xdtc.ramp)=0"]


def test_tracked_start_puts_each_held_side_on_its_input():
    tracked = dict(line.split("=") for line in looprun.tracked_start(START_LINES))
    for name in ("xadc.vs", "xadc.xcs5.1", "xadc.xcsf.1"):
        assert tracked[f".ic v({name})"] == "0.57001"
    for name in ("xadc.vn", "xadc.xc0.1", "xadc.xco.1"):
        assert tracked[f".ic v({name})"] == "0.570008"
    # the ramp and ladder capacitors and other blocks keep their operating point
    assert tracked[".ic v(xadc.xcr.1)"] == "0.2" and tracked[".ic v(xadc.xcd1.1)"] == "0.3"
    assert tracked[".ic v(xdtc.ramp)"] == "0"


@pytest.mark.parametrize("dropped", [".ic v(xadc.vpf)=0.57001", ".ic v(xadc.vn)=1.01748"])
def test_tracked_start_with_a_node_missing_fails(dropped):
    lines = [line for line in START_LINES if line != dropped and not (dropped.endswith("1.01748") and "1.01748" in line)]
    with pytest.raises(RuntimeError):
        looprun.tracked_start(lines)


def code_wave(codes, cycles_before=0, sample_launch=(), delay=1e-9):
    """Reference and feedback edges a period apart, the divider edge a delay before each feedback edge,
    each code set 0.1 ns after the feedback edge before its own, and sample launched on the given
    reference edges."""
    times = np.arange(0, (len(codes) + cycles_before + 2) * PERIOD, 5e-12)
    ref_edges = 1e-9 + PERIOD * np.arange(len(codes) + cycles_before + 1)
    compared = ref_edges[cycles_before:cycles_before + len(codes)]
    release = compared[0] - PERIOD / 2
    wave = {"time": times, "v(ref)": square(times, ref_edges), "v(fb)": square(times, compared),
            "v(div)": square(times, compared - delay), "v(hold)": np.where(times < release, VDD, 0.0),
            "v(sample)": square(times, ref_edges[cycles_before + np.asarray(sample_launch, dtype=int)] + 50e-12,
                                width=PERIOD - 0.1e-9) if len(sample_launch) else np.zeros_like(times)}
    changes = np.concatenate([[0.0], compared[:-1] + 0.1e-9])
    held = np.asarray(codes)[np.searchsorted(changes, times, side="right") - 1]
    for bit in range(8):
        wave[f"v(k{bit})"] = VDD * ((held >> bit) & 1)
    return wave, compared, ref_edges


def test_dtc_codes_read_every_bit_in_its_place():
    codes = [1, 128, 85, 170, 0, 255, 13, 104]
    wave, compared, _ = code_wave(codes, cycles_before=1)
    assert looprun.dtc_codes(wave, compared, VDD).tolist() == codes


def test_modulator_start_finds_the_steps_before_the_release():
    fraction = looprun.FCW & 0xFFFF
    for steps in (0, 2, 7):
        residue = ((steps + np.arange(1, 9)) * fraction) & 0xFFFF
        codes = loop.dtc_code(8345, residue)
        assert looprun.modulator_start(codes, 8345) == (steps * fraction) & 0xFFFF


def test_modulator_start_with_codes_no_state_gives_fails():
    with pytest.raises(lockmeasure.WaveformError):
        looprun.modulator_start([13, 104, 65, 26, 117, 78, 40, 130], 8345)
    with pytest.raises(lockmeasure.WaveformError):
        looprun.modulator_start([13, 104, 65], 8345)


def test_sequencer_start_counts_the_conversions_before_the_release():
    # launched 5 cycles before the first compared edge, then on its cycle 4
    wave, _, ref_edges = code_wave(np.zeros(20, int), cycles_before=8, sample_launch=[-5, 4, 13])
    lfsr, gap, pending = looprun.sequencer_start(wave, ref_edges, 8, VDD)
    assert lfsr == loop.lfsr_step(loop.LFSR_SEED) and gap == 4 and pending == 3
    wave, _, ref_edges = code_wave(np.zeros(20, int), cycles_before=8, sample_launch=[0, 9])
    assert looprun.sequencer_start(wave, ref_edges, 8, VDD) == (loop.LFSR_SEED, 0, -1)


@pytest.mark.parametrize("launch", [[-1, 8], [-6], [10]])
def test_sequencer_start_out_of_reach_fails(launch):
    wave, _, ref_edges = code_wave(np.zeros(20, int), cycles_before=8, sample_launch=launch)
    with pytest.raises(lockmeasure.WaveformError):
        looprun.sequencer_start(wave, ref_edges, 8, VDD)


def test_logic_start_from_a_run():
    fraction = looprun.FCW & 0xFFFF
    codes = loop.dtc_code(8345, ((2 + np.arange(1, 11)) * fraction) & 0xFFFF)
    wave, _, _ = code_wave(codes, cycles_before=8, sample_launch=[-5, 4])
    residue, lfsr, gap, pending = looprun.logic_start(wave, VDD, np.zeros(len(codes)), 8345)
    assert residue == (2 * fraction) & 0xFFFF
    assert (lfsr, gap, pending) == (loop.lfsr_step(loop.LFSR_SEED), 4, 3)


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


# characterisation beside the start state

def stand_in_characterisation(monkeypatch, tmp_path, start):
    from model import characterise

    def block_steps(plan):
        plan.add("gain", lambda: ({"kvp": 100e6, "fine_lsb": 0.4e6, "coarse_step": 27e6}, 4.455e9))
        plan.add("ripple", lambda: None)

    monkeypatch.setattr(characterise, "block_steps", block_steps)
    monkeypatch.setattr(characterise, "block_figures", lambda results: (dict(results["gain"][0]), results["gain"][1]))
    monkeypatch.setattr(looprun, "check_fit", lambda setup, fit: [fit.flock - 4.455e9])
    monkeypatch.setattr(looprun, "compile_tuning", lambda folder: "vco_tune.osdi")
    monkeypatch.setattr(looprun.lockrun, "start_state", start)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.2"}
    return characterise.Setup(environment, 5)


def test_characterised_gives_the_fit_and_the_start_state(monkeypatch, tmp_path):
    setup = stand_in_characterisation(monkeypatch, tmp_path, lambda header, netlist, folder, minutes: START_LINES)
    params, fit, errors, tuning, start = looprun.characterised(setup, "h", "n", lambda: 5)
    assert params["kvp"] == 100e6 and fit == looprun.Fit(4.455e9, 27e6, 0.4e6, 100e6)
    assert errors == [0.0] and tuning == "vco_tune.osdi"
    assert start == looprun.tracked_start(START_LINES)


def test_characterised_fails_with_the_start_state(monkeypatch, tmp_path):
    def start(header, netlist, folder, minutes):
        raise RuntimeError("start: ngspice failed (1)")

    setup = stand_in_characterisation(monkeypatch, tmp_path, start)
    with pytest.raises(RuntimeError, match="start: ngspice failed"):
        looprun.characterised(setup, "h", "n", lambda: 5)
    assert setup.stopped
