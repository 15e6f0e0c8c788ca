"""The logic reset bench script: its figures, its planted missing reset, and its failure on a broken run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("reset_unknowns", "reset_vector_errors", "reset_hold_errors")


def copy_tree(destination):
    shutil.copytree(ROOT / "rtl", destination / "rtl")
    shutil.copytree(ROOT / "tests", destination / "tests",
                    ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    return destination


def run_script(tree, work):
    work.mkdir(exist_ok=True)
    return subprocess.run(["bash", str(tree / "tests" / "logic_reset.sh")], capture_output=True, text=True,
                          timeout=600, env={**os.environ, "SIGNOFF_DIR": str(work)})


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", stdout, re.MULTILINE)}


def test_clean_logic_prints_zero_figures(tmp_path):
    done = run_script(ROOT, tmp_path / "work")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert figures(done.stdout) == {name: 0 for name in FIGURES}


def test_missing_reset_shows_in_the_figure(tmp_path):
    tree = copy_tree(tmp_path / "copy")
    patch_file = tree / "tests" / "faults" / "lms_accumulator_no_reset.patch"
    assert patch_file.read_text().lower().startswith("deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "--forward", "--input", str(patch_file)], cwd=tree,
                             capture_output=True, text=True)
    assert applied.returncode == 0 and "offset" not in applied.stdout, applied.stdout
    done = run_script(tree, tmp_path / "work")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert figures(done.stdout)["reset_unknowns"] > 0


def test_simulator_error_fails(tmp_path):
    tree = copy_tree(tmp_path / "copy")
    bench = tree / "tests" / "lms" / "reset_tb.sv"
    bench.write_text(bench.read_text().replace("        $finish;\n    end\n\nendmodule",
                                               "        $fatal(1, \"broken run\");\n    end\n\nendmodule"))
    assert "broken run" in bench.read_text()
    done = run_script(tree, tmp_path / "work")
    print(done.stdout, done.stderr)
    assert done.returncode != 0


def test_missing_figure_fails(tmp_path):
    tree = copy_tree(tmp_path / "copy")
    bench = tree / "tests" / "lms" / "reset_tb.sv"
    text = bench.read_text()
    assert "reset_hold_errors = %0d" in text
    bench.write_text(text.replace("reset_hold_errors = %0d", "reset_hold_errors: %0d"))
    done = run_script(tree, tmp_path / "work")
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "reset_hold_errors" not in figures(done.stdout)
