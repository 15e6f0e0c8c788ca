import math

import numpy as np
import pytest

from model import characterise
from model import characterise_measure as cm

FREQUENCY = 4.455e9
PERIOD = 1 / FREQUENCY


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")


# printed figures

def test_figures_reads_each_name():
    output = "noise\nthreshold_16 = 0.5836\n  step_time = 8.45e-09\nother = 3\n"
    assert cm.figures(output, ["threshold_16", "step_time"]) == {"threshold_16": 0.5836, "step_time": 8.45e-9}


@pytest.mark.parametrize("output", ["a = 1\n", "a = 1\nb = 2\nb = 2\n", "a = 1\nb = nan\n", "a = 1\nb = 0.6V\n"])
def test_figures_missing_repeated_or_garbled_fail(output):
    with pytest.raises(cm.MeasureError):
        cm.figures(output, ["a", "b"])


def test_table_reads_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, ["time", "v(vp)", "vd"], [np.arange(3.0), np.ones(3), np.zeros(3)])
    axis, (vp,) = cm.load_table(str(path), ["v(vp)"])
    assert list(axis) == [0, 1, 2] and list(vp) == [1, 1, 1]


def test_table_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(cm.MeasureError):
        cm.load_table(str(tmp_path / "none.txt"), ["vd"])
    path = tmp_path / "wave.txt"
    path.write_text("time vd\n0 1\n1 x\n")
    with pytest.raises(cm.MeasureError):
        cm.load_table(str(path), ["vd"])
    path.write_text("time vd\n0 1\n1 2\n")
    with pytest.raises(cm.MeasureError):
        cm.load_table(str(path), ["v(vp)"])
    path.write_text("time vd\n0 1\n")
    with pytest.raises(cm.MeasureError):
        cm.load_table(str(path), ["vd"])


# oscillator gain

def test_window_frequency_of_a_sine():
    time = np.arange(0, 3e-9, PERIOD / 50)
    value = np.sin(2 * math.pi * FREQUENCY * time + 0.3)
    assert cm.window_frequency(time, value, 0.5e-9, 2.5e-9) == pytest.approx(FREQUENCY, rel=1e-5)


def test_window_frequency_needs_cycles():
    time = np.arange(0, 3e-9, PERIOD / 50)
    with pytest.raises(cm.MeasureError):
        cm.window_frequency(time, np.sin(2 * math.pi * FREQUENCY * time), 0.5e-9, 0.7e-9)


def test_gain_from_two_known_frequencies():
    assert cm.gain(4.450e9, 4.461e9, 0.55, 0.65) == pytest.approx(110e6)
    assert cm.gain(4.461e9, 4.450e9, 0.55, 0.65) == pytest.approx(-110e6)
    with pytest.raises(cm.MeasureError):
        cm.gain(4.450e9, 4.461e9, 0.6, 0.6)


# impulse sensitivity and phase noise

def kicked_sine(kicks, steps, stop):
    """A sine and the same sine whose phase jumps by steps[k] at kicks[k]."""
    time = np.arange(0, stop, PERIOD / 50)
    phase = np.zeros_like(time)
    for kick, step in zip(kicks, steps):
        phase += step * (time >= kick)
    omega = 2 * math.pi * FREQUENCY
    return time, np.sin(omega * time), np.sin(omega * time + phase)


def test_kick_response_recovers_phase_and_step():
    charge = 5e-15
    kicks = [1e-9 + k * (8 + 1 / 12) * PERIOD for k in range(12)]
    true_phase = np.mod(2 * math.pi * FREQUENCY * np.array(kicks), 2 * math.pi)
    # a phase advance of 10 mrad times the cosine of the kick's phase
    steps = 0.01 * np.cos(true_phase)
    time, quiet, kicked = kicked_sine(kicks, steps, kicks[-1] + 8 * PERIOD)
    phases, sensitivity = cm.kick_response(time, quiet, kicked, kicks, charge)
    order = np.argsort(true_phase)
    assert phases == pytest.approx(true_phase[order], abs=0.02)
    assert sensitivity * charge == pytest.approx(steps[order], abs=2e-4)


