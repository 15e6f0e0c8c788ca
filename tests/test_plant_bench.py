"""The logic bench's tally of failed checks, and its script on a run that cannot finish."""

import importlib.util
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "tests" / "cocotb" / "bench.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)
TallyError = BENCH.TallyError
tally = BENCH.tally


def results(path, names):
    cases = "".join(f'<testcase name="{name}" classname="logic_cases"/>' for name in names)
    path.write_text(f'<testsuites><testsuite name="all">{cases}</testsuite></testsuites>')
    return path


def records(path, rows):
    path.write_text("".join(json.dumps({"case": name, "checks": checks, "failures": failures}) + "\n"
                            for name, checks, failures in rows))
    return path


def test_failures_add_up_and_misses_are_listed(tmp_path):
    xml = results(tmp_path / "results.xml", ["a", "b", "c"])
    jsonl = records(tmp_path / "records.jsonl", [("first", 4, 0), ("second", 5, 2), ("third", 3, 1)])
    failures, missed = tally(xml, jsonl, expected=3)
    assert failures == 3
    assert missed == [("second", 5, 2), ("third", 3, 1)]


def test_clean_cases_give_zero(tmp_path):
    xml = results(tmp_path / "results.xml", ["a", "b"])
    jsonl = records(tmp_path / "records.jsonl", [("first", 4, 0), ("second", 5, 0)])
    assert tally(xml, jsonl, expected=2) == (0, [])


@pytest.mark.parametrize("rows, cases", [
    ([("first", 4, 0)], 2),
    ([("first", 4, 0), ("first", 4, 0)], 2),
    ([("first", 4, 0), ("second", 0, 0)], 2),
    ([("first", 4, 5), ("second", 4, 0)], 2),
    ([("first", 4, 0), ("second", 4, 0)], 3),
])
def test_unfinished_or_inconsistent_runs_raise(tmp_path, rows, cases):
    xml = results(tmp_path / "results.xml", [f"case{i}" for i in range(cases)])
    jsonl = records(tmp_path / "records.jsonl", rows)
    with pytest.raises(TallyError):
        tally(xml, jsonl, expected=2)


def test_missing_or_garbled_files_raise(tmp_path):
    xml = results(tmp_path / "results.xml", ["a"])
    with pytest.raises(TallyError):
        tally(tmp_path / "absent.xml", records(tmp_path / "r.jsonl", [("first", 1, 0)]), expected=1)
    with pytest.raises(TallyError):
        tally(xml, tmp_path / "absent.jsonl", expected=1)
    (tmp_path / "garbled.jsonl").write_text('{"case": "first", "checks": "many"}\n')
    with pytest.raises(TallyError):
        tally(xml, tmp_path / "garbled.jsonl", expected=1)
    (tmp_path / "broken.xml").write_text("<testsuites><testcase")
    with pytest.raises(TallyError):
        tally(tmp_path / "broken.xml", records(tmp_path / "r.jsonl", [("first", 1, 0)]), expected=1)


def test_no_failures_figure_when_the_cases_cannot_run(tmp_path):
    """The logic_bench row then fails for want of its figure, while the reset figures are still judged."""
    tree = tmp_path / "copy"
    for folder in ("rtl", "model", "tests"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    harness = tree / "tests" / "cocotb" / "harness.py"
    harness.write_text(harness.read_text().replace("from model.plant import Plant", "from model.absent import Plant"))
    work = tmp_path / "work"
    work.mkdir()
    done = subprocess.run(["bash", str(tree / "tests" / "logic_bench.sh")], capture_output=True, text=True,
                          timeout=600, env={**os.environ, "SIGNOFF_DIR": str(work)})
    print(done.stdout, done.stderr)
    assert not re.search(r"^failures = ", done.stdout, re.MULTILINE)
    assert "no failures figure" in done.stderr
    assert re.search(r"^reset_unknowns = 0$", done.stdout, re.MULTILINE)


summarise = BENCH.summarise


def sweep_folder(folder, rows):
    """rows of (case, checks, failures, time to calibrated)."""
    folder.mkdir()
    results(folder / "results.xml", [row[0] for row in rows])
    (folder / "records.jsonl").write_text("".join(
        json.dumps({"case": name, "checks": checks, "failures": failures, "calibrated_us": at}) + "\n"
        for name, checks, failures, at in rows))
    return folder, len(rows)


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_takes_the_slowest_calibration_of_every_folder(tmp_path, order):
    first = sweep_folder(tmp_path / "a", [("w1", 3, 0, 227.5), ("w2", 3, 0, 412.0)][::order])
    second = sweep_folder(tmp_path / "b", [("w3", 3, 1, 241.6), ("w4", 3, 3, None)][::order])
    failures, missed, slowest = summarise([first, second][::order])
    assert failures == 4
    assert sorted(missed) == [("w3", 3, 1), ("w4", 3, 3)]
    assert slowest == 412.0


def test_sweep_without_its_times_or_cases_raises(tmp_path):
    folder, count = sweep_folder(tmp_path / "a", [("w1", 3, 0, 227.5), ("w2", 3, 0, 230.0)])
    with pytest.raises(TallyError):
        summarise([(folder, count + 1)])
    records(folder / "records.jsonl", [("w1", 3, 0), ("w2", 3, 0)])
    with pytest.raises(TallyError):
        summarise([(folder, count)])


def test_sweep_words_span_the_range_and_its_slow_residues():
    words = BENCH.sweep_words()
    assert words[0] == 1900544 and words[-1] == 1996685
    assert words == sorted(set(words))
    for ratio in (29.118, 29.882, 29.964, 29.5, 30.46):
        assert round(ratio * 65536) in words
