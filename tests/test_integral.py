"""Integral path bench, and its planted dither and gear bugs."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CHECKS = 20


def run_bench(tree, work):
    binary = work / "integral_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(tree / "tests/integral/integral_tb.sv"),
                            str(tree / "rtl/integral.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)


def test_integral_bench(tmp_path):
    done = run_bench(ROOT, tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stdout[-2000:]
    assert re.search(r"^failures = 0$", done.stdout, re.MULTILINE)
    assert "FAIL" not in done.stdout
    assert len(re.findall(r"^PASS ", done.stdout, re.MULTILINE)) == CHECKS


@pytest.mark.parametrize("patch_name, failed_check", [
    ("integral_no_dither.patch", "mean within 1/64 LSB"),
    ("integral_dither_carry.patch", "toggles between n and n + 1"),
    ("integral_gear_1x.patch", "fast gear moves 8 LSB"),
    ("integral_gear_256x.patch", "fast gear moves 8 LSB"),
])
def test_planted_bug_fails(tmp_path, patch_name, failed_check):
    patch_file = FAULTS / patch_name
    assert patch_file.read_text().lower().startswith("deliberate test bug")

    tree = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    shutil.copytree(ROOT / "tests", tree / "tests", ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    applied = subprocess.run(["patch", "-p1", "--forward", "--input", str(patch_file)], cwd=tree,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "fuzz" not in applied.stdout and "offset" not in applied.stdout, applied.stdout

    done = run_bench(tree, tmp_path)
    print(done.stdout)
    assert done.returncode != 0
    assert re.search(rf"^FAIL .*{re.escape(failed_check)}", done.stdout, re.MULTILINE)
    failures = re.search(r"^failures = (\d+)$", done.stdout, re.MULTILINE)
    assert failures and int(failures.group(1)) > 0
