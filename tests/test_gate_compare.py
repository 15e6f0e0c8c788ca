"""Comparison of the gate-level and RTL records, and the checks on the runs behind them."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("gate_compare", ROOT / "tests" / "gate" / "compare.py")
COMPARE = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(COMPARE)
RecordError = COMPARE.RecordError

RTL = CASES / "gate_rtl.rec"
ONE_OFF = CASES / "gate_one_off.rec"
UNKNOWN = CASES / "gate_unknown.rec"
TRUNCATED = CASES / "gate_truncated.rec"

FINISH = "tests/gate/gate_tb.sv:177: $finish called at 40022100 (1ps)\n"


def log(path, delays, extra=""):
    path.write_text(extra + "clock_to_output_ps ref {} {} fb {} {}\n".format(*delays) + FINISH)
    return path


def test_identical_records_agree():
    assert COMPARE.mismatches(RTL, RTL, 3) == 0


def test_a_changed_sample_counts_once_in_either_order():
    assert COMPARE.mismatches(ONE_OFF, RTL, 3) == 1
    assert COMPARE.mismatches(RTL, ONE_OFF, 3) == 1
    assert COMPARE.first_difference(ONE_OFF, RTL) == "fb 2: e 3b against e 3a"


def test_an_unknown_bit_counts_even_against_itself():
    assert COMPARE.mismatches(UNKNOWN, RTL, 3) == 1
    assert COMPARE.mismatches(RTL, UNKNOWN, 3) == 1
    assert COMPARE.mismatches(UNKNOWN, UNKNOWN, 3) == 1


@pytest.mark.parametrize("order", ["gate first", "rtl first"])
def test_missing_and_truncated_records_fail(tmp_path, order):
    for bad in (tmp_path / "absent.rec", TRUNCATED):
        pair = (bad, RTL) if order == "gate first" else (RTL, bad)
        with pytest.raises(RecordError):
            COMPARE.mismatches(*pair, 3)


def test_fewer_samples_than_expected_fail():
    with pytest.raises(RecordError, match="4 expected"):
        COMPARE.mismatches(RTL, RTL, 4)


def test_unparsed_lines_fail(tmp_path):
    lines = RTL.read_text().splitlines(keepends=True)
    for bad in ("ref 3 15 91 0f\n", "fb 3 d 74 00\n", "fb 5 d 74\n", "SDF ERROR: bad\n", "ref 3 15 9g 0f 0 0 1 0 0\n"):
        record = tmp_path / "bad.rec"
        record.write_text("".join(lines[:5] + [bad] + lines[6:]))
        with pytest.raises(RecordError):
            COMPARE.read_record(record)


def test_records_of_other_offsets_are_not_compared(tmp_path):
    early = tmp_path / "early.rec"
    early.write_text(RTL.read_text().replace("record 100", "record -100"))
    with pytest.raises(RecordError, match="different offsets"):
        COMPARE.mismatches(early, RTL, 3)


def test_logs_must_show_an_annotated_finished_run(tmp_path):
    warning = "SDF WARNING: slow.sdf:120: TIMINGCHECK not supported.\n"
    assert COMPARE.check_log(log(tmp_path / "good.log", (310, 480, 290, 455), warning), True) == [310, 480, 290, 455]
    assert COMPARE.check_log(log(tmp_path / "rtl.log", (0, 0, 0, 0)), False) == [0, 0, 0, 0]

    with pytest.raises(RecordError, match="not annotated"):
        COMPARE.check_log(log(tmp_path / "bare.log", (0, 0, 0, 0)), True)
    with pytest.raises(RecordError, match="unexpected simulator message"):
        COMPARE.check_log(log(tmp_path / "error.log", (310, 480, 290, 455),
                              "SDF ERROR: slow.sdf:88: Unable to find _123_ in scope gate_tb.dut.\n"), True)
    with pytest.raises(RecordError, match="did not finish"):
        (tmp_path / "crash.log").write_text(warning)
        COMPARE.check_log(tmp_path / "crash.log", True)


def run_folder(folder, gate_record, fast_delay=250):
    (folder / "build_rtl.log").write_text("")
    for corner in COMPARE.CORNERS:
        (folder / f"build_{corner}.log").write_text(
            "sg13g2_stdcell.v:42: sorry: ifnone with an edge-sensitive path is not supported.\n"
            "sg13g2_stdcell.v:852: warning: Timing checks are not supported. Delayed reference and data signals "
            "become copies of the original reference and data signals.\n")
    for name in COMPARE.OFFSETS:
        shutil.copy(RTL, folder / f"rtl_{name}.rec")
        log(folder / f"rtl_{name}.log", (0, 0, 0, 0))
        for corner in COMPARE.CORNERS:
            shutil.copy(gate_record, folder / f"gate_{corner}_{name}.rec")
            delay = 400 if corner == "slow" else fast_delay
            log(folder / f"gate_{corner}_{name}.log", (delay, delay + 100, delay, delay + 100))
    for path in folder.glob("*_early.rec"):
        path.write_text(path.read_text().replace("record 100", "record -100"))


def test_failures_add_up_over_corners_and_offsets(tmp_path):
    run_folder(tmp_path, ONE_OFF)
    lines = []
    assert COMPARE.count_failures(tmp_path, 3, lines.append) == 4
    assert len(lines) == 4 and all("1 of 6 samples differ" in line for line in lines)


def test_a_missing_run_or_a_corner_annotated_twice_fails(tmp_path):
    run_folder(tmp_path, RTL, fast_delay=400)
    with pytest.raises(RecordError, match="slow corner"):
        COMPARE.count_failures(tmp_path, 3, lambda line: None)

    run_folder(tmp_path, RTL)
    assert COMPARE.count_failures(tmp_path, 3, lambda line: None) == 0
    (tmp_path / "gate_fast_early.rec").unlink()
    with pytest.raises(RecordError):
        COMPARE.count_failures(tmp_path, 3, lambda line: None)


def test_an_unexpected_build_message_fails(tmp_path):
    run_folder(tmp_path, RTL)
    with (tmp_path / "build_slow.log").open("a") as build:
        build.write("netlist.v:120: warning: Port 3 (B) of sg13g2_nand2_1 expects 1 bit, got 2.\n")
    with pytest.raises(RecordError, match="unexpected simulator message"):
        COMPARE.count_failures(tmp_path, 3, lambda line: None)
