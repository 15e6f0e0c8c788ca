"""Closed-loop transistor run: the slow blocks' operating point as start state, a pre-run that places the reference edge, then the measured run."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from model import lockmeasure

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 150e6


def deck(body, header, netlist, params, control, extra=()):
    """The bench body with the corner's header and cells, its parameters set, extra lines and a control block."""
    lines = [f"* {os.path.basename(body)} at {params}", f".include {header}", f".include {netlist}"]
    for line in Path(body).read_text().splitlines()[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and not os.path.isabs(match[1]):
            line = f".include {ROOT / match[1]}"
        if re.match(r"\s*\.param\s", line, re.I):
            line = re.sub(r"(\w+)\s*=\s*(\S+)", lambda m: f"{m[1]}={params.get(m[1], m[2])}", line)
        if re.match(r"\s*\.end\s*$", line, re.I):
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    lines += [*extra, ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient(probes, wave):
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run", "rusage all",
            f"wrdata {wave} {' '.join(probes)}"]


def start_state(header, netlist, folder, minutes):
    """.ic lines for the slow-settling blocks, from their operating point at this corner."""
    text = deck(str(ROOT / "benches/lock_start.sp"), header, netlist, {}, ["op", "print all > start_op.txt"])
    simulate(text, folder, "start", minutes)
    lines = []
    for line in Path(folder, "start_op.txt").read_text().splitlines():
        match = re.match(r"\s*([\w.]+)\s*=\s*(\S+)\s*$", line)
        if not match or "#" in line:
            continue
        name, value = match[1], float(match[2])
        if name.startswith(("xbias.", "xrefbuf.", "xcp.", "xprop.", "xdtc.", "xadc.")) or name in (
                "vbg", "vref", "vp") or name.startswith("ib_"):
            lines.append(f".ic v({name})={value:.6g}")
    if len(lines) < 50:
        raise RuntimeError(f"start state: only {len(lines)} nodes read from the operating point")
    return lines


def simulate(text, folder, name, minutes):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = Path(folder) / f"{name}.log"
    start = time.time()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    output = log.read_text(errors="replace")
    bad = [line for line in output.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if done.returncode or bad:
        raise RuntimeError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(bad[:3])}")
    return output, time.time() - start


def typical_setup(folder):
    """Models at tt, 1.2 V and 27 C and every cell, for a run outside signoff."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = kit / "libs.tech/ngspice/models"
    sections = [("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"),
                ("HBT", "hbt_typ"), ("DIO", "dio_tt")]
    header = Path(folder, "header.spice")
    header.write_text("".join(f".lib {models}/corner{part}.lib {section}\n" for part, section in sections)
                      + ".option seed=1 method=trap\n.temp 27\n.param vdd=1.2\n")
    netlist = Path(folder, "cells.spice")
    cells = [path for path in sorted((ROOT / "circuits").glob("*.sp")) if path.stem not in ("mmd", "quadgen")]
    netlist.write_text("".join(f".include {path}\n" for path in cells)
                       + f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n")
    osdi = sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))
    Path(folder, ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    return str(header), str(netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--body", default=str(ROOT / "benches/lock.sp"))
    parser.add_argument("--stop", type=float, default=800e-9)
    parser.add_argument("--error", type=float, default=100e-12, help="feedback late by this much at the start, s")
    parser.add_argument("--prerun", type=float, default=45e-9)
    parser.add_argument("--minutes", type=float, default=60)
    args = parser.parse_args(argv)

    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "build/lockrun"))
    os.makedirs(folder, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if not header or not netlist:
        header, netlist = typical_setup(folder)
    probes = ["v(ref)", "v(fb)", "i(vdd)"]

    start = start_state(header, netlist, folder, args.minutes)

    # pre-run: where does the free-running feedback edge fall
    text = deck(args.body, header, netlist, {"tstop": f"{args.prerun:g}", "tref": "0"},
                transient([*probes, "v(hold)"], "prerun.txt"), start)
    simulate(text, folder, "prerun", args.minutes)
    wave = lockmeasure.load_wave(os.path.join(folder, "prerun.txt"), ["v(ref)", "v(fb)", "v(hold)"])
    ref_edges = lockmeasure.rising_edges(wave["time"], wave["v(ref)"], vdd / 2)
    released = lockmeasure.rising_edges(wave["time"], vdd - wave["v(hold)"], vdd / 2)
    fb_edges = lockmeasure.rising_edges(wave["time"], wave["v(fb)"], vdd / 2)
    if len(released):
        fb_edges = fb_edges[fb_edges < released[0]]
    if len(fb_edges) < 3 or len(ref_edges) < 2:
        print(f"error: pre-run gave {len(fb_edges)} feedback edges before the detector's release "
              f"and {len(ref_edges)} reference edges", file=sys.stderr)
        return 1

    # The reference source moves so that its buffered edge comes the chosen error ahead of the last
    # feedback edge of the pre-run; the buffer's delay is the pre-run's, with the source edge 0.1 ns in.
    buffer_delay = ref_edges[0] - 0.1e-9
    tref = (fb_edges[-1] - args.error - buffer_delay - 0.1e-9) % PERIOD

    # measured run
    text = deck(args.body, header, netlist, {"tstop": f"{args.stop:g}", "tref": f"{tref:.6e}"},
                transient(probes, "lock.txt"), start)
    output, seconds = simulate(text, folder, "lock", args.minutes)
    try:
        figures, errors = lockmeasure.measure(os.path.join(folder, "lock.txt"), args.stop, vdd,
                                              ref="v(ref)", fb="v(fb)", supply="i(vdd)")
    except lockmeasure.WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    np.savetxt(os.path.join(folder, "lock_errors_ps.txt"), errors * 1e12, fmt="%.4f")
    points = re.search(r"(?m)^\s*Transient timepoints\s*=\s*(\d+)", output)
    print(f"initial_error_ps = {errors[0] * 1e12:.4g}")
    for name in ("slips", "residual_ps", "mean_error_ps", "power_mw", "cycles"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"cpu_minutes = {seconds / 60:.4g}")
    if points:
        print(f"timepoints = {points[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
