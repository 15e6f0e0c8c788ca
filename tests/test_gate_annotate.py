"""Plain names and a fitted SDF for Icarus, and that Icarus then takes every delay."""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("gate_annotate", ROOT / "tests" / "gate" / "annotate.py")
ANNOTATE = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ANNOTATE)
AnnotateError = ANNOTATE.AnnotateError

NETLIST = (CASES / "gate_netlist.v").read_text()
SDF = (CASES / "gate_slow.sdf").read_text()
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"


def prepared():
    netlist, names = ANNOTATE.plain_netlist(NETLIST)
    sdf, conditional, dropped = ANNOTATE.fit_sdf(ANNOTATE.plain_sdf(SDF, names), ANNOTATE.instances(netlist))
    return netlist, names, sdf, conditional, dropped


def test_escaped_names_become_plain_without_clashing():
    netlist, names, _, _, _ = prepared()
    assert "\\" not in netlist
    assert names == {"converter.sample": "converter_sample_",
                     "converter.sample$_DFF_PN0_": "converter_sample__DFF_PN0_"}
    assert "wire converter_sample;" in netlist and "wire converter_sample_ ;" in netlist
    assert ANNOTATE.instances(netlist) == {"converter_sample__DFF_PN0_", "_0002_", "output1", "output2", "_0003_"}


def test_the_sdf_keeps_every_unconditional_delay():
    _, _, sdf, conditional, dropped = prepared()
    assert (conditional, dropped) == (2, 1)
    assert "COND" not in sdf and "ANTENNA_1" not in sdf
    assert "(INSTANCE converter_sample__DFF_PN0_)" in sdf
    assert "(INTERCONNECT _0002_.X \\hold (0.001::0.001)" in sdf
    assert sdf.count("(IOPATH ") == 5 and sdf.count("(INTERCONNECT ") == 4


def test_a_conditional_arc_alone_fails():
    alone = SDF.replace("    (IOPATH B X (0.151::0.173) (0.205::0.208))\n", "", 1)
    with pytest.raises(AnnotateError, match="conditional arc B to X"):
        ANNOTATE.fit_sdf(ANNOTATE.plain_sdf(alone, ANNOTATE.plain_netlist(NETLIST)[1]), {"_0002_", "output1",
                                                                                         "converter_sample__DFF_PN0_"})


def test_names_outside_the_netlist_fail():
    netlist, names = ANNOTATE.plain_netlist(NETLIST)
    with pytest.raises(AnnotateError, match="not in the netlist"):
        ANNOTATE.plain_sdf(SDF.replace("converter\\.sample\\$_DFF_PN0_)", "converter\\.gap\\$_DFF_PN0_)"), names)
    with pytest.raises(AnnotateError, match="output1"):
        ANNOTATE.fit_sdf(ANNOTATE.plain_sdf(SDF, names), ANNOTATE.instances(netlist) - {"output1"})


@pytest.mark.skipif(shutil.which("iverilog") is None or not CELLS.is_dir(), reason="needs iverilog and the kit")
def test_icarus_takes_the_prepared_sdf(tmp_path):
    netlist, _, sdf, _, _ = prepared()
    for model in ("sg13g2_udp.v", "sg13g2_stdcell.v"):
        text = (CELLS / model).read_text()
        (tmp_path / model).write_text(text.replace("`timescale 1ns/10ps", "`timescale 1ns/1ps"))
    (tmp_path / "netlist.v").write_text(netlist)
    (tmp_path / "slow.sdf").write_text(sdf)
    (tmp_path / "bench.v").write_text("""`timescale 1ns / 1ps
module bench;
    reg ref_clk = 0;
    wire hold, sample;
    realtime edge_time;
    vestigespur_logic dut (.ref_clk(ref_clk), .hold(hold), .sample(sample));
    initial begin
        $sdf_annotate("slow.sdf", dut);
        #10 ref_clk = 1;
        #10 ref_clk = 0;
        #10 ref_clk = 1;
        edge_time = $realtime;
        @(hold);
        $display("hold_delay_ps = %0d", $rtoi(($realtime - edge_time) * 1000.0 + 0.5));
        $finish;
    end
endmodule
""")
    build = subprocess.run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-Tmax", "-o", "bench.vvp",
                            "sg13g2_udp.v", "sg13g2_stdcell.v", "netlist.v", "bench.v"],
                           cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp", "-sdf-warn"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout
    messages = [line for line in run.stdout.splitlines() if line.startswith("SDF")]
    assert messages == ["SDF WARNING: slow.sdf:27: TIMINGCHECK not supported."]
    # ref_clk to the gate 10 ps, its late fall 208 ps, the gate to the port 1 ps
    assert re.search(r"^hold_delay_ps = 219$", run.stdout, re.M), run.stdout
