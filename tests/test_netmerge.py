"""Parallel extracted fingers merged into one device: what merges, what adds up, and that the kit's model agrees."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from model import netmerge

FINGER = "X{n} {d} g {s} vss sg13_lv_nmos ad={ad}p pd={pd}u as={as_}p ps={ps}u w={w}u l=0.13u pre_layout=0"


def finger(n, d="out", s="vss", w="1.5", ad="0.285", pd="1.88", as_="0.51", ps="3.68"):
    return FINGER.format(n=n, d=d, s=s, w=w, ad=ad, pd=pd, as_=as_, ps=ps)


def instances(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def params(line):
    return dict(field.split("=", 1) for field in line.split()[6:])


def test_turned_finger_adds_its_source_side_to_the_drain():
    text = "\n".join([".subckt c out vss", finger(0), finger(1, d="vss", s="out"), ".ends c"])
    merged = instances(netmerge.merge_parallel(text))
    assert len(merged) == 1
    got = params(merged[0])
    assert got["m"] == "2"
    assert netmerge.number(got["w"]) == pytest.approx(1.5e-6)
    assert netmerge.number(got["ad"]) == pytest.approx((0.285e-12 + 0.51e-12) / 2)
    assert netmerge.number(got["as"]) == pytest.approx((0.51e-12 + 0.285e-12) / 2)
    assert netmerge.number(got["pd"]) == pytest.approx((1.88e-6 + 3.68e-6) / 2)
    assert got["pre_layout"] == "0"


def test_fingers_of_other_width_gate_or_net_stay_apart():
    text = "\n".join([".subckt c out vss", finger(0), finger(1, w="1.4"), finger(2).replace(" g ", " h "),
                      finger(3, d="other"), ".ends c"])
    assert len(instances(netmerge.merge_parallel(text))) == 4


def test_schematic_instances_are_left_to_the_model():
    text = "\n".join([".subckt c out vss", "XM1 out g vss vss sg13_lv_nmos w=1.5u l=0.13u",
                      "XM2 out g vss vss sg13_lv_nmos w=1.5u l=0.13u", ".ends c"])
    assert netmerge.merge_parallel(text).splitlines()[1:3] == text.splitlines()[1:3]


def test_groups_do_not_cross_a_subcircuit_end():
    text = "\n".join([".subckt a out vss", finger(0), ".ends a", ".subckt b out vss", finger(1), ".ends b"])
    lines = netmerge.merge_parallel(text).splitlines()
    assert lines.index(".ends a") == 2 and lines[3] == ".subckt b out vss" and lines[4].startswith("X1 ")


def test_garbled_size_fails():
    text = "\n".join([".subckt c out vss", finger(0, w="1.5x"), ".ends c"])
    with pytest.raises(ValueError):
        netmerge.merge_parallel(text)


def test_kit_model_gives_the_same_current_and_gate_charge(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    fingers = [finger(0), finger(1, d="vss", s="out"), finger(2), finger(3, d="vss", s="out", ad="0.51", as_="0.285")]
    cells = {"split": "\n".join([".subckt c out vss g"] + fingers + [".ends c"])}
    cells["merged"] = netmerge.merge_parallel(cells["split"])
    (tmp_path / ".spiceinit").write_text((kit / ".spiceinit").read_text())
    currents = {}
    for name, cell in cells.items():
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"""{name} fingers
.lib {kit}/models/cornerMOSlv.lib mos_tt
{cell}
X1 d 0 g c
Vd d 0 0.6
Vg g 0 dc 0.8 ac 1
.control
set num_threads=1
op
print i(vd)
ac lin 1 1e9 1e9
print imag(i(vg))
.endc
.end
""")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120, env={**os.environ, "PDK": "ihp-sg13g2"})
        current = re.search(r"i\(vd\)\s*=\s*(\S+)", result.stdout)
        charge = re.search(r"imag\(i\(vg\)\)\s*=\s*(\S+)", result.stdout)
        assert current and charge, result.stdout[-2000:] + result.stderr[-2000:]
        currents[name] = (float(current[1]), float(charge[1]))
    assert abs(currents["split"][0]) > 1e-4 and abs(currents["split"][1]) > 1e-6
    assert currents["merged"][0] == pytest.approx(currents["split"][0], rel=1e-6)
    assert currents["merged"][1] == pytest.approx(currents["split"][1], rel=1e-6)


def test_copy_follows_includes_and_merges(tmp_path):
    (tmp_path / "extracted.spice").write_text("\n".join([".subckt c out vss g", finger(0), finger(1), ".ends c"]))
    (tmp_path / "cells.spice").write_text("* cells\n.include extracted.spice\n.subckt d a\n.ends d\n")
    text = Path(netmerge.merged_copy(tmp_path / "cells.spice", tmp_path)).read_text()
    assert len(instances(text)) == 1 and params(instances(text)[0])["m"] == "2"
    assert ".subckt d a" in text and ".include" not in text


def test_copy_of_a_missing_include_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".include gone.spice\n")
    with pytest.raises(FileNotFoundError):
        netmerge.merged_copy(tmp_path / "cells.spice", tmp_path)
