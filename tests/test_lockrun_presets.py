"""The lock bench's pre-run search, with made-up tank frequencies in place of ngspice."""

import numpy as np
import pytest

from model import lockrun

TARGET = lockrun.FCW / 2**16 * lockrun.REFERENCE
LSB = 0.41e6


def fake_search(monkeypatch, preset, dithered_offset=0.0):
    """Pre-runs whose tank sits LSB a code above the target below `preset`; returns the launched names."""
    launched = {}

    def build_logic(folder, name, coarse, fine, fraction=0, gain=lockrun.GAIN):
        launched[name] = (coarse, fine, fraction)
        return name

    def prerun_edges(path, vdd):
        name = path.rsplit("/", 1)[-1].removesuffix(".txt")
        coarse, fine, fraction = launched[name]
        frequency = TARGET + LSB * (preset - fine - fraction / 2**16)
        if name == "prerun_c":
            frequency += dithered_offset
        return frequency, np.array([1e-9, 7e-9, 13e-9]), np.array([2e-9, 8e-9]), 70e-9

    monkeypatch.setattr(lockrun, "build_logic", build_logic)
    monkeypatch.setattr(lockrun, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(lockrun, "launch", lambda text, folder, name: name)
    monkeypatch.setattr(lockrun, "finish", lambda run, minutes: ("", 0.0))
    monkeypatch.setattr(lockrun, "prerun_edges", prerun_edges)
    return launched


def search(fine_start):
    return lockrun.presets("body", "header", "netlist", "folder", 1.2, [], 80e-9, lambda: 60, fine_start)


def test_first_prerun_stands_in_at_its_own_whole_code(monkeypatch):
    launched = fake_search(monkeypatch, 207.3)
    chosen = search(207)
    assert sorted(launched) == ["prerun_a", "prerun_b"]
    assert chosen.coarse == lockrun.COARSE
    assert chosen.fine == pytest.approx(207.3, abs=1e-6)
    assert chosen.fb_last == pytest.approx(13e-9)


def test_second_prerun_stands_in_at_its_own_whole_code(monkeypatch):
    launched = fake_search(monkeypatch, 215.6)
    chosen = search(207)
    assert sorted(launched) == ["prerun_a", "prerun_b"]
    assert chosen.fine == pytest.approx(215.6, abs=1e-6)


def test_third_prerun_runs_elsewhere_and_corrects_the_fraction(monkeypatch):
    # the dithered run comes out 0.1 LSB fast, so the fraction moves up by 0.1
    launched = fake_search(monkeypatch, 210.4, dithered_offset=0.1 * LSB)
    chosen = search(207)
    assert sorted(launched) == ["prerun_a", "prerun_b", "prerun_c"]
    assert launched["prerun_c"][1] == 210
    assert chosen.fine == pytest.approx(210.5, abs=2e-4)


def test_third_prerun_correction_stays_within_the_whole_code(monkeypatch):
    fake_search(monkeypatch, 210.9, dithered_offset=0.5 * LSB)
    assert search(207).fine == pytest.approx(210.9999)


def test_too_few_feedback_edges_fail(monkeypatch):
    fake_search(monkeypatch, 207.3)
    edges = lockrun.prerun_edges
    monkeypatch.setattr(lockrun, "prerun_edges", lambda path, vdd: (edges(path, vdd)[0], np.array([1e-9]),
                                                                    np.array([2e-9, 8e-9]), 70e-9))
    with pytest.raises(RuntimeError, match="feedback edges"):
        search(207)


# recorded presets and the pre-runs' agreement with them

def presets_at(coarse=21, fine=151.503, fb_last=58.2e-9, buffer_delay=0.15e-9, release=60.1e-9):
    return lockrun.Presets(coarse, fine, 4.455e9, LSB, fb_last, buffer_delay, release)


def test_identical_presets_agree():
    assert lockrun.disagreement(presets_at(), presets_at()) == ""


@pytest.mark.parametrize("changed, words", [
    ({"coarse": 22}, "coarse 22"),
    ({"fine": 152.1}, "fine 152"),
    ({"fine": 151.52}, "fine 151.5200"),
    ({"fb_last": 58.2e-9 + 1.5e-12}, "feedback edge +1.500 ps"),
    ({"buffer_delay": 0.15e-9 + 1.5e-12}, "feedback edge -1.500 ps"),
    ({"release": 60.1e-9 - 2e-12}, "release -2.000 ps"),
])
def test_each_difference_is_named_in_both_orders(changed, words):
    assert words in lockrun.disagreement(presets_at(**changed), presets_at())
    assert lockrun.disagreement(presets_at(), presets_at(**changed)) != ""


def test_differences_inside_the_tolerance_agree():
    found = presets_at(fine=151.503 + 0.009, fb_last=58.2e-9 + 0.9e-12, release=60.1e-9 - 0.9e-12)
    assert lockrun.disagreement(found, presets_at()) == ""


def test_presets_that_are_not_numbers_never_agree():
    assert lockrun.disagreement(presets_at(fine=float("nan")), presets_at()) != ""


class FakeProcess:
    def __init__(self):
        self.killed = False

    def kill(self):
        self.killed = True

    def wait(self):
        return 0


class FakeLog:
    def close(self):
        pass


def fake_runs(count):
    return [("run", FakeProcess(), FakeLog(), 0.0, "run.log") for _ in range(count)]


def test_runs_on_agreeing_presets_stand():
    started, relaunched = fake_runs(2), []
    runs, used = lockrun.settled_runs(started, presets_at(fine=151.5031), presets_at(), relaunched.append)
    assert runs is started and used == presets_at() and not relaunched
    assert not any(run[1].killed for run in started)


def test_runs_on_other_presets_are_stopped_and_started_again():
    started = fake_runs(2)
    found = presets_at(fine=153.2)
    runs, used = lockrun.settled_runs(started, found, presets_at(), lambda chosen: ["again", chosen])
    assert runs == ["again", found] and used == found
    assert all(run[1].killed for run in started)


def test_no_recorded_presets_start_the_runs_on_the_found_ones():
    found = presets_at()
    runs, used = lockrun.settled_runs([], found, None, lambda chosen: ["new"])
    assert runs == ["new"] and used is found


def test_recorded_corner_lookup():
    assert lockrun.recorded("nokit_corner") is None
    for name, entry in lockrun.RECORDED.items():
        guess = lockrun.recorded(name)
        assert (guess.coarse, guess.fine, guess.release) == (entry.coarse, entry.fine, entry.release)


def test_prerun_without_release_fails(tmp_path):
    times = np.arange(0, 62e-9, 10e-12)
    wave = np.column_stack([times, np.zeros_like(times), np.zeros_like(times), np.full_like(times, 1.2),
                            np.sin(2 * np.pi * 4.455e9 * times), -np.sin(2 * np.pi * 4.455e9 * times)])
    path = tmp_path / "prerun_a.txt"
    with open(path, "w") as handle:
        handle.write("time v(ref) v(fb) v(hold) v(outp) v(outn)\n")
        np.savetxt(handle, wave)
    with pytest.raises(RuntimeError, match="ends before the detector's release"):
        lockrun.prerun_edges(str(path), 1.2)
