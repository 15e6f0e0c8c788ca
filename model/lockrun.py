"""Closed-loop transistor run: start state, pre-runs that measure the free-running oscillator, then the measured run."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import lockmeasure, netmerge

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = 150e6
PERIOD = 1 / REFERENCE

# design presets: fcw 29.7 and the DTC gain of 168.8 LSB a period (224.5 ps over the 1.3297 ps LSB
# of the dtc bench at tt, 6 fraction bits); coarse and fine are where the pre-runs start looking
FCW = 1946419
GAIN = 10805
COARSE = 21
FINE = 144
# The lock bench starts its pre-runs on the whole code where the tank sits on the word at tt, so that
# its first pre-run is usually also the run at the preset and the third one is saved. The extracted
# quadgen loads the tank more than the schematic did: at tt the preset moved from 206.2 to 151.5.
LOCK_FINE = 151

# The same for the cycles bench at each corner. A code that misses only costs the third pre-run.
# The extracted block put the preset at 188.3 at fast, and at 74.1 at slow on an earlier drawing of
# its output lines.
CORNER_FINE = {"tt": LOCK_FINE, "slow": 74, "fast": 188}

# the fine bank's span in codes, and roughly one coarse step in fine codes
FINE_LOW, FINE_HIGH = 16, 239
COARSE_STEP_FINE = 64
PRERUN_STEP = 8

# A pre-run needs the held stretch up to the detector's release, which falls at 73.6 ns.
PRERUN_STOP = 75e-9


def subcircuits(path):
    """Names of the subcircuits that a netlist file defines (the cells reach the decks inlined)."""
    path = Path(path)
    if not path.is_file():
        return set()
    return {match[1].lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"),
                                                     re.I | re.M)}


def deck(body, header, netlist, params, control, extra=(), logic=None):
    """The bench body with the corner's header and cells, its parameters set, extra lines and a control block."""
    lines = [f"* {os.path.basename(body)} at {params}", f".include {header}", f".include {netlist}"]
    # A drawn block that the cells already hold, extracted, is not included again as its schematic.
    cells = subcircuits(netlist)
    for line in Path(body).read_text().splitlines()[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and not os.path.isabs(match[1]):
            included = ROOT / match[1]
            defined = subcircuits(included)
            if defined and defined <= cells:
                lines.append(f"* {match[1]} comes with the cells")
                continue
            line = f".include {included}"
        if re.match(r"\s*\.param\s", line, re.I):
            line = re.sub(r"(\w+)\s*=\s*(\S+)", lambda m: f"{m[1]}={params.get(m[1], m[2])}", line)
        if re.match(r"\s*\.end\s*$", line, re.I):
            continue
        if "$LOGIC" in line:
            if logic is None:
                raise RuntimeError(f"{body}: the deck needs a logic image")
            line = line.replace("$LOGIC", str(logic))
        lines.append(line.replace("$ROOT", str(ROOT)))
    lines += [*extra, ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient(probes, wave):
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run", "rusage all",
            f"wrdata {wave} {' '.join(probes)}"]


def build_logic(folder, name, coarse, fine, fraction=0, gain=GAIN):
    """The logic for d_cosim, with the presets of this run."""
    image = Path(folder) / f"{name}.vvp"
    presets = {"FCW": FCW, "COARSE": coarse, "FINE": fine, "FRACTION": fraction, "GAIN": gain}
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "cosim_top"]
    for key, value in presets.items():
        command += ["-P", f"cosim_top.{key}={value}"]
    command += [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()}")
    return image


