"""Measurements of the bias testbench, run on behavioural stand-ins with known answers."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

OUTPUTS = ["ib_cp", "ib_dtc", "ib_vco", "ib_div2", "ib_mmd",
           "ib_lane0", "ib_lane1", "ib_lane2", "ib_lane3", "ib_adc"]
FOUR_KT = 4 * 1.380649e-23 * (27 + 273.15)

# cores of the stand-in, on the node names that the bench clamps
STARTS = """
Bdrive drive vss v=0.5*v(vdd)
Rdrive drive ng 1meg
Cng ng vss 1p
Rpg pg vdd 1meg
"""

# starts, but with a 2.5 us time constant, too slow for the deadline after the release
SLOW_START = STARTS.replace("Rdrive drive ng 1meg", "Rdrive drive ng 2.5meg")

# bistable: stays wherever the clamps leave it
NO_START = """
Bcore vss ng i=1u*(1+tanh(20*(v(ng)-0.3)))
Rcore ng vss 300k
Cng ng vss 1p
Rpg pg vdd 1meg
"""

# bistable, but the supply ramp kicks it into its running state
RAMP_ONLY = NO_START + "Ckick vdd ng 2p\n"

# output noise from the thermal noise of a 1 Mohm resistor with a 100 kHz pole
NOISE = """
Rnoise noise vss 1meg
Cnoise noise vss {capacitance}
Gcp vdd ib_cp noise vss 1m
Gdtc vdd ib_dtc noise vss 2m
Gvco vdd ib_vco noise vss 4m
"""
NOISE_CAPACITANCE = 1 / (2 * math.pi * 1e6 * 100e3)


def standin(core, currents=None, vbg=0.4):
    currents = currents or {}
    lines = [".subckt bias vbg vref " + " ".join(OUTPUTS) + " vdd vss", core,
             "Rref1 vdd vref 120k", "Rref2 vref vss 120k",
             f"Bvbg vbg vss v={vbg}*(1+tanh(50*(v(ng)-0.3)))/2"]
    for index, port in enumerate(OUTPUTS):
        current = currents.get(port, 50e-6)
        lines.append(f"B{index} vdd {port} i={current}*(1+tanh(50*(v(ng)-0.3)))/2")
    lines.append(NOISE.format(capacitance=NOISE_CAPACITANCE))
    lines.append(".ends bias")
    return "\n".join(lines) + "\n"


def run_bench(work, cells, edits=()):
    title, body = BENCH.read_text().split("\n", 1)
    for old, new in edits:
        assert old in body, old
        body = body.replace(old, new)
    header = "\n".join([
        f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
        ".option seed=1 method=trap",
        ".temp 27",
        ".param vdd=1.2",
    ])
    deck = work / "run.sp"
    deck.write_text(f"{title}\n{header}\n{cells}\n{body}")
    shutil.copy(KIT / ".spiceinit", work / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return result, figures


def started(figures):
    return figures.get("startup_ok") == 1


def test_core_that_starts_passes(tmp_path):
    result, figures = run_bench(tmp_path, standin(STARTS))
    assert result.returncode == 0, result.stdout + result.stderr
    assert started(figures)
    assert figures["start_fails"] == 0
    assert figures["i_cp_ua"] == pytest.approx(50, abs=0.1)
    assert figures["i_adc_ua"] == pytest.approx(50, abs=0.1)
    assert figures["vbg_v"] == pytest.approx(0.4, abs=1e-3)
    assert figures["vref_v"] == pytest.approx(0.6, abs=1e-3)
    # 1 Mohm and 1 pF from about 6 mV up to 0.314 V, where ib_vco passes 40 uA
    assert 600 < figures["held_start_ns"] < 800


def test_core_without_start_up_fails(tmp_path):
    result, figures = run_bench(tmp_path, standin(NO_START))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["startup_ok"] == 0
    assert figures["start_fails"] == 6


def test_core_that_starts_only_on_the_ramp_fails(tmp_path):
    result, figures = run_bench(tmp_path, standin(RAMP_ONLY))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["startup_ok"] == 0
    assert figures["start_fails"] == 3


def test_core_that_starts_late_fails(tmp_path):
    result, figures = run_bench(tmp_path, standin(SLOW_START))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["startup_ok"] == 0
    assert figures["start_fails"] == 3


@pytest.mark.parametrize("port", ["ib_cp", "ib_adc"])
@pytest.mark.parametrize("current", [30e-6, 100e-6])
def test_one_output_off_its_current_fails(tmp_path, port, current):
    result, figures = run_bench(tmp_path, standin(STARTS, {port: current}))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["startup_ok"] == 0
    assert figures["start_fails"] == 6


def test_low_vbg_fails(tmp_path):
    result, figures = run_bench(tmp_path, standin(STARTS, vbg=0.1))
    assert figures["startup_ok"] == 0


@pytest.mark.parametrize("low, high", [("ib_cp", "ib_adc"), ("ib_adc", "ib_cp")])
def test_spread_takes_the_worst_output(tmp_path, low, high):
    result, figures = run_bench(tmp_path, standin(STARTS, {low: 45e-6, high: 55e-6}))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["i_spread_pct"] == pytest.approx(10, abs=0.05)
    assert started(figures)


def test_output_noise_known_answer(tmp_path):
    result, figures = run_bench(tmp_path, standin(STARTS))
    assert result.returncode == 0, result.stdout + result.stderr
    for output, transconductance in [("cp", 1e-3), ("dtc", 2e-3), ("vco", 4e-3)]:
        for label, frequency in [("10k", 1e4), ("100k", 1e5), ("1m", 1e6), ("10m", 1e7)]:
            pole = 1 + (frequency / 100e3) ** 2
            expected = transconductance ** 2 * FOUR_KT * 1e6 / pole
            assert figures[f"ib_{output}_noise_{label}"] == pytest.approx(expected, rel=0.02)


def test_short_run_fails(tmp_path):
    result, figures = run_bench(tmp_path, standin(STARTS), [("tran 5n 20u", "tran 5n 19u")])
    assert not started(figures)


def test_missing_block_fails(tmp_path):
    result, figures = run_bench(tmp_path, "")
    assert result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert not started(figures)


def test_noise_sweep_off_its_points_gives_no_density(tmp_path):
    edit = ("dec 1 10k 10meg", "dec 1 10k 1meg")
    result, figures = run_bench(tmp_path, standin(STARTS), [edit])
    for output in ("cp", "dtc", "vco"):
        for label in ("10k", "100k", "1m", "10m"):
            assert figures[f"ib_{output}_noise_{label}"] == -1
