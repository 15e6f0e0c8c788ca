"""Settling run at the corner: fitted oscillator and behavioural divider, the other blocks on transistors."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import characterise, loop, lockmeasure, lockrun
from model import characterise_measure as cm

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches/loop.sp"
TUNING = ROOT / "va/vco_tune.va"
LOGIC_TOP = [ROOT / "benches/behav/loop_top.sv", ROOT / "benches/behav/loop_divider.sv"]

FCW = lockrun.FCW
REFERENCE = lockrun.REFERENCE
PERIOD = lockrun.PERIOD

# run plan, times from the start of the deck
START_ERROR = 30e-12
STEP_AT = 0.5e-6
PHASE_STEP = 30e-12
FREQUENCY_STEP = 1e6
STOP = 2.5e-6
PRERUN_STOP = 80e-9

# tank runs that check the fit away from its own points: (coarse, fine, vp)
CHECK_POINTS = [(21, 100, 0.60), (20, 180, 0.50), (22, 110, 0.70)]
CHECK_SETTLE, CHECK_WINDOW = 9.0e-9, 2.0e-9

# The converter's nets and the divider output are kept so that its codes and the time reversals can
# be traced in the waveform afterwards. The DTC code gives the modulator's state at the release.
DTC_BITS = [f"v(k{bit})" for bit in range(8)]
PROBES = ["v(ref)", "v(fb)", "v(hold)", "v(vp)", "v(ctl)", "v(div)", "v(sample)", "v(cmp)", "v(xadc.vs)", *DTC_BITS]

# the converter's held nodes, with the inner nodes of their capacitors, by the filtered input they track
HELD_NODES = {"xadc.vpf": r"xadc\.(vs|xcs[0-5ohf]\.1)", "xadc.vrf": r"xadc\.(vn|xc[0-5ohf]\.1)"}

# cycles of DTC code that place the modulator, and the most modulator steps before the release
MATCH_CYCLES = 8
MODULATOR_STEPS = 64
CONVERSION_CYCLES = 7


class Fit(NamedTuple):
    """Linear tuning law about the lock band: Hz at (coarse_lock, fine_lock, vp_lock) and its slopes."""
    flock: float
    coarse_step: float
    fine_lsb: float
    kvp: float
    coarse_lock: int = characterise.LOCK_COARSE
    fine_lock: float = characterise.LOCK_FINE
    vp_lock: float = characterise.LOCK_VP

    def frequency(self, coarse, fine, vp):
        return (self.flock - self.coarse_step * (coarse - self.coarse_lock) - self.fine_lsb * (fine - self.fine_lock)
                + self.kvp * (vp - self.vp_lock))

    def deck_params(self):
        return {"flock": f"{self.flock:.9e}", "coarse_step": f"{self.coarse_step:.6e}",
                "fine_lsb": f"{self.fine_lsb:.6e}", "kvp": f"{self.kvp:.6e}", "coarse_lock": str(self.coarse_lock),
                "fine_lock": str(self.fine_lock), "vp_lock": f"{self.vp_lock:g}"}


def lock_codes(fit, target, vp, fine_low=lockrun.FINE_LOW, fine_high=lockrun.FINE_HIGH):
    """Coarse code and fractional fine code that put the fitted law on target at vp."""
    if not (fit.fine_lsb > 0 and fit.coarse_step > 0):
        raise ValueError(f"the fit's fine LSB {fit.fine_lsb:.4g} Hz and coarse step {fit.coarse_step:.4g} Hz must be positive")
    coarse = fit.coarse_lock
    for _ in range(4):
        fine = fit.fine_lock + (fit.frequency(coarse, fit.fine_lock, vp) - target) / fit.fine_lsb
        if fine_low <= fine <= fine_high:
            return coarse, fine
        # larger codes lower the frequency
        coarse += round((fine - (fine_low + fine_high) / 2) * fit.fine_lsb / fit.coarse_step)
        if not 0 <= coarse <= 31:
            break
    raise ValueError(f"no coarse band puts {target / 1e9:.4f} GHz inside fine {fine_low} to {fine_high}")


def model_error_pct(transistor, model):
    """Rms difference of two per-cycle error records, as a percentage of the rms of the first."""
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.ndim != 1 or len(transistor) < 2:
        raise lockmeasure.WaveformError(f"error records of {transistor.shape} and {model.shape} cannot be compared")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise lockmeasure.WaveformError("an error record holds values that are not numbers")
    scale = math.sqrt(np.mean(transistor**2))
    if scale == 0:
        raise lockmeasure.WaveformError("the transistor run has no error to compare against")
    return 100 * math.sqrt(np.mean((transistor - model) ** 2)) / scale


def step_times(tref, step_at, period=PERIOD):
    """Switch time of the delayed reference and the frequency step, for a step near step_at.

    The switch falls in the middle of a low half-period of the source, 5.1 ns after its edge, and the
    frequency steps at the next source edge, which is the first one delayed."""
    cycle = math.ceil((step_at - tref - 5.1e-9) / period)
    switch = tref + 5.1e-9 + cycle * period
    return switch, tref + (cycle + 1) * period + 0.1e-9


def settling_errors(wave, vdd, step_time):
    """Per-cycle error from the detector's release on, its slips, and the index of the first stepped cycle."""
    times = wave["time"]
    released = lockmeasure.rising_edges(times, vdd - wave["v(hold)"], vdd / 2)
    if not len(released):
        raise lockmeasure.WaveformError("the detector was never released")
    ref_edges = lockmeasure.rising_edges(times, wave["v(ref)"], vdd / 2)
    fb_edges = lockmeasure.rising_edges(times, wave["v(fb)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > released[0]]
    errors, slips = lockmeasure.phase_errors(ref_edges, fb_edges, settle_cycles=0)
    step_cycle = int(np.searchsorted(ref_edges, step_time))
    if not 0 < step_cycle < len(ref_edges) - 32:
        raise lockmeasure.WaveformError(f"the step at {step_time * 1e9:.1f} ns falls at cycle {step_cycle} "
                                        f"of {len(ref_edges)}")
    return errors, slips, step_cycle


REVERSAL = re.compile(r"^Error: time reversal \([^)]*\) in Icarus Shim VPI!\s*$")


def tracked_start(lines):
    """Start state with the converter's held nodes, and the inner nodes of the capacitors on them, at
    the levels that its switches track.

    In the operating point these nodes float with the switches open, and at the slow corner they
    came out at 1.02 V. The first closing then kicked vp up by 71 mV during the hold, and the first
    conversions after the release read up to 31 codes low."""
    values = {}
    for line in lines:
        match = re.match(r"\.ic v\(([\w.]+)\)=(\S+)$", line)
        if match:
            values[match[1]] = match[2]
    missing = [name for name in ("xadc.vpf", "xadc.vrf") if name not in values]
    if missing:
        raise RuntimeError(f"start state: no value for {', '.join(missing)}")
    tracked, found = [], {}
    for line in lines:
        match = re.match(r"\.ic v\(([\w.]+)\)=", line)
        group = next((group for group, pattern in HELD_NODES.items() if match and re.fullmatch(pattern, match[1])),
                     None)
        if group:
            found[group] = found.get(group, 0) + 1
            line = f".ic v({match[1]})={values[group]}"
        tracked.append(line)
    if set(found) != set(HELD_NODES):
        raise RuntimeError(f"start state: no held node of the converter follows {set(HELD_NODES) - set(found)}")
    return tracked


def dtc_codes(wave, fb_edges, vdd):
    """DTC code at each feedback edge, read from the bits 0.2 ns before its divider edge."""
    times = wave["time"]
    div_edges = lockmeasure.rising_edges(times, wave["v(div)"], vdd / 2)
    index = np.searchsorted(div_edges, fb_edges) - 1
    if np.any(index < 0):
        raise lockmeasure.WaveformError("a feedback edge has no divider edge before it")
    read = div_edges[index] - 0.2e-9
    return sum((np.interp(read, times, wave[name]) > vdd / 2).astype(int) << bit for bit, name in enumerate(DTC_BITS))


def modulator_start(codes, gain, fcw=FCW):
    """Residue before the first compared cycle: the fewest modulator steps that give its first codes."""
    fraction = fcw & 0xFFFF
    codes = np.asarray(codes[:MATCH_CYCLES])
    if len(codes) < MATCH_CYCLES:
        raise lockmeasure.WaveformError(f"{len(codes)} DTC codes, {MATCH_CYCLES} needed")
    cycles = np.arange(1, MATCH_CYCLES + 1)
    for steps in range(MODULATOR_STEPS):
        residue = ((steps + cycles) * fraction) & 0xFFFF
        if np.array_equal(loop.dtc_code(gain, residue), codes):
            return (steps * fraction) & 0xFFFF
    raise lockmeasure.WaveformError(f"no modulator state gives the DTC codes {codes.tolist()}")


def sequencer_start(wave, ref_edges, first, vdd):
    """LFSR, gap and pending conversion of the converter's sequencer at the first compared cycle.

    ref_edges holds every reference edge and first the index of the first compared one. Each rise of
    sample steps the LFSR once, and the edge that launched it is the last reference edge before it.
    A conversion launched before the first cycle samples vp at rest, and its code reaches the logic
    CONVERSION_CYCLES after its sampling edge. A code that arrives before the first cycle is cleared
    by the integral path's re-arm at the release."""
    rises = lockmeasure.rising_edges(wave["time"], wave["v(sample)"], vdd / 2)
    launched = np.searchsorted(ref_edges, rises) - 1 - first
    before, after = launched[launched < 0], launched[launched >= 0]
    if not len(after) or after[0] > 8:
        raise lockmeasure.WaveformError(f"no conversion starts within 8 cycles of the first, at {after[:1]}")
    lfsr = loop.LFSR_SEED
    for _ in before:
        lfsr = loop.lfsr_step(lfsr)
    pending = -1
    if len(before):
        if before[-1] == -1:
            raise lockmeasure.WaveformError("a conversion samples on the first compared edge")
        arrival = before[-1] + 1 + CONVERSION_CYCLES
        pending = int(arrival) if arrival >= 0 else -1
    return lfsr, int(after[0]), pending


def logic_start(wave, vdd, errors, gain):
    """Modulator residue, LFSR, gap and pending conversion of the logic at the first compared cycle."""
    times = wave["time"]
    released = lockmeasure.rising_edges(times, vdd - wave["v(hold)"], vdd / 2)
    if not len(released):
        raise lockmeasure.WaveformError("the detector was never released")
    ref_edges = lockmeasure.rising_edges(times, wave["v(ref)"], vdd / 2)
    first = int(np.searchsorted(ref_edges, released[0], side="right"))
    compared = ref_edges[first:first + MATCH_CYCLES]
    if len(compared) < MATCH_CYCLES or len(errors) < MATCH_CYCLES:
        raise lockmeasure.WaveformError(f"{len(compared)} reference edges after the release")
    codes = dtc_codes(wave, compared + np.asarray(errors[:MATCH_CYCLES]), vdd)
    residue = modulator_start(codes, gain)
    return (residue, *sequencer_start(wave, ref_edges, first, vdd))


def run_failures(output):
    """Failure lines of an ngspice log, and the count of d_cosim's time-reversal messages.

    Each such message is an input that reached the logic up to one rejected step late, after the solver
    threw the step away. Every run of this deck has some, so they are counted and printed rather than
    failed; they fall at the divider's falling edge, where they cannot move a feedback edge."""
    return lockrun.run_failures(output, REVERSAL)


def finish(run, minutes):
    """Wait for an ngspice run; its output, CPU seconds and time reversals, or an error on any failure."""
    output, cpu, reversals = lockrun.wait(run, minutes, REVERSAL)
    if cpu is None:
        raise RuntimeError(f"{run[0]}: no analysis time in the log")
    return output, cpu, reversals


def compile_tuning(folder):
    target = Path(folder) / "vco_tune.osdi"
    done = subprocess.run(["openvaf", str(TUNING), "-o", str(target)], capture_output=True, text=True)
    if done.returncode or not target.is_file():
        raise RuntimeError(f"openvaf failed: {(done.stderr or done.stdout).strip()}")
    return target


def build_logic(folder, name, coarse, fine, fraction, gain):
    """The logic and the behavioural divider for d_cosim, with the presets of this run."""
    image = Path(folder) / f"{name}.vvp"
    presets = {"FCW": FCW, "COARSE": coarse, "FINE": fine, "FRACTION": fraction, "GAIN": gain}
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "loop_top"]
    for key, value in presets.items():
        command += ["-P", f"loop_top.{key}={value}"]
    command += [str(path) for path in [*sorted((ROOT / "rtl").glob("*.sv")), *LOGIC_TOP]]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()}")
    return image


