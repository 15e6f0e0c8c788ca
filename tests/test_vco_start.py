"""Tests of the start-up measurement in the vco_start bench, run on stub waveforms."""
from pathlib import Path

import pytest

from tests.standin import figures

ROOT = Path(__file__).resolve().parents[1]


def measure_block():
    text = (ROOT / "benches/vco_start.sp").read_text()
    start = text.index("* peak, final swing")
    end = text.index(".endc")
    return text[start:end]


def run(tmp_path, outp, ox):
    deck = "\n".join([
        "vco_start test",
        f"vp outp 0 pwl({outp})",
        "vn outn 0 0",
        f"vox oxnode 0 pwl({ox})",
        ".control",
        "set num_threads=1",
        "tran 1n 1.6u",
        "let vd = v(outp) - v(outn)",
        "let ox = v(oxnode)",
        measure_block(),
        ".endc",
        ".end",
    ]) + "\n"
    found = figures(tmp_path, "start", deck, timeout=120)
    values = {key: value for key, value in found.items() if key.startswith("startup_")}
    if len(values) < 3:
        raise RuntimeError(f"no start-up figures printed: {found}")
    return values


def test_slow_ramp(tmp_path):
    got = run(tmp_path, "0 0 1n 0 501n 1 1.6u 1", "0 1.2 800n 1.3 801n 1.2 1.6u 1.2")
    assert got["startup_peak_v"] == pytest.approx(1.3, abs=1e-3)
    assert got["startup_swing_v"] == pytest.approx(1.0, abs=1e-3)
    assert got["startup_us"] == pytest.approx(0.45, abs=2e-3)


def test_early_overshoot_is_the_peak(tmp_path):
    got = run(tmp_path, "0 0 300n 2 400n 0.9 1.6u 0.9", "0 1.1 300n 2.1 400n 1.3 1.6u 1.3")
    assert got["startup_peak_v"] == pytest.approx(2.1, abs=1e-3)
    assert got["startup_swing_v"] == pytest.approx(0.9, abs=1e-3)
    assert got["startup_us"] == pytest.approx(0.1205, abs=2e-3)


def test_tank_that_never_starts_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, "0 0 1.6u 0.002", "0 1.2 1.6u 1.2")
