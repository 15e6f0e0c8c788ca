import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_integral_bench(tmp_path):
    binary = tmp_path / "integral_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/integral/integral_tb.sv"),
                    str(ROOT / "rtl/integral.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    assert "failures = 0" in done.stdout
    assert done.stdout.count("PASS") == 8
