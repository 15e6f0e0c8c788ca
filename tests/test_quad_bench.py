"""The quad and quad_fmax benches' measurements, run on a stand-in quadgen whose edges are known."""

import shutil
from pathlib import Path

import pytest

from tests import standin

ROOT = Path(__file__).resolve().parents[1]
QUAD = ROOT / "benches" / "quad.sp"
FMAX = ROOT / "benches" / "quad_fmax.sp"

# phase where the quad_fmax steps start, in input cycles
SETTLE = 45
STEP = 52

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# Each lane is a steep tanh of a sine of the divided phase theta (in output cycles), so its
# rising edge sits at theta = lane/4 + skew/360 + asin(level)/(2 pi), and its duty is
# 50% - asin(level)/pi. The edges rise in about 16 ps (48 ps at the drawn lanes' samplers),
# so the quad bench's 5 ps step resolves them. Edges of a few ps fell between its time points
# and moved the spacings by up to 0.5 degree.
STAND_IN = """
.global phase
.subckt quadgen inp inn ck0 ck90 ck180 ck270 ib_div ib_lane0 ib_lane1 ib_lane2 ib_lane3 vdd vss
Rdiv ib_div vss 10k
Rl0 ib_lane0 vss 10k
Rl1 ib_lane1 vss 10k
Rl2 ib_lane2 vss 10k
Rl3 ib_lane3 vss 10k
Btheta theta vss V={theta}
Bi i vss V=0.9 + 0.25*tanh(20*sin(2*pi*v(theta)))
Bib ib vss V=0.9 - 0.25*tanh(20*sin(2*pi*v(theta)))
B0 ck0 vss V={lane0}
B1 ck90 vss V={lane1}
B2 ck180 vss V={lane2}
B3 ck270 vss V={lane3}
.ends quadgen
"""


def lane(index, skew="0", level="0"):
    shift = f"({index}/4 + ({skew})/360)"
    return f"0.6*(1 + tanh(10*(sin(2*pi*(v(theta) - {shift})) - ({level}))))"


def run(tmp_path, bench=QUAD, skews=("0", "0", "0", "0"), levels=("0", "0", "0", "0"), theta="v(phase)/2", lanes=None):
    lanes = lanes or [lane(index, skews[index], levels[index]) for index in range(4)]
    stand_in = STAND_IN.format(theta=theta, lane0=lanes[0], lane1=lanes[1], lane2=lanes[2], lane3=lanes[3])
    text = bench.read_text()
    assert ".include circuits/quadgen.sp" in text
    title, rest = text.split("\n", 1)
    deck = title + "\n.param vdd=1.2\n" + rest.replace(".include circuits/quadgen.sp", stand_in)
    return standin.figures(tmp_path, bench.stem, deck)


def test_ideal_quadrature(tmp_path):
    figures = run(tmp_path)
    assert figures["error_deg"] == pytest.approx(0, abs=0.05)
    assert figures["duty_err_pct"] == pytest.approx(0, abs=0.1)
    assert run(tmp_path, FMAX)["fmax_ghz"] == pytest.approx(8.0)


def test_quad_prints_no_fmax(tmp_path):
    figures = run(tmp_path)
    assert "ivdd_ma" in figures
    assert "fmax_ghz" not in figures


def test_fmax_prints_no_quadrature_figures(tmp_path):
    figures = run(tmp_path, FMAX)
    assert "fmax_ghz" in figures
    assert not {"error_deg", "duty_err_pct", "ivdd_ma"} & figures.keys()


def test_late_ck90_is_spacing_not_fitted_grid(tmp_path):
    # phases 0, 93, 180, 270: spacings 93 and 87, where a fitted grid would give 2.25
    figures = run(tmp_path, skews=("0", "3", "0", "0"))
    assert figures["error_deg"] == pytest.approx(3.0, abs=0.05)


def test_early_ck180(tmp_path):
    figures = run(tmp_path, skews=("0", "0", "-1.5", "0"))
    assert figures["error_deg"] == pytest.approx(1.5, abs=0.05)


def test_wrap_from_ck270_to_ck0(tmp_path):
    # the case that the fitted grid scored 2.09: the spacing from ck270 to ck0 is 93.34
    figures = run(tmp_path, skews=("0", "-2.17", "-2.87", "-3.34"))
    assert figures["error_deg"] == pytest.approx(3.34, abs=0.05)


@pytest.mark.parametrize("skew", ["8*{swing} - 2.4", "8*(0.75 - {swing})"])
def test_worst_drive_in_either_order(tmp_path, skew):
    # 3.6 degrees at one end of the swing range and 0 at the other
    figures = run(tmp_path, skews=("0", skew, "0", "0"))
    assert figures["error_deg"] == pytest.approx(3.6, abs=0.05)


def test_duty_of_one_lane(tmp_path):
    # level 0.0942 gives a duty of 47% and delays that lane's rising edge by 5.40 degrees
    figures = run(tmp_path, levels=("0", "0", "0.0942", "0"))
    assert figures["duty_err_pct"] == pytest.approx(3.0, abs=0.1)
    assert figures["error_deg"] == pytest.approx(5.40, abs=0.05)


def test_lanes_out_of_order_give_no_figure(tmp_path):
    lanes = [lane(0), lane(3), lane(2), lane(1)]
    figures = run(tmp_path, lanes=lanes)
    assert "error_deg" not in figures


def test_stuck_lane_gives_no_figure(tmp_path):
    lanes = [lane(0), lane(1), "0", lane(3)]
    figures = run(tmp_path, lanes=lanes)
    assert "error_deg" not in figures
    assert "duty_err_pct" not in figures


def test_slip_of_one_count_in_ten_fails_the_step(tmp_path):
    # Above the phase where the 7 GHz step starts, the stand-in divides by 2.2.
    start = SETTLE + 2 * STEP
    theta = f"v(phase) > {start} ? {start}/2 + (v(phase) - {start})/2.2 : v(phase)/2"
    figures = run(tmp_path, FMAX, theta=theta)
    assert figures["fmax_ghz"] == pytest.approx(6.0)


def test_slip_from_the_first_step_gives_no_fmax(tmp_path):
    theta = f"v(phase) > {SETTLE} ? {SETTLE}/2 + (v(phase) - {SETTLE})/2.2 : v(phase)/2"
    figures = run(tmp_path, FMAX, theta=theta)
    assert "fmax_ghz" not in figures


def test_dead_divider_gives_no_fmax(tmp_path):
    assert "fmax_ghz" not in run(tmp_path, FMAX, theta="0.1")
    assert "error_deg" not in run(tmp_path, theta="0.1")
