"""Measurements written in the adc_comparator and pfdcp decks, run in ngspice on known signals."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
CELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or not MODELS.is_dir(), reason="needs ngspice and the kit")

HEADER = f""".lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.option method=trap
.temp 27
.param vdd=1.2
"""


def run_deck(tmp_path, text):
    shutil.copy(PDK / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(text)
    env = dict(os.environ, PDK_ROOT=str(PDK.parent), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert found, f"{name} not printed"
    return float(found[-1])


# comparator offset

def comparator_deck(shift=None, ramp=None):
    lines = (ROOT / "benches/adc_comparator.sp").read_text().splitlines()
    body = "\n".join(lines[1:])
    if shift is not None:
        body = body.replace("Xcmp inp cm clk", "Xcmp inq cm clk")
        body = body.replace("Vcm cm 0 {vdd/2}", f"Vcm cm 0 {{vdd/2}}\nVshift inq inp dc {shift}")
    if ramp is not None:
        body = re.sub(r"^Vramp inp 0 .*$", f"Vramp inp 0 {ramp}", body, flags=re.M)
    return "\n".join([lines[0], HEADER, f".include {ROOT}/circuits/strongarm.sp", f".include {CELLS}", body])


def test_offset_follows_a_positive_input_shift(tmp_path):
    output = run_deck(tmp_path, comparator_deck(shift="5m"))
    assert figure(output, "offset_mv") == pytest.approx(-5, abs=0.3)


def test_offset_follows_a_negative_input_shift(tmp_path):
    output = run_deck(tmp_path, comparator_deck(shift="-3.2m"))
    assert figure(output, "offset_mv") == pytest.approx(3.2, abs=0.3)


def test_offset_beyond_the_ramp_fails(tmp_path):
    output = run_deck(tmp_path, comparator_deck(shift="30m"))
    assert "offset_mv" not in output
    assert "a measurement failed" in output


def test_missing_ramp_fails(tmp_path):
    output = run_deck(tmp_path, comparator_deck(ramp="dc {vdd/2-30m}"))
    assert "offset_mv" not in output


# oscillator ripple on the sampling cap

def ripple_block():
    deck = (ROOT / "benches/pfdcp.sp").read_text()
    start = deck.index("let tso = -1")
    stop = deck.index("linearize v(vp) v(xadc.vs)")
    measure = deck[start:stop]
    start = deck.index("* oscillator ripple on the sampling cap")
    stop = deck.index('set vpripple = "$&vp2"')
    return measure, deck[start:stop]


def ripple_deck(amplitude2, amplitude1=0.0, slope=2e6, open_time=16.5e-9, fosc=4.4e9):
    measure, ripple = ripple_block()
    return f"""ripple measurement on a known signal
.param vdd=1.2
Vdd vdd 0 1.2
Voutp outp 0 sin(0.6 0.3 {fosc})
Voutn outn 0 sin(0.6 -0.3 {fosc})
Vvp vp 0 0.6
.subckt held
Bvs vs 0 v = 0.6 + {slope}*time + {amplitude2}*sin(2*pi*{2 * fosc}*time + 0.7) + {amplitude1}*sin(2*pi*{fosc}*time + 1.9)
Vtrk trk 0 pwl(0 1.2 {open_time} 1.2 {open_time + 50e-12} 0)
Rtrk trk 0 1meg
.ends
Xadc held
.control
set num_threads=1
set ok = 1
tran 5p 20n 13.333n
{measure}
linearize v(vp) v(xadc.vs)
{ripple}
if $ok = 1
  let sample_ripple_mv = $vsripple*1e3
  print sample_ripple_mv
else
  echo "ripple: a measurement failed"
end
.endc
.end
"""


def test_ripple_at_twice_the_oscillator_frequency(tmp_path):
    output = run_deck(tmp_path, ripple_deck(0.2e-3))
    assert figure(output, "sample_ripple_mv") == pytest.approx(0.2, rel=0.05)


def test_ripple_adds_the_fundamental(tmp_path):
    output = run_deck(tmp_path, ripple_deck(0.2e-3, amplitude1=0.1e-3))
    assert figure(output, "sample_ripple_mv") == pytest.approx(0.3, rel=0.05)


def test_slope_alone_is_no_ripple(tmp_path):
    output = run_deck(tmp_path, ripple_deck(0.0, slope=2e7))
    assert figure(output, "sample_ripple_mv") < 0.01


def test_switch_that_never_opens_fails(tmp_path):
    output = run_deck(tmp_path, ripple_deck(0.2e-3, open_time=30e-9))
    assert "sample_ripple_mv" not in output
