"""LMS testbench, planted LMS bugs, reset test and synthesis of the loop logic."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CASES = 6
CHECKS_PER_CASE = 4


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)


def simulate(tree, top, bench, work):
    sources = sorted(str(path) for path in (tree / "rtl").glob("*.sv"))
    image = work / f"{top}.vvp"
    build = run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources,
                 str(tree / "tests" / "lms" / bench)], work)
    assert build.returncode == 0, build.stdout + build.stderr
    return run(["vvp", "-n", str(image)], work)


def copy_tree(destination):
    shutil.copytree(ROOT / "rtl", destination / "rtl")
    shutil.copytree(ROOT / "tests", destination / "tests",
                    ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    return destination


def test_clean_bench_passes(tmp_path):
    result = simulate(ROOT, "lms_tb", "lms_tb.sv", tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^failures = 0$", result.stdout, re.MULTILINE)
    assert "FAIL" not in result.stdout
    assert result.stdout.count("\nPASS ") + result.stdout.startswith("PASS ") == CASES * CHECKS_PER_CASE


@pytest.mark.parametrize("patch_name", ["lms_sign_flip.patch", "lms_pairing_offset.patch"])
def test_planted_bug_fails(tmp_path, patch_name):
    patch_file = FAULTS / patch_name
    assert patch_file.read_text().lower().startswith("deliberate test bug")

    tree = copy_tree(tmp_path / "copy")
    applied = run(["patch", "-p1", "--forward", "--input", str(patch_file)], tree)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "fuzz" not in applied.stdout and "offset" not in applied.stdout, applied.stdout

    result = simulate(tree, "lms_tb", "lms_tb.sv", tmp_path)
    print(result.stdout)
    assert result.returncode != 0
    assert "FAIL gain" in result.stdout
    failures = re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert failures and int(failures.group(1)) > 0


def test_reset_leaves_no_unknown_output(tmp_path):
    result = simulate(ROOT, "reset_tb", "reset_tb.sv", tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^failures = 0$", result.stdout, re.MULTILINE)
    assert "PASS no unknown output" in result.stdout


def test_synthesis_has_no_latch(tmp_path):
    sources = " ".join(sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")))
    script = (f"read_slang {sources} --top vestigespur_logic; "
              "synth -top vestigespur_logic; "
              "select -assert-none t:$_DLATCH* t:$dlatch* t:$_ALDFF* t:$aldff*; "
              "stat")
    result = run(["yosys", "-p", script], tmp_path)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr
    cells = re.findall(r"^\s+(\d+) cells$", result.stdout, re.MULTILINE)
    assert cells and int(cells[-1]) > 0
    print(f"cells = {cells[-1]}")


def test_cosim_wrapper_runs_in_ngspice(tmp_path):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = run(["iverilog", "-g2012", "-s", "cosim_top", "-o", "cosim_top.vvp", *sources], tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr

    result = run(["ngspice", "-b", str(ROOT / "tests" / "lms" / "cosim_check.cir")], tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = ([-+.\deE]+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"hold_fall_ns", "sample_cycles", "p0_step", "dtc6_step"}, result.stdout

    # reset released at 20 ns, hold falls four cycles after the third ref edge after it
    assert 60.5 < float(figures["hold_fall_ns"]) < 61.5
    # spacings 9, 9, 9, 9 and 8 from the LFSR seed
    assert float(figures["sample_cycles"]) == pytest.approx(44.0, abs=0.01)
    # at N = 29.5 the modulus and the DTC code alternate every cycle
    assert float(figures["p0_step"]) == pytest.approx(1.0)
    assert float(figures["dtc6_step"]) == pytest.approx(1.0)