def start_state(header, netlist, folder, minutes):
    """.ic lines for the slow-settling blocks, from their operating point at this corner."""
    text = deck(str(ROOT / "benches/lock_start.sp"), header, netlist, {}, ["op", "print all > start_op.txt"])
    finish(launch(text, folder, "start"), minutes)
    lines = []
    for line in Path(folder, "start_op.txt").read_text().splitlines():
        match = re.match(r"\s*([\w.]+)\s*=\s*(\S+)\s*$", line)
        if not match or "#" in line:
            continue
        name, value = match[1], float(match[2])
        # The outputs that end in a stand-in diode there are left out: each block's own input device
        # sets them within picoseconds, and a value forced from another diode moves that block's
        # slow nodes (the oscillator's tail filter, a 0.48 us pole, drifted the tank by 17 MHz).
        if name.startswith(("xbias.", "xrefbuf.", "xcp.", "xprop.", "xdtc.", "xadc.")) or name in (
                "vbg", "vref", "vp", "ib_cp", "ib_dtc", "ib_adc"):
            lines.append(f".ic v({name})={value:.6g}")
    if len(lines) < 50:
        raise RuntimeError(f"start state: only {len(lines)} nodes read from the operating point")
    return lines


def launch(text, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = open(Path(folder) / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return name, process, log, time.time(), Path(folder) / f"{name}.log"


FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|Unable to open")


def run_failures(output, counted=None):
    """Failure lines of an ngspice log, and how many lines matched `counted`, which are not failures."""
    matches, failures = 0, []
    for line in output.splitlines():
        if counted is not None and counted.match(line):
            matches += 1
        elif FAILURE.search(line):
            failures.append(line)
    return failures, matches


def wait(run, minutes, counted=None):
    """Wait for an ngspice run; its output, CPU seconds (None where the log gives none) and the count of
    `counted` lines, or an error on a time-out, an exit code or any other failure line."""
    name, process, log, start, path = run
    try:
        process.wait(timeout=max(1, minutes * 60 - (time.time() - start)))
    except subprocess.TimeoutExpired:
        process.kill()
        raise RuntimeError(f"{name}: ngspice ran out of time")
    finally:
        log.close()
    output = path.read_text(errors="replace")
    failures, matches = run_failures(output, counted)
    if process.returncode or failures:
        raise RuntimeError(f"{name}: ngspice failed ({process.returncode}): {'; '.join(failures[:3])}")
    cpu = re.search(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*([\d.]+)", output)
    return output, float(cpu[1]) if cpu else None, matches


def finish(run, minutes):
    """Wait for an ngspice run; its output and CPU seconds (wall seconds for a run without rusage)."""
    output, cpu, _ = wait(run, minutes)
    return output, cpu if cpu is not None else time.time() - run[3]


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


def prerun_edges(path, vdd):
    """Oscillator frequency while the detector is held, and the feedback edges before its release."""
    wave = lockmeasure.load_wave(path, ["v(ref)", "v(fb)", "v(hold)", "v(outp)", "v(outn)"])
    times = wave["time"]
    released = lockmeasure.rising_edges(times, vdd - wave["v(hold)"], vdd / 2)
    if not len(released):
        raise RuntimeError(f"{Path(path).name}: the pre-run ends before the detector's release")
    end = released[0]
    tank = lockmeasure.rising_edges(times, wave["v(outp)"] - wave["v(outn)"], 0)
    # the last 25 ns of the held stretch: the tank and its tail settle with a time constant near 15 ns
    frequency = lockmeasure.mean_frequency(tank[(tank > end - 25e-9) & (tank < end)])
    fb_edges = lockmeasure.rising_edges(times, wave["v(fb)"], vdd / 2)
    ref_edges = lockmeasure.rising_edges(times, wave["v(ref)"], vdd / 2)
    return frequency, fb_edges[fb_edges < end], ref_edges, end


class Presets(NamedTuple):
    coarse: int
    fine: float
    frequency: float
    lsb: float
    fb_last: float
    buffer_delay: float
    release: float

    @property
    def whole(self):
        return math.floor(self.fine)

    @property
    def fraction(self):
        return min(round((self.fine - self.whole) * 2**16), 2**16 - 1)

    def reference_delay(self, error):
        """Source delay that puts the buffered reference edge the given error ahead of the feedback edge.

        The feedback edge is the last one before the detector's release, as it falls at the preset; later
        feedback edges come a reference period apart. The buffer's delay is the pre-run's, with the source
        edge 0.1 ns in."""
        return (self.fb_last - error - self.buffer_delay - 0.1e-9) % PERIOD


def corner(folder):
    """Header, cell netlist and supply of the corner that signoff sets, or of tt outside signoff.

    The loop runs have no mismatch, so the parallel fingers of the extracted quadgen are merged
    into one device each. On the quad deck at tt that gave the same figures to five digits in a
    tenth of the CPU time.
    """
    os.makedirs(folder, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        header, netlist = typical_setup(folder)
    netlist = netmerge.merged_copy(netlist, folder)
    return header, netlist, float(os.environ.get("SIGNOFF_VDD", "1.2"))


def presets(body, header, netlist, folder, vdd, start, prerun_stop, left, fine_start=FINE):
    """Coarse and fine presets that put the free-running tank on the word, from pre-runs of the same deck.

    Two pre-runs with the detector held, at fine codes PRERUN_STEP apart, give the tank frequency at each;
    the tank is linear enough in the code over a few LSB to interpolate. A preset outside the fine bank's
    span moves the coarse code and repeats them. A third pre-run at the preset itself gives the feedback
    edges that the run will have: the divider's first cycles after the tank starts differ by whole
    oscillator periods from one code to another, so only a pre-run at the same whole code can stand in
    for it. Where the preset's whole code is one that the first two pre-runs used, that run serves: its
    fraction of zero moves the feedback edge before the release by a few ps against the preset's dither,
    well inside the converter's window."""
    target = FCW / 2**16 * REFERENCE

    def prerun(name, coarse, fine, fraction=0):
        logic = build_logic(folder, name, coarse, fine, fraction)
        text = deck(body, header, netlist, {"tstop": f"{prerun_stop:g}", "tref": "0"},
                    transient(["v(ref)", "v(fb)", "v(hold)", "v(outp)", "v(outn)"], f"{name}.txt"), start, logic)
        return launch(text, folder, name)

    coarse, fine = COARSE, fine_start
    for attempt in range(3):
        runs = [prerun("prerun_a", coarse, fine), prerun("prerun_b", coarse, fine + PRERUN_STEP)]
        for run in runs:
            finish(run, left())
        f_a, f_b = (prerun_edges(os.path.join(folder, f"{name}.txt"), vdd)[0] for name in ("prerun_a", "prerun_b"))
        lsb = (f_a - f_b) / PRERUN_STEP
        if not lsb > 0:
            raise RuntimeError(f"the fine bank moves the tank by {-lsb / 1e6:.4g} MHz a code the wrong way")
        preset = fine + (f_a - target) / lsb
        print(f"prerun {attempt}: coarse {coarse}, fine {fine} gives {f_a / 1e9:.6f} GHz, "
              f"{lsb / 1e6:.4f} MHz a fine code, preset {preset:.3f}", file=sys.stderr)
        if FINE_LOW <= preset <= FINE_HIGH:
            break
        # larger codes on either bank lower the frequency
        coarse += round((preset - (FINE_LOW + FINE_HIGH) / 2) / COARSE_STEP_FINE)
        if not 0 <= coarse <= 31:
            raise RuntimeError(f"no coarse band holds {target / 1e9:.4f} GHz")
        fine = (FINE_LOW + FINE_HIGH) // 2
    else:
        raise RuntimeError(f"fine preset {preset:.2f} outside {FINE_LOW} to {FINE_HIGH} after three pre-runs")

    chosen = Presets(coarse, preset, f_a, lsb, 0.0, 0.0, 0.0)
    standing_in = {fine: "prerun_a", fine + PRERUN_STEP: "prerun_b"}.get(chosen.whole)
    if standing_in:
        name = standing_in
        print(f"{name} is at the preset's whole code and serves as the pre-run at the preset", file=sys.stderr)
    else:
        name = "prerun_c"
        finish(prerun(name, coarse, chosen.whole, chosen.fraction), left())
    f_c, fb_c, ref_c, end = prerun_edges(os.path.join(folder, f"{name}.txt"), vdd)
    if len(fb_c) < 3 or len(ref_c) < 2:
        raise RuntimeError(f"the pre-run at the preset gave {len(fb_c)} feedback edges before the detector's release")

    # A third pre-run has the dither over its last part, so its frequency corrects the fraction within the
    # whole code, which sets the divider's start. A first or second pre-run standing in is the point that
    # the preset was interpolated from, so it leaves nothing to correct.
    if not standing_in:
        print(f"prerun at the preset gives {f_c / 1e9:.6f} GHz", file=sys.stderr)
        preset = min(max(preset + (f_c - target) / lsb, chosen.whole), chosen.whole + 0.9999)
    return Presets(coarse, preset, f_c, lsb, fb_c[-1], ref_c[0] - 0.1e-9, end)


class Recorded(NamedTuple):
    coarse: int
    fine: float
    fb_last: float
    buffer_delay: float
    release: float


# Presets that the pre-runs of this deck found at each corner on the circuits of commit ca43426, with
# 75 ns pre-runs (the same fine presets as the 80 ns pre-runs of the sign-off). The measured runs
# start on them beside the pre-runs and stand only where the pre-runs agree, so the pre-runs leave the
# bench's critical path but still decide.
RECORDED = {
    "tt": Recorded(21, 151.502951, 73.262828e-9, 0.155226e-9, 73.614e-9),
    "slow": Recorded(21, 74.104290, 67.043933e-9, 0.197585e-9, 73.658e-9),
    "fast": Recorded(21, 188.315594, 69.190568e-9, 0.122648e-9, 73.574e-9),
}

# The pre-runs agree on the same coarse and whole fine codes, the fine code within 0.01 (4 kHz, which
# moves the feedback edge by 6 fs a reference cycle before the integral path takes it up), and the
# feedback edge and the release within 1 ps (3 % of the 30 ps start error).
FINE_AGREEMENT = 0.01
EDGE_AGREEMENT = 1e-12


def recorded(corner_name):
    """The recorded presets of a corner as Presets, or None where there are none."""
    entry = RECORDED.get(corner_name)
    if entry is None:
        return None
    return Presets(entry.coarse, entry.fine, math.nan, math.nan, entry.fb_last, entry.buffer_delay, entry.release)


def disagreement(found, guess):
    """Why the pre-runs' presets differ from the recorded ones, or an empty string where they agree."""
    for side in (found, guess):
        if not all(map(math.isfinite, (side.fine, side.fb_last, side.buffer_delay, side.release))):
            return f"presets that are not numbers ({side})"
    if (found.coarse, found.whole) != (guess.coarse, guess.whole):
        return f"coarse {found.coarse} and fine {found.whole} against {guess.coarse} and {guess.whole}"
    if not abs(found.fine - guess.fine) <= FINE_AGREEMENT:
        return f"fine {found.fine:.4f} against {guess.fine:.4f}"
    edge = (found.fb_last - found.buffer_delay) - (guess.fb_last - guess.buffer_delay)
    if not abs(edge) <= EDGE_AGREEMENT:
        return f"feedback edge {edge * 1e12:+.3f} ps from the recorded one"
    if not abs(found.release - guess.release) <= EDGE_AGREEMENT:
        return f"release {(found.release - guess.release) * 1e12:+.3f} ps from the recorded one"
    return ""


def cancel(run):
    """Stop an ngspice run that is no longer wanted."""
    _, process, log, _, _ = run
    process.kill()
    process.wait()
    log.close()


def settled_runs(runs, found, guess, relaunch):
    """The runs started on the recorded presets where the pre-runs agree, else new ones on the pre-runs'.

    Returns the runs and the presets that they use."""
    if runs:
        why = disagreement(found, guess)
        if not why:
            print("the pre-runs agree with the recorded presets, so the runs started on them stand", file=sys.stderr)
            return runs, guess
        for run in runs:
            cancel(run)
        print(f"the pre-runs differ from the recorded presets ({why}), so the runs start again on theirs",
              file=sys.stderr)
    return relaunch(found), found


def loop_run(body, header, netlist, folder, name, chosen, error, stop, probes, start, gain=GAIN):
    """Start the closed loop from the presets with the feedback edge the given error late; returns the run."""
    logic = build_logic(folder, name, chosen.coarse, chosen.whole, chosen.fraction, gain)
    text = deck(body, header, netlist, {"tstop": f"{stop:g}", "tref": f"{chosen.reference_delay(error):.6e}"},
                transient(probes, f"{name}.txt"), start, logic)
    return launch(text, folder, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--body", default=str(ROOT / "benches/lock.sp"))
    parser.add_argument("--stop", type=float, default=450e-9)
    parser.add_argument("--error", type=float, default=30e-12, help="feedback late by this much at the start, s")
    parser.add_argument("--prerun", type=float, default=PRERUN_STOP)
    parser.add_argument("--minutes", type=float, default=58, help="for the whole run")
    args = parser.parse_args(argv)
    begun = time.time()

    def left():
        return args.minutes - (time.time() - begun) / 60

    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "build/lockrun"))
    header, netlist, vdd = corner(folder)
    target = FCW / 2**16 * REFERENCE
    start = start_state(header, netlist, folder, left())

    # measured run, started on the recorded presets beside the pre-runs
    probes = ["v(ref)", "v(fb)", "i(vdd)", "v(hold)", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)"]

    def measured(chosen):
        return [loop_run(args.body, header, netlist, folder, "lock", chosen, args.error, args.stop, probes, start)]

    guess = recorded(os.environ.get("SIGNOFF_CORNER", "tt"))
    started = measured(guess) if guess else []
    try:
        found = presets(args.body, header, netlist, folder, vdd, start, args.prerun, left, LOCK_FINE)
    except BaseException:
        for run in started:
            cancel(run)
        raise
    (run,), used = settled_runs(started, found, guess, measured)
    output, seconds = finish(run, left())
    try:
        figures, errors = lockmeasure.measure(os.path.join(folder, "lock.txt"), args.stop, vdd,
                                              ref="v(ref)", fb="v(fb)", supply="i(vdd)")
        wave = lockmeasure.load_wave(os.path.join(folder, "lock.txt"), ["v(ref)", *probes[3:]])
        released = lockmeasure.rising_edges(wave["time"], vdd - wave["v(hold)"], vdd / 2)
        if not len(released):
            raise lockmeasure.WaveformError("the detector was never released")
        outputs = lockmeasure.outputs_toggling(
            wave["time"], [wave[name] for name in probes[4:]], vdd, target / 2, released[0])
    except lockmeasure.WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    np.savetxt(os.path.join(folder, "lock_errors_ps.txt"), errors * 1e12, fmt="%.4f")
    ref_edges = lockmeasure.rising_edges(wave["time"], wave["v(ref)"], vdd / 2)
    first = int(np.searchsorted(ref_edges, released[0]))
    points = re.search(r"(?m)^\s*Transient timepoints\s*=\s*(\d+)", output)

    print(f"coarse = {found.coarse}")
    print(f"fine_preset = {found.fine:.4f}")
    print(f"run_fine = {used.fine:.4f}")
    print(f"prerun_ghz = {found.frequency / 1e9:.6f}")
    print(f"fine_lsb_mhz = {found.lsb / 1e6:.4f}")
    print(f"initial_error_ps = {errors[first] * 1e12:.4g}")
    for name in ("slips", "residual_ps", "mean_error_ps", "power_mw", "cycles"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"outputs_toggling = {outputs}")
    print(f"cpu_minutes = {seconds / 60:.4g}")
    print(f"bench_minutes = {(time.time() - begun) / 60:.4g}")
    if points:
        print(f"timepoints = {points[1]}")
    return 0 if outputs == 4 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
