"""The dtc bench's measurements, run on a stand-in DTC whose delay, memory and slope are known."""

import re
import shutil
from pathlib import Path

import pytest

from tests import standin

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dtc.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# The stand-in ramp is reset to a start level while its input is low and charged at 100 uA into
# 100 fF (1 mV/ps) while it is high, and it trips at 0.8 V. The start level falls by 1.3 mV a code,
# so the LSB is 1.3 ps and the range 331.5 ps. A sample taken at the trip keeps the last code's
# top bit, and the start level moves by {memory} volts when it was set, so in steady
# running a code after one at 128 or above comes {memory} V over 1 mV/ps later than from idle.
STAND_IN = """
.model pass_low sw(vt=-0.6 ron=100 roff=1e12)
.model pass_high sw(vt=0.6 ron=100 roff=1e12)

.subckt bias vbg vref ib_cp ib_dtc ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc vdd vss
Rdtc ib_dtc vss 10k
.ends bias

.subckt mmd_tspc clk p modin modout out vdd vss
* master follows the inverted slave while clk is low, and the slave the master while it is high
Binvert slave_n vss V=1.2 - v(slave)
Smaster slave_n master vss clk pass_low
Bmaster master_buffered vss V=v(master)
Sslave master_buffered slave clk vss pass_high
Cmaster master vss 10f
Cslave slave vss 10f
Rmaster master vss 1e9
Rslave slave vss 1e9
Bout out vss V=0.6*(1 + tanh((v(slave) - 0.6)/0.02))
.ends mmd_tspc

.subckt sg13g2_dfrbp_1 q q_n clk d reset_b vdd vss
Cclk clk vss 2f
.ends sg13g2_dfrbp_1

.subckt dtc in out d0 d1 d2 d3 d4 d5 d6 d7 ibias vdd vss
Rsupply vdd vss 12k
Vtrip trip vss 0.8
Bcode code vss V=(v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7))/1.2
Bstart start vss V=0.5 - 1.3e-3*v(code) - {bow}*4*v(code)*(255 - v(code))/65025 - {memory}*v(last)/1.2
Cramp ramp vss 100f
Bcharge vss ramp I=100u*(1 + {steeper}*v(d7)/1.2)*(1 + tanh((v(in) - 0.6)/0.02))/2
Sreset ramp start vss in pass_low
Bout out vss V={alive}*0.6*(1 + tanh((v(ramp) - v(trip))/0.02))
* the top bit is taken in the 300 ps after the trip and held to the next edge
Btake take vss V=(v(out) > 0.6 && v(ramp) < 1.1) ? 1 : 0
Stake d7 last take vss pass_high
Clast last vss 10f
Rlast last vss 1e9
.ends dtc
"""

NAMES = ("range_ps", "lsb_ps", "inl_ps", "dnl_lsb", "delay0_ps", "ivdd_ma", "alternating_error_ps",
         "random_error_ps", "sequence_error_ps", "slope_code0_mv_ps", "slope_code255_mv_ps")


def run(tmp_path, memory="0", bow="0", steeper="0", alive="1", late_divider=False):
    text = BENCH.read_text()
    title, rest = text.split("\n", 1)
    # the nodeset and the .ic name the real DTC's and divider's inner nodes
    rest, count = re.subn(r"\n\.nodeset .*?\n(\+.*\n)*", "\n", rest)
    assert count == 1
    rest, count = re.subn(r"\n\.ic v\(xdiv\..*\n", "\n", rest)
    assert count == 1
    stand_in = STAND_IN.format(memory=memory, bow=bow, steeper=steeper, alive=alive)
    if late_divider:
        # the divider wakes with its output high, so its first rising edge comes one clock late
        stand_in += ".ic v(xdiv.slave)=1.2\n"
    figures = standin.figures(tmp_path, "dtc", title + "\n.param vdd=1.2\n" + stand_in + rest, timeout=900)
    return {name: value for name, value in figures.items() if name in NAMES}


def test_linear_dtc_without_memory(tmp_path):
    figures = run(tmp_path)
    assert figures["lsb_ps"] == pytest.approx(1.3, abs=0.01)
    assert figures["range_ps"] == pytest.approx(331.5, abs=1)
    assert figures["inl_ps"] < 0.1
    # the sweep's and the sequence run's time steps differ, which leaves about 0.15 ps
    assert figures["sequence_error_ps"] < 0.2
    assert figures["slope_code0_mv_ps"] == pytest.approx(1.0, abs=0.02)
    assert figures["slope_code255_mv_ps"] == pytest.approx(1.0, abs=0.02)
    assert figures["ivdd_ma"] == pytest.approx(0.1, abs=0.002)


@pytest.mark.parametrize("memory", ["5e-3", "-5e-3"])
def test_memory_of_the_last_code_either_sign(tmp_path, memory):
    figures = run(tmp_path, memory=memory)
    assert figures["alternating_error_ps"] == pytest.approx(5.0, abs=0.2)
    assert figures["random_error_ps"] == pytest.approx(5.0, abs=0.2)
    assert figures["sequence_error_ps"] == pytest.approx(5.0, abs=0.2)
    assert figures["inl_ps"] < 0.1


def test_bowed_transfer(tmp_path):
    # 2 mV of bow at mid-scale is 2 ps off the end-point line
    figures = run(tmp_path, bow="2e-3")
    assert figures["inl_ps"] == pytest.approx(2.0, abs=0.1)
    assert figures["range_ps"] == pytest.approx(331.5, abs=1)
    assert figures["sequence_error_ps"] < 0.2


def test_slopes_at_each_end_not_swapped(tmp_path):
    figures = run(tmp_path, steeper="0.5")
    assert figures["slope_code0_mv_ps"] == pytest.approx(1.0, abs=0.02)
    assert figures["slope_code255_mv_ps"] == pytest.approx(1.5, abs=0.03)


def test_dead_dtc_gives_no_figures(tmp_path):
    figures = run(tmp_path, alive="0")
    assert not figures


def test_late_divider_gives_no_figures(tmp_path):
    # edges one clock late are out of step with the code changes of the sequence run
    figures = run(tmp_path, late_divider=True)
    assert not figures