def fitted(gain):
    """The linear law from the oscillator's gain runs."""
    figures, centre = gain
    return Fit(centre, figures["coarse_step"], figures["fine_lsb"], figures["kvp"])


def characterised(setup, header, netlist, left):
    """The model's block figures, the fitted law and its errors, the compiled tuning law and the start state.

    The start state's operating point needs none of the block runs, so it takes one of the bench's
    ngspice slots beside them."""
    plan = characterise.Plan(setup)
    characterise.block_steps(plan)
    plan.add("fit", fitted, needs=["gain"])
    plan.add("fit_errors", lambda fit: check_fit(setup, fit), needs=["fit"])
    plan.add("tuning", lambda: compile_tuning(setup.folder))

    def start():
        with setup.slot("start"):
            return tracked_start(lockrun.start_state(header, netlist, setup.folder, left()))

    plan.add("start", start, after=["ripple"])
    results = plan.results()
    params, _ = characterise.block_figures(results)
    return params, results["fit"], results["fit_errors"], results["tuning"], results["start"]


def check_fit(setup, fit):
    """Tank frequency at the check points against the fitted law, Hz each."""
    names = [f"check_{index}" for index in range(len(CHECK_POINTS))]
    stop = CHECK_SETTLE + CHECK_WINDOW
    runs = [point * 2 for point in CHECK_POINTS]
    setup.run("model_vco.sp", "vco_check", characterise.oscillator_control(runs, stop, stop, names))
    errors = []
    for name, point in zip(names, CHECK_POINTS):
        wave = setup.wave(f"{name}.txt", ["vd"])
        measured = cm.window_frequency(wave["time"], wave["vd"], CHECK_SETTLE, stop)
        errors.append(fit.frequency(*point) - measured)
        print(f"fit check at coarse {point[0]}, fine {point[1]}, vp {point[2]}: tank {measured / 1e9:.6f} GHz, "
              f"law {(measured + errors[-1]) / 1e9:.6f} GHz", file=sys.stderr)
    return errors


