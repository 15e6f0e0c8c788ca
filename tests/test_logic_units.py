"""Self-checking Icarus benches of the register block, lock detection and the sequencer."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# bench, top module, sources under rtl/ (all of them when None), checks it makes
BENCHES = [
    ("regs_tb.sv", "regs_tb", ["regs.sv"], 21),
    ("lock_detect_tb.sv", "lock_detect_tb", ["lock_detect.sv"], 21),
    ("sequencer_tb.sv", "sequencer_tb", None, 34),
]


def run_bench(bench, top, sources, work, tree=ROOT):
    files = sorted((tree / "rtl").glob("*.sv")) if sources is None else [tree / "rtl" / name for name in sources]
    image = work / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, files),
                            str(tree / "tests" / "logic" / bench)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=900)


# Checks that fail today and stay in the bench, each with its reason; they also stand in signoff/pending.
KNOWN_MISSES = {}


@pytest.mark.parametrize("bench, top, sources, checks", BENCHES, ids=[entry[1] for entry in BENCHES])
def test_bench_passes(tmp_path, bench, top, sources, checks):
    done = run_bench(bench, top, sources, tmp_path)
    print(done.stdout)
    known = KNOWN_MISSES.get(top, {})
    misses = re.findall(r"^FAIL (.*?)(?: \(.*)?$", done.stdout, re.MULTILINE)
    unexpected = [miss for miss in misses if miss not in known]
    assert not unexpected, "\n".join(unexpected)
    for miss in misses:
        print(f"listed miss: {miss}: {known[miss]}")
    failures = re.search(r"^failures = (\d+)$", done.stdout, re.MULTILINE)
    assert failures and int(failures.group(1)) == len(misses), done.stdout[-2000:] + done.stderr
    assert (done.returncode == 0) == (not misses), done.stdout[-2000:] + done.stderr
    assert len(re.findall(r"^PASS ", done.stdout, re.MULTILINE)) == checks - len(misses)


@pytest.mark.parametrize("patch_name, bench_index", [
    ("regs_range_low_end.patch", 0),
    ("lock_detect_narrow_window.patch", 1),
    ("lock_detect_loss_window_narrow.patch", 1),
    ("sequencer_search_direction.patch", 2),
])
def test_planted_bug_fails(tmp_path, patch_name, bench_index):
    patch_file = FAULTS / patch_name
    assert patch_file.read_text().lower().startswith("deliberate test bug")

    tree = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    shutil.copytree(ROOT / "tests", tree / "tests", ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    applied = subprocess.run(["patch", "-p1", "--forward", "--input", str(patch_file)], cwd=tree,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "fuzz" not in applied.stdout and "offset" not in applied.stdout, applied.stdout

    bench, top, sources, _ = BENCHES[bench_index]
    done = run_bench(bench, top, sources, tmp_path, tree)
    print(done.stdout)
    assert done.returncode != 0
    assert re.search(r"^FAIL ", done.stdout, re.MULTILINE)
    failures = re.search(r"^failures = (\d+)$", done.stdout, re.MULTILINE)
    assert failures and int(failures.group(1)) > 0
