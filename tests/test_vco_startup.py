"""Tests of the start-up time measurement in the vco bench, run on stub waveforms."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def startup_block():
    text = (ROOT / "benches/vco.sp").read_text()
    start = text.index("meas tran settled max vd")
    end = text.index("let const.startup[0] = tstart") + len("let const.startup[0] = tstart")
    return text[start:end]


def run(tmp_path, outp):
    deck = "\n".join([
        "vco start-up test",
        f"vp outp 0 pwl({outp})",
        "vn outn 0 0",
        ".control",
        "set num_threads=1",
        "let startup = vector(2)*0 - 1",
        "tran 10p 25n",
        "let vd = v(outp) - v(outn)",
        startup_block(),
        "setplot const",
        "let found = startup[0]",
        "echo \"startup = $&found\"",
        ".endc",
        ".end",
    ]) + "\n"
    path = tmp_path / "startup.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    found = re.search(r"^startup = (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr or not found:
        raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])
    return float(found.group(1))


def test_ramp_reaches_ninety_percent(tmp_path):
    assert run(tmp_path, "0 0 10n 1 25n 1") == pytest.approx(9e-9, rel=1e-3)


def test_overshoot_counts_its_first_crossing(tmp_path):
    assert run(tmp_path, "0 0 2n 2 6n 1 25n 1") == pytest.approx(0.9e-9, rel=1e-3)


def test_slower_start_reads_longer(tmp_path):
    assert run(tmp_path, "0 0 20n 1 25n 1") == pytest.approx(18e-9, rel=1e-3)


def test_swing_that_falls_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, "0 1 10n 0.5 25n 0.5")
