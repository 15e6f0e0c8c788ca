"""Tests of the gate-stress measurement in the vco bench, run on stub waveforms."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
QUIET = 1.0
BASE = ["tail", "gp", "gn", "sp", "md"]


def stress_block():
    text = (ROOT / "benches/vco.sp").read_text()
    start = text.index("  let ox = abs(v(outp) - v(outn))")
    end = text.index("  let const.stress[$code] = oxreg")
    return text[start:end]


def deck(spikes, drop=None):
    """A deck whose nodes sit at QUIET except where spikes lifts one at a time."""
    nodes = {name: f"v{name}" for name in BASE}
    nodes.update({f"xfine.d{k}": f"vd{k}" for k in range(8)})
    for k in range(5):
        for part in "gab":
            nodes[f"xcoarse.{part}{k}"] = f"v{part}{k}"
    lines = ["vco gate stress test", ".subckt fine_stub"]
    for k in range(8):
        lines.append(source(f"vd{k}", f"d{k}", spikes.get(f"xfine.d{k}")))
    lines += [".ends", ".subckt coarse_stub"]
    for k in range(5):
        for part in "gab":
            lines.append(source(f"v{part}{k}", f"{part}{k}", spikes.get(f"xcoarse.{part}{k}")))
    lines += [".ends", ".subckt vco_stub"]
    for name in BASE:
        lines.append(source(f"v{name}", name, spikes.get(name)))
    lines += ["xfine fine_stub", "xcoarse coarse_stub", ".ends", "xvco vco_stub"]
    for name in ["outp", "outn", "vp"]:
        lines.append(source(f"v{name}", name, spikes.get(name)))
    block = stress_block()
    if drop:
        block = block.replace(drop[0], drop[1])
    lines += [".control", "set num_threads=1", "tran 10p 17.3n", block,
              "echo \"oxreg = $&oxreg\"", "echo \"oxstart = $&oxstart\"",
              "echo \"tankpk = $&tankpk\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def source(name, node, spike):
    if spike is None:
        return f"{name} {node} 0 {QUIET}"
    at, level = spike
    return f"{name} {node} 0 pwl(0 {QUIET} {at - 0.1e-9} {QUIET} {at} {level} {at + 0.1e-9} {QUIET})"


def run(tmp_path, spikes, drop=None):
    path = tmp_path / "stress.sp"
    path.write_text(deck(spikes, drop))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    values = dict(re.findall(r"^(oxreg|oxstart|tankpk) = (\S+)$", result.stdout, re.M))
    if result.returncode != 0 or "rror" in result.stdout + result.stderr or len(values) < 3:
        raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])
    return {key: float(value) for key, value in values.items()}


@pytest.mark.parametrize("node, level, against", [
    ("xvco.tail", -0.65, QUIET),
    ("vp", -0.7, QUIET),
    ("xfine.d5", -0.72, QUIET),
    ("xcoarse.a2", 2.75, QUIET),
    ("xcoarse.b4", -0.76, QUIET),
    ("xvco.md", 2.8, QUIET),
])
def test_each_group_reaches_the_figure(tmp_path, node, level, against):
    key = node.replace("xvco.", "")
    got = run(tmp_path, {key: (12e-9, level)})
    assert got["oxreg"] == pytest.approx(abs(level - against), abs=2e-3)
    assert got["oxstart"] == pytest.approx(0, abs=1e-6)


def test_larger_of_two_wins_in_either_order(tmp_path):
    first = run(tmp_path, {"xfine.d1": (10e-9, 2.3), "xcoarse.g3": (14e-9, -0.4)})
    second = run(tmp_path, {"xfine.d1": (10e-9, -0.4), "xcoarse.g3": (14e-9, 2.3)})
    assert first["oxreg"] == pytest.approx(1.4, abs=2e-3)
    assert second["oxreg"] == pytest.approx(1.4, abs=2e-3)


def test_start_up_is_reported_apart(tmp_path):
    got = run(tmp_path, {"outp": (3e-9, 2.9), "outn": (12e-9, 2.2)})
    assert got["oxstart"] == pytest.approx(1.9, abs=2e-3)
    assert got["oxreg"] == pytest.approx(1.2, abs=2e-3)
    assert got["tankpk"] == pytest.approx(2.2, abs=2e-3)


def test_missing_node_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, {}, drop=("xvco.xfine.d$bit", "xvco.xfine.q$bit"))