def prerun_edges(path, vdd):
    """Feedback edges before the detector's release, and the first buffered reference edge."""
    wave = lockmeasure.load_wave(path, ["v(ref)", "v(fb)", "v(hold)"])
    times = wave["time"]
    released = lockmeasure.rising_edges(times, vdd - wave["v(hold)"], vdd / 2)
    if not len(released):
        raise lockmeasure.WaveformError(f"{path}: the detector was never released")
    fb_edges = lockmeasure.rising_edges(times, wave["v(fb)"], vdd / 2)
    ref_edges = lockmeasure.rising_edges(times, wave["v(ref)"], vdd / 2)
    fb_edges = fb_edges[fb_edges < released[0]]
    if len(fb_edges) < 3 or not len(ref_edges):
        raise lockmeasure.WaveformError(f"{path}: {len(fb_edges)} feedback edges before the release")
    return fb_edges[-1], ref_edges[0], released[0]


def main(argv=None):
    # The lock bench has the tightest time-out of the sign-off, so this bench and its simulations
    # run at a lower priority and leave it the cores it needs.
    os.nice(10)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--minutes", type=float, default=40, help="for the whole bench")
    args = parser.parse_args(argv)
    begun = time.time()

    def left():
        return args.minutes - (time.time() - begun) / 60

    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "build/work/loop"))
    header, netlist, vdd = lockrun.corner(folder)
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist,
                       SIGNOFF_VDD=str(vdd))

    # blocks and the oscillator's fit at this corner
    setup = characterise.Setup(environment, args.minutes)
    params, fit, fit_errors, tuning, start = characterised(setup, header, netlist, left)
    with open(os.path.join(folder, "loop_params.json"), "w") as handle:
        json.dump({**params, "fit": fit._asdict(), "fit_errors": fit_errors}, handle, indent=1, default=float)

    # presets: the fitted oscillator on the word at vp's rest level, and the DTC gain of this corner
    target = FCW / 2**16 * REFERENCE
    coarse, fine = lock_codes(fit, target, params["v_ref"])
    gain = loop.ideal_gain(params, FCW)
    if not loop.GAIN_MIN <= gain <= loop.GAIN_MAX:
        raise RuntimeError(f"DTC gain {gain} outside the register")
    whole = math.floor(fine)
    fraction = min(round((fine - whole) * 2**16), 2**16 - 1)
    print(f"presets: coarse {coarse}, fine {fine:.4f}, gain {gain}", file=sys.stderr)

    control_head = [f"pre_osdi {tuning}"]
    deck_params = fit.deck_params()

    def launch(name, values, stop, probes):
        logic = build_logic(folder, name, coarse, whole, fraction, gain)
        values = {**deck_params, **values, "tstop": f"{stop:g}"}
        text = lockrun.deck(str(BODY), header, netlist, values,
                            [*control_head, *lockrun.transient(probes, f"{name}.txt")], start, logic)
        return lockrun.launch(text, folder, name)

    # pre-run with the reference at zero, for the feedback edge that the run starts from
    finish(launch("prerun", {"tref": "0"}, PRERUN_STOP, ["v(ref)", "v(fb)", "v(hold)"]), left())
    fb_last, ref_first, release = prerun_edges(os.path.join(folder, "prerun.txt"), vdd)
    chosen = lockrun.Presets(coarse, fine, fit.frequency(coarse, fine, params["v_ref"]), fit.fine_lsb,
                             fb_last, ref_first - 0.1e-9, release)
    tref = chosen.reference_delay(START_ERROR)
    switch, frequency_at = step_times(tref, STEP_AT)

    # measured run
    values = {"tref": f"{tref:.6e}", "tphase": f"{switch:.6e}", "pstep": f"{PHASE_STEP:g}",
              "tfstep": f"{frequency_at:.6e}", "fstep": f"{FREQUENCY_STEP:g}"}
    output, seconds, reversals = finish(launch("loop", values, args.stop, PROBES), left())
    path = os.path.join(folder, "loop.txt")
    wave = lockmeasure.load_wave(path, PROBES)
    if wave["time"][-1] < args.stop * (1 - 1e-6):
        raise lockmeasure.WaveformError(f"{path}: ends at {wave['time'][-1] * 1e9:.1f} ns")
    errors, slips, step_cycle = settling_errors(wave, vdd, frequency_at - 0.5 * PERIOD)
    residue, lfsr, gap, pending = logic_start(wave, vdd, errors, gain)

    # the model from the same start; the fitted oscillator has no tank, so no ripple reaches the converter
    model_params = {**params, "ripple_sample": 0.0}
    predicted = loop.phase_error_response(
        model_params, phase_error=float(errors[0]), fine=whole, fraction=fraction, coarse=coarse, gain=gain,
        fcw=FCW, cycles=len(errors), step_cycle=step_cycle, phase_step=PHASE_STEP, frequency_step=FREQUENCY_STEP,
        logic=(residue, lfsr, gap, pending))
    np.savetxt(os.path.join(folder, "loop_errors_ps.txt"), np.column_stack([errors, predicted]) * 1e12,
               fmt="%.4f", header="transistor model")
    points = re.search(r"(?m)^\s*Transient timepoints\s*=\s*(\d+)", output)

    print(f"coarse = {coarse}")
    print(f"fine_preset = {fine:.4f}")
    print(f"gain = {gain}")
    print(f"fit_error_mhz = {max(abs(error) for error in fit_errors) / 1e6:.4g}")
    print(f"initial_error_ps = {errors[0] * 1e12:.4g}")
    print(f"step_cycle = {step_cycle}")
    print(f"logic_residue = {residue}")
    print(f"logic_lfsr = {lfsr}")
    print(f"logic_gap = {gap}")
    print(f"logic_pending = {pending}")
    print(f"cycles = {len(errors)}")
    print(f"slips = {slips}")
    print(f"residual_ps = {lockmeasure.residual(errors) * 1e12:.4g}")
    print(f"mean_error_ps = {np.mean(errors[-32:]) * 1e12:.4g}")
    print(f"model_residual_ps = {lockmeasure.residual(predicted) * 1e12:.4g}")
    print(f"model_error_pct = {model_error_pct(errors, predicted):.4g}")
    print(f"logic_late_inputs = {reversals}")
    print(f"cpu_minutes = {seconds / 60:.4g}")
    print(f"bench_minutes = {(time.time() - begun) / 60:.4g}")
    if points:
        print(f"timepoints = {points[1]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError, cm.MeasureError, lockmeasure.WaveformError,
            loop.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
