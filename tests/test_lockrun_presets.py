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