def test_kick_response_rejects_crowded_kicks_and_missing_cycles():
    kicks = [1e-9, 1e-9 + 2 * PERIOD]
    time, quiet, kicked = kicked_sine(kicks, [0.01, 0.01], 5e-9)
    with pytest.raises(cm.MeasureError):
        cm.kick_response(time, quiet, kicked, kicks, 5e-15)
    kicks = [1e-9, 3e-9]
    time, quiet, kicked = kicked_sine(kicks, [0.01, 0.01], 5e-9)
    with pytest.raises(cm.MeasureError):
        cm.kick_response(time, quiet, kicked[: len(kicked) // 2], kicks, 5e-15)


def test_phase_noise_of_constant_sensitivity():
    sensitivity, white = 2e12, 1e-22
    level, corner = cm.phase_noise(np.full(16, sensitivity), np.full(16, white), np.zeros(16), 1e6)
    expected = 10 * math.log10(sensitivity**2 * white / (2 * (2 * math.pi * 1e6) ** 2))
    assert level == pytest.approx(expected, abs=1e-9)
    assert corner == 0
    doubled, _ = cm.phase_noise(np.full(16, 2 * sensitivity), np.full(16, white), np.zeros(16), 1e6)
    assert doubled - level == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_flicker_corner_follows_the_mean_sensitivity():
    phases = 2 * math.pi * np.arange(16) / 16
    white, flicker = np.full(16, 1e-22), np.full(16, 1e-22 * 3e5)
    _, corner = cm.phase_noise(np.full(16, 1e12), white, flicker, 1e6)
    assert corner == pytest.approx(3e5)
    # a sensitivity with no mean upconverts no flicker, whatever its sign
    _, corner = cm.phase_noise(1e12 * np.sin(phases), white, flicker, 1e6)
    assert corner == pytest.approx(0, abs=1)
    # flicker only where the sensitivity is positive leaves a quarter of the constant case
    _, corner = cm.phase_noise(1e12 * np.where(phases < math.pi, 1, -1), white, flicker * (phases < math.pi), 1e6)
    assert corner == pytest.approx(3e5 / 4)


def test_phase_noise_rejects_negative_density():
    with pytest.raises(cm.MeasureError):
        cm.phase_noise(np.ones(4), -np.ones(4), np.zeros(4), 1e6)


def test_noise_parts_of_white_and_flicker():
    frequency = np.geomspace(1e3, 20e9, 80)
    white, flicker = 2e-22, 4e-18
    found = cm.noise_parts(frequency, white + flicker / frequency, FREQUENCY)
    assert found[0] == pytest.approx(white, rel=1e-3)
    assert found[1] == pytest.approx(flicker, rel=1e-2)
    with pytest.raises(cm.MeasureError):
        cm.noise_parts(frequency[frequency > 1e6], white + flicker / frequency[frequency > 1e6], FREQUENCY)


def test_periodic_interpolation_wraps():
    phases = np.array([0.5, 2.0, 5.0])
    values = np.array([1.0, 2.0, 3.0])
    assert cm.periodic_interpolate(phases, values, 2 * math.pi + 0.5) == pytest.approx(1.0)
    middle = (5.0 + 0.5 + 2 * math.pi) / 2
    assert cm.periodic_interpolate(phases, values, middle) == pytest.approx(2.0)


# noise to jitter

def test_noise_rms_of_a_flat_band():
    frequency = np.geomspace(1e3, 1e11, 200)
    assert cm.noise_rms(frequency, np.full(200, 1e-16), 1e4, 1e9) == pytest.approx(math.sqrt(1e-16 * (1e9 - 1e4)), rel=1e-3)
    # a 1 ns window keeps about half a GHz of white noise
    windowed = cm.noise_rms(frequency, np.full(200, 1e-16), 1e4, 1e11, window=1e-9)
    assert windowed == pytest.approx(math.sqrt(1e-16 / 2e-9), rel=0.05)
    with pytest.raises(cm.MeasureError):
        cm.noise_rms(frequency, np.full(200, 1e-16), 10, 1e9)


def test_edge_jitter_sums_stages_in_power():
    assert cm.edge_jitter(1e-3, [1e9, 1e9]) == pytest.approx(math.sqrt(2) * 1e-12)
    assert cm.edge_jitter(1e-3, [2e9]) == pytest.approx(0.5e-12)
    with pytest.raises(cm.MeasureError):
        cm.edge_jitter(1e-3, [1e9, 0])


def test_slope_through_rising_and_falling_edges():
    time = np.linspace(0, 2e-9, 2001)
    rising = np.clip((time - 0.5e-9) * 20e9, 0, 1.2)
    falling = 1.2 - rising
    assert cm.slope_through(time, rising, 0, 0.6) == pytest.approx(20e9, rel=1e-3)
    assert cm.slope_through(time, falling, 0, 0.6) == pytest.approx(20e9, rel=1e-3)
    with pytest.raises(cm.MeasureError):
        cm.slope_through(time, rising, 1.5e-9, 0.6)


def test_crossing_direction():
    time = np.linspace(0, 1, 101)
    value = np.sin(2 * math.pi * time)
    assert cm.crossing(time, value, 0.0, False) == pytest.approx(0.5, abs=1e-3)
    assert cm.crossing(time, value, 0.5, True) == pytest.approx(1 / 12, abs=2e-3)


# detector, DTC and converter

def test_step_response_of_one_pole():
    resistance, capacitance = 7.5e3, 0.67e-12
    time = np.linspace(0, 60e-9, 6001)
    start, current = 12e-9, 10e-6
    value = 0.6 + current * resistance * (1 - np.exp(-np.clip(time - start, 0, None) / (resistance * capacitance)))
    found = cm.step_response(time, value, start, current, time[-1])
    assert found[0] == pytest.approx(resistance, rel=1e-3)
    assert found[1] == pytest.approx(capacitance, rel=1e-2)
    with pytest.raises(cm.MeasureError):
        cm.step_response(time, 1.2 - value, start, current, time[-1])


def test_inl_from_end_points_in_any_order():
    codes = [0, 1, 2, 4, 8, 16, 32, 64, 128, 255]
    delays = [100e-12 + 1.33e-12 * code + 0.5e-12 * math.sin(math.pi * code / 255) for code in codes]
    step, ordered, deviation = cm.inl(codes, delays)
    assert step == pytest.approx(1.33e-12)
    assert deviation[list(ordered).index(128)] == pytest.approx(0.5e-12, rel=1e-3)
    again = cm.inl(codes[::-1], delays[::-1])
    assert again[0] == pytest.approx(step) and list(again[1]) == list(ordered)


def binary_delays(weights, codes):
    """Delays of a binary DTC with the given bit weights in LSB, 1.33 ps an LSB, and a sagging bend."""
    codes = np.asarray(codes)
    units = sum(((codes >> bit) & 1) * weight for bit, weight in enumerate(weights))
    bend = codes / 255
    return 670e-12 + 1.33e-12 * units - 2.8e-12 * bend * (1 - bend) + 0.4e-12 * bend**2 * (1 - bend)


@pytest.mark.parametrize("weights", [[1, 2, 4, 8, 16, 32, 64, 128], [1, 2, 4, 8, 8, 32, 64, 128],
                                     [1, 2, 4, 8, 16, 32, 64, 127]])
def test_binary_inl_gives_every_code_from_the_transitions(weights):
    every = np.arange(256)
    true_step, _, true_inl = cm.inl(every, binary_delays(weights, every))
    codes = characterise.DTC_CODES
    step, found_codes, found_inl = cm.binary_inl(codes, binary_delays(weights, codes))
    assert list(found_codes) == list(every)
    assert step == pytest.approx(true_step, rel=1e-6)
    assert np.max(np.abs(found_inl - true_inl)) < 1e-15
    again = cm.binary_inl(codes[::-1], binary_delays(weights, codes[::-1]))
    assert np.max(np.abs(again[2] - found_inl)) < 1e-15


def test_binary_inl_shows_a_short_bit_between_measured_codes():
    codes = characterise.DTC_CODES
    _, _, inl = cm.binary_inl(codes, binary_delays([1, 2, 4, 8, 8, 32, 64, 128], codes))
    # 47 to 48 adds 7 cells less than a code's share of the 247 cells, 48 to 79 adds 39 against 31 codes
    assert 47 not in codes and 48 not in codes and 79 not in codes
    assert inl[48] - inl[47] == pytest.approx((-7 - 247 / 255) * 1.33e-12, abs=0.05e-12)
    assert inl[79] - inl[48] == pytest.approx((39 - 31 * 247 / 255) * 1.33e-12, abs=0.4e-12)


def test_binary_inl_needs_both_sides_of_every_transition():
    codes = [code for code in characterise.DTC_CODES if code != 15]
    with pytest.raises(cm.MeasureError):
        cm.binary_inl(codes, binary_delays([1 << bit for bit in range(8)], codes))
    codes = characterise.DTC_CODES
    delays = binary_delays([1 << bit for bit in range(8)], codes)
    delays[5] = np.nan
    with pytest.raises(cm.MeasureError):
        cm.binary_inl(codes, delays)
    with pytest.raises(cm.MeasureError):
        cm.binary_inl(codes + [0], list(delays) + [670e-12])
    with pytest.raises(cm.MeasureError):
        cm.binary_inl(codes, delays[:-1])


def test_threshold_of_a_staircase():
    assert cm.threshold([0.59, 0.60, 0.61, 0.62], [0, 0, 1, 1]) == pytest.approx(0.605)
    assert cm.threshold([0.62, 0.59, 0.61, 0.60], [1, 0, 1, 0]) == pytest.approx(0.605)
    for decisions in ([0, 1, 0, 1], [1, 1, 0, 0], [0, 0, 0, 0]):
        with pytest.raises(cm.MeasureError):
            cm.threshold([0.59, 0.60, 0.61, 0.62], decisions)


def test_ripple_amplitude_with_drift():
    time = np.arange(0, 6e-9, PERIOD / 50)
    value = 0.6 + 0.01 * time / 6e-9 + 2e-4 * np.sin(2 * math.pi * 2 * FREQUENCY * time + 1.0)
    assert cm.ripple_amplitude(time, value, 2 * FREQUENCY, 3.5e-9, 6e-9) == pytest.approx(2e-4, rel=0.02)
    assert cm.ripple_amplitude(time, value, 3 * FREQUENCY, 3.5e-9, 6e-9) < 1e-5


# the script

def test_printable_arrays_give_count_and_worst_in_either_order():
    assert characterise.printable("dtc_inl", [1e-13, -6e-13, 2e-13]) == ["dtc_inl_count = 3", "dtc_inl_worst = -6e-13"]
    assert characterise.printable("dtc_inl", [-6e-13, 2e-13, 1e-13])[1] == "dtc_inl_worst = -6e-13"
    assert characterise.printable("kvp", 1.1e8) == ["kvp = 1.1e+08"]


def test_main_fails_without_the_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise.os, "environ", {"SIGNOFF_DIR": str(tmp_path)})
    assert characterise.main() == 1


def test_bisection_lines_print_only_when_both_ends_moved():
    lines = characterise.bisection("edge", 0.0, 1.0, 4, ["let decision = 1"], ["alterparam x = $&edge_at"])
    text = "\n".join(lines)
    assert "edge_moved % 100 > 0" in text and "edge_moved > 99" in text
    assert text.count("while loop < 4") == 1


def test_hold_instant_of_a_tracking_node():
    time = np.linspace(0, 10e-9, 10001)
    ramp = 0.01e9 * time
    opened = 6e-9
    held = np.where(time < opened, ramp, 0.01e9 * opened)
    assert cm.hold_instant(time, held, 4e-9, 0.01e9) == pytest.approx(opened, abs=5e-12)
    with pytest.raises(cm.MeasureError):
        cm.hold_instant(time, ramp, 4e-9, 0.01e9)
    with pytest.raises(cm.MeasureError):
        cm.hold_instant(time, held, 7e-9, 0.01e9)


def pump_vp(time, edge, error, charge, rest=0.6, start=0.597, resistance=7.5e3, capacitance=0.76e-12,
            up=490e-6, down=491e-6, extra=0.5e-9):
    after = time - edge
    reset = max(0.0, error) + extra
    vp = rest + (start - rest) * np.exp(-(time - (edge - 0.3e-9)) / (resistance * capacitance))
    for current, at in ((up, 0.0), (-up, reset), (-down, error), (down, reset),
                        (charge / extra, reset - extra), (-charge / extra, reset)):
        vp += np.array([cm.pulse_step(current, resistance, capacitance, at, value) for value in after])
    return vp


@pytest.mark.parametrize("error", [-12e-12, 7e-12])
@pytest.mark.parametrize("charge", [2.5e-15, -1.2e-15])
def test_pump_offset_recovers_the_charge_beyond_the_pulses(error, charge):
    time = np.linspace(18e-9, 24e-9, 6001)
    edge = 21e-9
    vp = pump_vp(time, edge, error, charge)
    found = cm.pump_offset(time, vp, edge, edge + error, 0.6, 7.5e3, 0.76e-12, 490e-6, 491e-6, 0.5e-9)
    assert found == pytest.approx(charge, rel=0.02)


def test_pump_offset_of_ideal_pulses_is_zero():
    time = np.linspace(18e-9, 24e-9, 6001)
    vp = pump_vp(time, 21e-9, -5e-12, 0.0)
    found = cm.pump_offset(time, vp, 21e-9, 21e-9 - 5e-12, 0.6, 7.5e3, 0.76e-12, 490e-6, 491e-6, 0.5e-9)
    assert abs(found) < 0.02e-15


def test_pump_offset_needs_the_window_and_a_comparison():
    time = np.linspace(18e-9, 24e-9, 6001)
    vp = pump_vp(time, 21e-9, 0.0, 1e-15)
    arguments = (0.6, 7.5e3, 0.76e-12, 490e-6, 491e-6, 0.5e-9)
    with pytest.raises(cm.MeasureError):
        cm.pump_offset(time, vp, 23.5e-9, 23.5e-9, *arguments)
    with pytest.raises(cm.MeasureError):
        cm.pump_offset(time, vp, 21e-9, 21.6e-9, *arguments)
    with pytest.raises(cm.MeasureError):
        cm.pump_offset(time, vp, 21e-9, 21e-9, 0.6, 7.5e3, 0.0, 490e-6, 491e-6, 0.5e-9)


def kicked_vp(time, edge, error, charge, kick):
    """The pump wave with a triangular kick of the given area from 0.2 to 1.0 ns after the edge."""
    vp = pump_vp(time, edge, error, charge)
    return vp + np.interp(time - edge, [0.2e-9, 0.6e-9, 1.0e-9], [0.0, 2 * kick / 0.8e-9, 0.0])


@pytest.mark.parametrize("kick", [-8e-12, 3e-12])
@pytest.mark.parametrize("error, charge", [(-12e-12, 2.5e-15), (7e-12, -1.2e-15)])
def test_pump_area_recovers_a_kick_that_leaves_no_charge(kick, error, charge):
    time = np.linspace(18e-9, 24e-9, 6001)
    vp = kicked_vp(time, 21e-9, error, charge, kick)
    arguments = (0.6, 7.5e3, 0.76e-12, 490e-6, 491e-6, 0.5e-9)
    # the kick has gone by the read, so the charge is the same as without it
    assert cm.pump_offset(time, vp, 21e-9, 21e-9 + error, *arguments) == pytest.approx(charge, rel=0.02)
    # the offset and slope give this comparison's charge, so only the kick is left
    found = cm.pump_area(time, vp, 21e-9, 21e-9 + error, *arguments, charge, 0.0)
    assert found == pytest.approx(kick, rel=0.02)
    sloped = cm.pump_area(time, vp, 21e-9, 21e-9 + error, *arguments, 0.0, charge / error)
    assert sloped == pytest.approx(kick, rel=0.02)


def test_pump_area_of_the_model_wave_is_zero():
    time = np.linspace(18e-9, 24e-9, 6001)
    vp = pump_vp(time, 21e-9, -5e-12, 1e-15)
    found = cm.pump_area(time, vp, 21e-9, 21e-9 - 5e-12, 0.6, 7.5e3, 0.76e-12, 490e-6, 491e-6, 0.5e-9, 1e-15, 0.0)
    assert abs(found) < 0.02e-12


def test_pump_area_needs_the_window_and_a_comparison():
    time = np.linspace(18e-9, 24e-9, 6001)
    vp = pump_vp(time, 21e-9, 0.0, 1e-15)
    arguments = (0.6, 7.5e3, 0.76e-12, 490e-6, 491e-6, 0.5e-9, 1e-15, 0.0)
    with pytest.raises(cm.MeasureError):
        cm.pump_area(time, vp, 23.5e-9, 23.5e-9, *arguments)
    with pytest.raises(cm.MeasureError):
        cm.pump_area(time, vp, 21e-9, 21.6e-9, *arguments)
    with pytest.raises(cm.MeasureError):
        cm.pump_area(time, vp, 21e-9, 21e-9, 0.6, 7.5e3, 0.76e-12, 0.0, 491e-6, 0.5e-9, 0.0, 0.0)


def test_converter_decisions_compare_without_a_redirection():
    class Recorder:
        vdd = 1.2

        def run(self, body, name, control, extra=()):
            self.control = control
            raise RuntimeError("recorded")

    recorder = Recorder()
    with pytest.raises(RuntimeError, match="recorded"):
        characterise.converter(recorder, 0.6)
    lets = [line for line in recorder.control if line.startswith("let ")]
    assert any(" gt " in line for line in lets)
    assert not any(">" in line or "<" in line for line in lets)


@pytest.mark.parametrize("order", [1, -1])
def test_charge_line_gives_offset_and_slope_in_either_order(order):
    errors = np.array([-2e-12, -22e-12])[::order]
    charges = 2.2e-15 - 1.35e-4 * errors
    offset, slope = cm.charge_line(errors, charges)
    assert offset == pytest.approx(2.2e-15, rel=1e-6)
    assert slope == pytest.approx(-1.35e-4, rel=1e-6)


@pytest.mark.parametrize("errors, charges", [
    ([-2e-12, -3e-12], [2e-15, 2.1e-15]), ([-2e-12], [2e-15]), ([-2e-12, -22e-12], [2e-15, float("nan")]),
    ([-2e-12, -22e-12], [2e-15]),
])
def test_charge_line_needs_two_distinct_numbers(errors, charges):
    with pytest.raises(cm.MeasureError):
        cm.charge_line(errors, charges)


# runs side by side

def stand_in_runs(monkeypatch, tmp_path, seconds):
    """A Setup whose runs are sleeping processes instead of ngspice; the processes it started."""
    import subprocess
    import sys
    import time

    from model import lockrun

    started = []

    def launch(text, folder, name):
        path = tmp_path / f"{name}.log"
        log = open(path, "w")
        process = subprocess.Popen([sys.executable, "-c", f"import time; time.sleep({seconds[name]})"],
                                   stdout=log, stderr=subprocess.STDOUT)
        started.append((name, process, sum(earlier.poll() is None for _, earlier, _ in started)))
        return name, process, log, time.time(), path

    monkeypatch.setattr(lockrun, "deck", lambda *arguments: "")
    monkeypatch.setattr(lockrun, "launch", launch)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.2"}
    return characterise.Setup(environment, 5), started


def test_plan_passes_results_in_order_and_keeps_to_the_slots(monkeypatch, tmp_path):
    names = [f"run_{index}" for index in range(7)]
    setup, started = stand_in_runs(monkeypatch, tmp_path, {name: 0.3 for name in names})
    plan = characterise.Plan(setup)
    for name in names:
        plan.add(name, lambda name=name: setup.run("body.sp", name, []) is not None and name)
    plan.add("both", lambda first, last: first + last, needs=["run_0", "run_6"])
    plan.add("later", lambda: "later", after=["both"])
    results = plan.results()
    assert results["both"] == "run_0run_6" and results["later"] == "later"
    assert sorted(name for name, _, _ in started) == names
    assert max(alongside for _, _, alongside in started) < characterise.RUNS_AT_ONCE


def test_a_failing_step_fails_the_plan_and_stops_the_other_runs(monkeypatch, tmp_path):
    import time

    setup, started = stand_in_runs(monkeypatch, tmp_path, {"long": 60, "queued": 60, "independent": 60})
    plan = characterise.Plan(setup)
    plan.add("long", lambda: setup.run("body.sp", "long", []))

    def failing():
        while not started:
            time.sleep(0.01)
        raise cm.MeasureError("the tank did not start")

    plan.add("failing", failing)
    plan.add("queued", lambda: setup.run("body.sp", "queued", []), after=["failing"])
    plan.add("independent", lambda: setup.run("body.sp", "independent", []), after=["long"])
    begun = time.time()
    with pytest.raises(cm.MeasureError, match="the tank did not start"):
        plan.results()
    assert time.time() - begun < 30
    assert [name for name, _, _ in started] == ["long"]
    assert started[0][1].returncode is not None
    with pytest.raises(RuntimeError, match="another run failed"):
        setup.run("body.sp", "late", [])
