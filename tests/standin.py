"""Run a bench deck with stand-ins for its blocks in plain ngspice and read back its printed figures."""

import re
import subprocess


def figures(tmp_path, name, deck, timeout=600):
    path = tmp_path / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, result.stderr[-2000:]

    # print writes a vector as plot.name, echo as the bare name
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found
