import numpy as np
import pytest

from model import lockmeasure as lm

PERIOD = 1 / 150e6
VDD = 1.2


def square(time, edges, width=PERIOD / 2, rise=50e-12):
    """0 to VDD pulses whose rising ramps are centred on the given edges."""
    value = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0, 1)
        down = np.clip((time - edge - width) / rise + 0.5, 0, 1)
        value += VDD * (up - down)
    return value


def write(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def run(tmp_path, fb_offsets, current=-10e-3, cycles=60, stop=None, drop=None):
    time = np.arange(0, cycles * PERIOD, 4e-12)
    ref_edges = PERIOD * (np.arange(cycles - 1) + 0.5)
    fb_edges = ref_edges + fb_offsets(np.arange(cycles - 1))
    if drop is not None:
        fb_edges = np.delete(fb_edges, drop)
    path = tmp_path / "wave.txt"
    write(path, time, {"ref": square(time, ref_edges), "fb": square(time, fb_edges), "i_vdd": np.full_like(time, current)})
    return lm.measure(str(path), stop or time[-1], VDD)


def test_constant_late_feedback_is_positive(tmp_path):
    figures, errors = run(tmp_path, lambda k: np.full(k.shape, 20e-12))
    assert figures["mean_error_ps"] == pytest.approx(20, abs=0.05)
    assert figures["residual_ps"] == pytest.approx(0, abs=0.05)
    assert figures["slips"] == 0


def test_early_feedback_is_negative(tmp_path):
    figures, _ = run(tmp_path, lambda k: np.full(k.shape, -30e-12))
    assert figures["mean_error_ps"] == pytest.approx(-30, abs=0.05)


def test_residual_of_alternating_error(tmp_path):
    figures, _ = run(tmp_path, lambda k: 10e-12 + 5e-12 * (-1) ** k)
    assert figures["residual_ps"] == pytest.approx(5, abs=0.05)
    assert figures["mean_error_ps"] == pytest.approx(10, abs=0.05)


def test_residual_uses_only_the_last_32_cycles(tmp_path):
    figures, _ = run(tmp_path, lambda k: np.where(k < 20, 200e-12 * (-1) ** k, 3e-12 * (-1) ** k))
    assert figures["residual_ps"] == pytest.approx(3, abs=0.05)


def test_missing_feedback_edge_is_a_slip(tmp_path):
    figures, _ = run(tmp_path, lambda k: np.zeros(k.shape), drop=30)
    assert figures["slips"] == 1


def test_lost_edge_before_settling_is_not_counted(tmp_path):
    figures, _ = run(tmp_path, lambda k: np.zeros(k.shape), drop=3)
    assert figures["slips"] == 0


def test_power_from_supply_current(tmp_path):
    figures, _ = run(tmp_path, lambda k: np.zeros(k.shape), current=-10e-3)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-3)


def test_supply_current_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(lm.WaveformError):
        run(tmp_path, lambda k: np.zeros(k.shape), current=10e-3)


def test_truncated_waveform_fails(tmp_path):
    with pytest.raises(lm.WaveformError, match="ends at"):
        run(tmp_path, lambda k: np.zeros(k.shape), stop=800e-9)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(lm.WaveformError, match="no waveform"):
        lm.measure(str(tmp_path / "absent.txt"), 1e-9, VDD)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time ref fb i_vdd\n0 0 0 -1e-3\n1e-12 0 x -1e-3\n")
    with pytest.raises(lm.WaveformError):
        lm.measure(str(path), 1e-12, VDD)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time ref i_vdd\n0 0 -1e-3\n1e-12 0 -1e-3\n")
    with pytest.raises(lm.WaveformError, match="no column fb"):
        lm.measure(str(path), 1e-12, VDD)


def test_main_prints_figures_and_fails_without_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lm.main(["absent.txt", "--stop", "1e-9"]) == 1
    run(tmp_path, lambda k: np.full(k.shape, 7e-12))
    assert lm.main(["wave.txt", "--stop", "3.9e-7"]) == 0
    out = capsys.readouterr().out
    assert "slips = 0" in out and "mean_error_ps = 7" in out


def sine(time, frequency, phase=0.0):
    return np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_of_a_known_tone():
    time = np.arange(0, 20e-9, 4e-12)
    edges = lm.rising_edges(time, sine(time, 4.455e9, 0.3), 0)
    assert lm.mean_frequency(edges) == pytest.approx(4.455e9, rel=2e-5)
    assert lm.mean_frequency(lm.rising_edges(time, sine(time, 2 * 4.455e9), 0)) == pytest.approx(
        8.91e9, rel=2e-5)


def test_frequency_needs_edges():
    with pytest.raises(lm.WaveformError):
        lm.mean_frequency(np.array([1e-9, 2e-9]))


def test_outputs_toggling_counts_each_wave(tmp_path):
    time = np.arange(0, 60e-9, 4e-12)
    good = VDD / 2 * (1 + sine(time, 2.2e9))
    stuck = np.full_like(time, VDD / 2 + 0.01)
    half = VDD / 2 * (1 + sine(time, 1.1e9))
    assert lm.outputs_toggling(time, [good, good, good, good], VDD, 2.2e9, 5e-9) == 4
    assert lm.outputs_toggling(time, [good, stuck, good, half], VDD, 2.2e9, 5e-9) == 2
    assert lm.outputs_toggling(time, [half, good, stuck, good], VDD, 2.2e9, 5e-9) == 2
    with pytest.raises(lm.WaveformError):
        lm.outputs_toggling(time, [good], VDD, 2.2e9, 59e-9)


def test_count_error_of_exact_and_slipped_counts():
    ref = PERIOD * np.arange(30)
    assert lm.count_error(ref, ref + 20e-12, 5.5 * PERIOD) == 0
    assert lm.count_error(ref, ref - 20e-12, 5.5 * PERIOD) == 0
    assert lm.count_error(ref, np.delete(ref + 20e-12, 9), 5.5 * PERIOD) == 1
    assert lm.count_error(ref, np.sort(np.append(ref, 8.3 * PERIOD)), 5.5 * PERIOD) == 1
    with pytest.raises(lm.WaveformError):
        lm.count_error(ref, ref, 25 * PERIOD)


def test_correction_sign_of_converging_and_diverging_runs():
    cycles = np.arange(10)
    late = 30e-12 * 0.9 ** cycles + 5e-12
    early = -30e-12 * 0.9 ** cycles + 5e-12
    assert lm.correction_sign(late, early) == 1
    assert lm.correction_sign(30e-12 * 1.1 ** cycles, -30e-12 * 1.1 ** cycles) == 0
    with pytest.raises(lm.WaveformError):
        lm.correction_sign(early, late)
    with pytest.raises(lm.WaveformError):
        lm.correction_sign(late, early[:5])
