"""Self-checking Icarus benches of the register block, lock detection and the sequencer."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# bench, top module, sources under rtl/ (all of them when None), checks it makes
BENCHES = [
    ("regs_tb.sv", "regs_tb", ["regs.sv"], 21),
    ("lock_detect_tb.sv", "lock_detect_tb", ["lock_detect.sv"], 17),
    ("sequencer_tb.sv", "sequencer_tb", None, 34),
]


def run_bench(bench, top, sources, work):
    files = sorted((ROOT / "rtl").glob("*.sv")) if sources is None else [ROOT / "rtl" / name for name in sources]
    image = work / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, files),
                            str(ROOT / "tests" / "logic" / bench)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=900)


@pytest.mark.parametrize("bench, top, sources, checks", BENCHES, ids=[entry[1] for entry in BENCHES])
def test_bench_passes(tmp_path, bench, top, sources, checks):
    done = run_bench(bench, top, sources, tmp_path)
    print(done.stdout)
    misses = re.findall(r"^FAIL .*$", done.stdout, re.MULTILINE)
    assert not misses, "\n".join(misses)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    assert re.search(r"^failures = 0$", done.stdout, re.MULTILINE)
    assert len(re.findall(r"^PASS ", done.stdout, re.MULTILINE)) == checks
