"""Block figures for the loop model, simulated at the corner that signoff sets."""

import contextlib
import math
import os
import sys
import threading
import time
from concurrent import futures
from pathlib import Path

import numpy as np

from model import characterise_measure as cm
from model import lockmeasure, lockrun

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# lock band at typical, 4.455 GHz
LOCK_COARSE, LOCK_FINE, LOCK_VP = 21, 144, 0.6
FINE_STEP = 8
VP_STEP = 0.05
OSCILLATOR_STEP = 1 / (50 * 4.455e9)

# ISF kicks, 5 fC each, eight cycles apart
KICKS = 24
KICK_SPACING = 8
KICK_CURRENT = 1e-3
KICK_WIDTH = 10e-12
NOISE_PHASES = 16

# feedback edge of the second aligned detector run, early by this much
PUMP_SKEW = 20e-12

# window of the ripple run, from its start
RIPPLE_WINDOW = (9.0e-9, 11.5e-9)

# inner nets probed by name: the converter's sampling capacitor and the DTC's ramp
ADC_SAMPLE = "xadc.vs"
DTC_RAMP = "xdtc.ramp"

# both sides of every major transition, so that each bit's weight is seen, and three codes for the bend
DTC_CODES = sorted({0, 255, 85, 170, 200} | {(1 << bit) - 1 for bit in range(1, 8)} | {1 << bit for bit in range(8)})

KEYS = ["kvp", "kvp_low", "kvp_high", "fine_lsb", "coarse_step", "icp_up", "icp_dn", "r_prop", "c_prop",
        "v_ref", "pulse_extra", "pump_offset", "pump_slope", "pump_area", "pump_area_slope", "t_sample", "dtc_lsb",
        "dtc_inl_codes", "dtc_inl", "dtc_jitter", "adc_lsb", "adc_offset", "adc_noise", "ripple_sample", "osc_pn_1mhz", "osc_flicker_corner",
        "icp_noise", "ref_jitter", "pfd_jitter"]

ESTIMATES = {"dtc_jitter", "adc_noise", "osc_pn_1mhz", "osc_flicker_corner", "icp_noise", "ref_jitter",
             "pfd_jitter"}

# ngspice processes of one bench at once, one thread each
RUNS_AT_ONCE = 4


class Setup:
    def __init__(self, environment, minutes, runs=RUNS_AT_ONCE):
        self.folder = os.path.abspath(environment.get("SIGNOFF_DIR", "build/work/charz"))
        os.makedirs(self.folder, exist_ok=True)
        self.header = environment.get("SIGNOFF_HEADER")
        self.netlist = environment.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.deadline = time.time() + 60 * minutes
        self.slots = threading.BoundedSemaphore(runs)
        self.guard = threading.Lock()
        self.running = set()
        self.stopped = False

    @contextlib.contextmanager
    def slot(self, name):
        """One of the bench's ngspice slots, or an error once another run has failed."""
        with self.slots:
            with self.guard:
                if self.stopped:
                    raise RuntimeError(f"{name}: not started, as another run failed")
            yield

    def run(self, body, name, control, extra=()):
        """One ngspice process on a bench body; its output, or an error on any failure."""
        text = lockrun.deck(str(BENCHES / body), self.header, self.netlist, {}, control, extra)
        with self.slots:
            left = (self.deadline - time.time()) / 60
            if left <= 0:
                raise RuntimeError(f"{name}: no time left")
            with self.guard:
                if self.stopped:
                    raise RuntimeError(f"{name}: not started, as another run failed")
                run = lockrun.launch(text, self.folder, name)
                self.running.add(run[1])
            try:
                output, _ = lockrun.finish(run, left)
            finally:
                with self.guard:
                    self.running.discard(run[1])
        return output

    def stop(self):
        """Start no more runs, and kill those running."""
        with self.guard:
            self.stopped = True
            for process in self.running:
                process.kill()

    def table(self, name, columns):
        return cm.load_table(os.path.join(self.folder, name), columns)

    def wave(self, name, columns):
        return lockmeasure.load_wave(os.path.join(self.folder, name), columns)


class Plan:
    """Steps that run side by side, each in its own thread once the steps it needs have ended.

    The first step to fail stops the setup's runs. Its error is raised once every thread has ended."""

    def __init__(self, setup):
        self.setup = setup
        self.steps = {}
        self.threads = []
        self.failure = None
        self.guard = threading.Lock()

    def add(self, name, function, needs=(), after=()):
        """Start function on the results of the steps in needs, once those and the steps in after have ended."""
        waits = [self.steps[step] for step in (*needs, *after)]
        given = [self.steps[step] for step in needs]
        future = futures.Future()

        def step():
            try:
                for earlier in waits:
                    earlier.result()
                result = function(*(earlier.result() for earlier in given))
            except BaseException as error:
                with self.guard:
                    if self.failure is None:
                        self.failure = error
                self.setup.stop()
                future.set_exception(error)
            else:
                future.set_result(result)

        thread = threading.Thread(target=step, name=name, daemon=True)
        self.steps[name] = future
        self.threads.append(thread)
        thread.start()

    def results(self):
        """Every step's result by name, or the first failure."""
        try:
            for thread in self.threads:
                thread.join()
        except BaseException:
            self.setup.stop()
            for thread in self.threads:
                thread.join()
            raise
        if self.failure is not None:
            raise self.failure
        return {name: future.result() for name, future in self.steps.items()}


def oscillator_control(runs, step_at, stop, names):
    """A transient for each run of (cc1, fine1, vp1, cc2, fine2, vp2), each written to its own file."""
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for name, values in zip(names, runs):
        keys = ("cc1", "fine1", "vp1", "cc2", "fine2", "vp2")
        control += [f"alterparam {key}={value:g}" for key, value in zip(keys, values)]
        control += [f"alterparam tstep={step_at:.4e}", "reset",
                    f"tran {OSCILLATOR_STEP:.4e} {stop:.4e} 0 {OSCILLATOR_STEP:.4e}",
                    "let vd = v(outp) - v(outn)", f"wrdata {name}.txt vd v(vp) v(outp) v(outn)", "destroy all"]
    return control


def oscillator_gain(setup):
    """Kvp in three bands, fine LSB and coarse step, each run from start-up with one step of code or vp.

    Every run starts afresh because the banks settle for several ns after a coarse step. The first window
    opens at 9 ns, after the amplitude loop has brought the tank down from the full tail's swing."""
    settle, window, resettle = 9.0e-9, 2.0e-9, 0.6e-9
    step_at = settle + window
    stop = step_at + resettle + window
    low, high = LOCK_VP - VP_STEP, LOCK_VP + VP_STEP
    runs = {"gain_lock": (LOCK_COARSE, LOCK_FINE, low, LOCK_COARSE, LOCK_FINE, high),
            "gain_fine": (LOCK_COARSE, LOCK_FINE - FINE_STEP, LOCK_VP, LOCK_COARSE, LOCK_FINE + FINE_STEP, LOCK_VP),
            "gain_coarse_low": (LOCK_COARSE - 1, LOCK_FINE, LOCK_VP) * 2,
            "gain_coarse_high": (LOCK_COARSE + 1, LOCK_FINE, LOCK_VP) * 2,
            "gain_top": (0, 0, low, 0, 0, high),
            "gain_bottom": (31, 255, low, 31, 255, high)}
    setup.run("model_vco.sp", "vco_gain", oscillator_control(runs.values(), step_at, stop, runs.keys()))
    frequency, voltage = {}, {}
    for name in runs:
        wave = setup.wave(f"{name}.txt", ["vd", "v(vp)"])
        for index, span in enumerate(((settle, step_at), (step_at + resettle, stop))):
            frequency[name, index] = cm.window_frequency(wave["time"], wave["vd"], *span)
            voltage[name, index] = cm.window_mean(wave["time"], wave["v(vp)"], *span)
    kvp = {name: cm.gain(frequency[name, 0], frequency[name, 1], voltage[name, 0], voltage[name, 1])
           for name in ("gain_lock", "gain_top", "gain_bottom")}
    return {
        "kvp": kvp["gain_lock"],
        "kvp_low": min(kvp.values()),
        "kvp_high": max(kvp.values()),
        "fine_lsb": (frequency["gain_fine", 0] - frequency["gain_fine", 1]) / (2 * FINE_STEP),
        "coarse_step": (frequency["gain_coarse_low", 1] - frequency["gain_coarse_high", 1]) / 2,
    }, (frequency["gain_fine", 0] + frequency["gain_fine", 1]) / 2


def kick_source(times):
    points = ["0 0"]
    for kick in times:
        points += [f"{kick:.6e} 0", f"{kick + KICK_WIDTH / 2:.6e} {{kq}}", f"{kick + KICK_WIDTH:.6e} 0"]
    return f"Iisf outn outp pwl({' '.join(points)})"


def oscillator_noise(setup, frequency):
    """Phase noise at 1 MHz and the flicker corner, from charge kicks and .noise at points of one cycle."""
    period = 1 / frequency
    # kicks only once the amplitude loop has settled
    first = 9.2e-9
    kick_times = [first + k * (KICK_SPACING + 1 / KICKS) * period for k in range(KICKS)]
    stop = kick_times[-1] + KICK_SPACING * period
    lock = (LOCK_COARSE, LOCK_FINE, LOCK_VP) * 2
    control = []
    for name, current in (("isf_quiet", 0), ("isf_kicked", KICK_CURRENT)):
        control += [f"alterparam kq={current:g}", *oscillator_control([lock], stop, stop, [name])]
    setup.run("model_vco.sp", "vco_isf", control, [".param kq=0", kick_source(kick_times)])
    probes = ["vd", "v(outp)", "v(outn)"]
    quiet = setup.wave("isf_quiet.txt", probes)
    kicked = setup.wave("isf_kicked.txt", ["vd"])
    if abs(quiet["time"][-1] - kicked["time"][-1]) > OSCILLATOR_STEP:
        raise cm.MeasureError("the quiet and kicked runs cover different times")
    charge = KICK_CURRENT * KICK_WIDTH / 2
    centres = [kick + KICK_WIDTH / 2 for kick in kick_times]
    phases, sensitivity = cm.kick_response(quiet["time"], quiet["vd"], np.interp(quiet["time"], kicked["time"], kicked["vd"]),
                                           centres, charge)

    # bias points over the last whole cycle of the quiet run
    crossings = lockmeasure.rising_edges(quiet["time"], quiet["vd"], 0.0)
    cycle_start, cycle = crossings[-2], crossings[-1] - crossings[-2]
    points = cycle_start + cycle * np.arange(NOISE_PHASES) / NOISE_PHASES
    plus = np.interp(points, quiet["time"], quiet["v(outp)"])
    minus = np.interp(points, quiet["time"], quiet["v(outn)"])

    # The tank nodes are forced through 10 mohm, so the noise across the pair is 20 mohm times
    # the differential short-circuit current. The coil's DC current makes the drop about a mV.
    sense = 0.01
    extra = [f"Vsp sp 0 dc {plus[0]:.6f} ac 1", f"Rsp sp outp {sense} noisy=0",
             f"Vsn sn 0 dc {minus[0]:.6f}", f"Rsn sn outn {sense} noisy=0"]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10", "alterparam tstep=1", "reset"]
    for index in range(NOISE_PHASES):
        control += [f"alter vsp dc = {plus[index]:.6f}", f"alter vsn dc = {minus[index]:.6f}",
                    "noise v(outp, outn) vsp dec 10 1k 20G", "setplot previous",
                    f"wrdata tank_noise_{index}.txt onoise_spectrum", "destroy all"]
    setup.run("model_vco.sp", "vco_noise", control, extra)
    white, flicker = [], []
    for index in range(NOISE_PHASES):
        grid, (spectrum,) = setup.table(f"tank_noise_{index}.txt", ["onoise_spectrum"])
        parts = cm.noise_parts(grid, spectrum**2 / (2 * sense) ** 2, frequency)
        white.append(parts[0])
        flicker.append(parts[1])
    noise_phases = 2 * math.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    level, corner = cm.phase_noise(cm.periodic_interpolate(phases, sensitivity, noise_phases), white, flicker, 1e6)
    return {"osc_pn_1mhz": level, "osc_flicker_corner": corner}


def detector(setup):
    """Rest level, resistance and capacitance on vp, reset pulse width, and the buffer's and detector's jitter."""
    half = setup.vdd / 2
    current = 10e-6
    step_at = 12e-9
    stages = ["v(xrefbuf.a)", "v(xrefbuf.b)", "v(xrefbuf.c)", "v(ref)"]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
               # buffer's first stage at its self-biased trip point, and a kit inverter at its own
               "noise v(xrefbuf.a) vref dec 20 10k 100G", "setplot previous", "wrdata det_ref_noise.txt onoise_spectrum",
               "destroy all",
               "noise v(nz_out) vnz dec 20 10k 100G", "setplot previous", "wrdata det_gate_noise.txt onoise_spectrum",
               "destroy all",
               # step response with the detector held, then edges lined up at the detector
               f"alterparam istep={current:g}", f"alterparam tstep={step_at:g}", "reset", "tran 25p 60n",
               "wrdata det_step.txt v(vp) v(ref) v(fb)",
               "let tr = -1", "let tf = -1",
               f"meas tran tr when v(ref)={half:.4f} rise=1 td=40n", f"meas tran tf when v(fb)={half:.4f} rise=1 td=40n",
               'echo "align_ref = $&tr"', 'echo "align_fb = $&tf"',
               "let tnew = 1n + tr - tf", 'set tnew = "$&tnew"', "destroy all",
               "alterparam tfb = $tnew", "alterparam hlev = 0", "alterparam istep = 0", "reset", "tran 10p 26n",
               f"wrdata det_pulse.txt v(up) v(dn) v(fb) v(xpfd.qu) v(upb) v(vp) {' '.join(stages)}", "destroy all",
               # the same with the feedback edge early, for the part of the pump's charge that follows the error
               f"let tearly = $tnew - {PUMP_SKEW:.4e}", 'set tearly = "$&tearly"', "alterparam tfb = $tearly", "reset",
               "tran 10p 26n", "wrdata det_skew.txt v(ref) v(fb) v(vp)"]
    output = setup.run("model_detector.sp", "detector", control)
    aligned = cm.figures(output, ["align_ref", "align_fb"])
    if not 40e-9 < aligned["align_ref"] < 48e-9 or not 40e-9 < aligned["align_fb"] < 48e-9:
        raise cm.MeasureError(f"edges for the alignment at {aligned}")

    time_axis, (vp,) = setup.table("det_step.txt", ["v(vp)"])
    rest = cm.window_mean(time_axis, vp, step_at - 4e-9, step_at)
    resistance, capacitance = cm.step_response(time_axis, vp, step_at, current, time_axis[-1])

    time_axis, columns = setup.table("det_pulse.txt", ["v(up)", "v(dn)", "v(fb)", "v(xpfd.qu)", "v(upb)", *stages])
    wave = dict(zip(["v(up)", "v(dn)", "v(fb)", "v(xpfd.qu)", "v(upb)", *stages], columns))
    after = 1e-9 + 3 * lockrun.PERIOD
    widths = []
    for name, rising in (("v(upb)", False), ("v(dn)", True)):
        start = cm.crossing(time_axis, wave[name], half, rising, after)
        widths.append(cm.crossing(time_axis, wave[name], half, not rising, start) - start)
    edge = cm.crossing(time_axis, wave["v(ref)"], half, True, after)
    fb_edge = cm.crossing(time_axis, wave["v(fb)"], half, True, after)
    if abs(fb_edge - edge) > 5e-12:
        raise cm.MeasureError(f"feedback {1e12 * (fb_edge - edge):.3g} ps off the reference after alignment")

    # Noise over slope, summed in power over the stages, each stage given the noise of the first.
    # The detector's flip-flop is taken as two inner stages at the slope of its Q, then Q and upb.
    grid, (spectrum,) = setup.table("det_ref_noise.txt", ["onoise_spectrum"])
    first = cm.noise_rms(grid, spectrum**2, 10e3, 100e9)
    slopes = [cm.slope_through(time_axis, wave[name], edge - 0.3e-9, half) for name in stages]
    grid, (spectrum,) = setup.table("det_gate_noise.txt", ["onoise_spectrum"])
    gate = cm.noise_rms(grid, spectrum**2, 10e3, 100e9)
    q_slope = cm.slope_through(time_axis, wave["v(xpfd.qu)"], edge, half)
    detector_slopes = [slopes[-1], q_slope, q_slope, q_slope, cm.slope_through(time_axis, wave["v(upb)"], edge, half)]
    return {
        "v_ref": rest,
        "r_prop": resistance,
        "c_prop": capacitance,
        "pulse_extra": float(np.mean(widths)),
        "ref_jitter": cm.edge_jitter(first, slopes),
        "pfd_jitter": cm.edge_jitter(gate, detector_slopes),
    }


def pump(setup, level):
    """Up and down currents at vp = level, and the output noise with both switches on."""
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for name, up, down in (("up", 1, 0), ("down", 0, 1)):
        control += [f"alterparam upl={up}", f"alterparam dnl={down}", "reset", "op",
                    f'echo "pump_{name} = $&i(vvp)"', "destroy all"]
    control += ["alterparam upl=1", "alterparam dnl=1", "reset", "noise v(vp, vpf) vvp dec 10 1k 10G",
                "setplot previous", "wrdata pump_noise.txt onoise_spectrum"]
    output = setup.run("model_pump.sp", "pump", control, [f".param vforce={level:.6f}"])
    currents = cm.figures(output, ["pump_up", "pump_down"])
    # source current flows into vp through the sense resistor and the forcing source
    up, down = currents["pump_up"], -currents["pump_down"]
    if up <= 0 or down <= 0:
        raise cm.MeasureError(f"pump currents of the wrong sign: up {up:.3g} A, down {down:.3g} A")
    grid, (spectrum,) = setup.table("pump_noise.txt", ["onoise_spectrum"])
    white, _ = cm.noise_parts(grid, spectrum**2 / 0.01**2, 100e6)
    return {"icp_up": up, "icp_dn": down, "icp_noise": white}


def pump_offset(setup, params):
    """Charge beyond the ideal pulses that the pump puts on vp, at zero error and per second of error, and
    the area of its kicks on vp beyond the model's wave, likewise.

    Each is read at the fourth comparison of the detector runs with the edges aligned and with the
    feedback edge early."""
    half = setup.vdd / 2
    after = 1e-9 + 3 * lockrun.PERIOD
    figures = ("v_ref", "r_prop", "c_prop", "icp_up", "icp_dn", "pulse_extra")
    runs = []
    for name in ("det_pulse.txt", "det_skew.txt"):
        time_axis, (reference, feedback, vp) = setup.table(name, ["v(ref)", "v(fb)", "v(vp)"])
        edge = cm.crossing(time_axis, reference, half, True, after)
        runs.append((time_axis, vp, edge, cm.crossing(time_axis, feedback, half, True, after)))
    errors = [fb_edge - edge for _, _, edge, fb_edge in runs]
    charges = [cm.pump_offset(*run, *(params[key] for key in figures)) for run in runs]
    offset, slope = cm.charge_line(errors, charges)
    areas = [cm.pump_area(*run, *(params[key] for key in figures), offset, slope) for run in runs]
    area, area_slope = cm.charge_line(errors, areas)
    return {"pump_offset": offset, "pump_slope": slope, "pump_area": area, "pump_area_slope": area_slope}


def ripple(setup):
    """The tank and the converter's sampling capacitor while it tracks."""
    stop = RIPPLE_WINDOW[1]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
               f"tran {OSCILLATOR_STEP:.4e} {stop:.4e} 0 {OSCILLATOR_STEP:.4e}", "let vd = v(outp) - v(outn)",
               f"wrdata ripple.txt vd v(vp) v({ADC_SAMPLE})"]
    setup.run("model_ripple.sp", "ripple", control)
    return setup.table("ripple.txt", ["vd", "v(vp)", f"v({ADC_SAMPLE})"])


def ripple_sample(table, frequency):
    """Ripple at twice the oscillator frequency on the sampling capacitor."""
    start, stop = RIPPLE_WINDOW
    time_axis, (tank, vp, sample) = table
    running = cm.window_frequency(time_axis, tank, start, stop)
    if abs(running / frequency - 1) > 0.02:
        raise cm.MeasureError(f"tank at {running / 1e9:.4f} GHz, not near the lock band's {frequency / 1e9:.4f}")
    return {"ripple_sample": cm.ripple_amplitude(time_axis, sample, 2 * running, start, stop)}


def bisection(name, low, high, count, decide, setup_lines):
    """Control lines for a bisection of one parameter in ngspice, keeping the bracket in the const plot.

    decide holds the lines of one run that leave 1 or 0 in 'decision' (1 moves the high end), or -1
    when its measure failed. An end that never moved means the answer may lie outside the bracket,
    and then nothing is printed."""
    lines = ["setplot const", f"let {name}_low = {low:.6e}", f"let {name}_high = {high:.6e}", f"let {name}_fail = 0",
             f"let {name}_at = 0", f"let {name}_moved = 0", "let loop = 0",
             f"while loop < {count}", f"let {name}_at = ({name}_low + {name}_high)/2",
             *setup_lines, *decide, "if decision < 0", f"let const.{name}_fail = 1", "end",
             "if decision > 0.5", f"let const.{name}_high = const.{name}_at",
             f"let const.{name}_moved = const.{name}_moved + 1", "else", f"let const.{name}_low = const.{name}_at",
             f"let const.{name}_moved = const.{name}_moved + 100", "end", "destroy all", "setplot const",
             "let loop = loop + 1", "end",
             f"if ({name}_fail = 0) & ({name}_moved % 100 > 0) & ({name}_moved > 99)",
             f"let {name} = ({name}_low + {name}_high)/2", f'echo "{name} = $&{name}"', "end"]
    return lines


def converter(setup, rest):
    """Two thresholds 31 words apart, the sampling instant, and the comparator's input noise."""
    half = setup.vdd / 2
    first_edge, read_at = 1.0e-9 + lockrun.PERIOD, 1.0e-9 + 2.7 * lockrun.PERIOD + 2.0e-9
    decide = ["reset", f"tran 40p {read_at + 0.2e-9:.4e}", "let level = -1",
              f"meas tran level find v(cmp) at={read_at:.4e}",
              "if level < 0", "let decision = -1", "else",
              # 'gt', because '>' in a let line redirects its output to a file named after the level
              f"let decision = level gt {half:.4f}", "end"]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
               "noise v(nz_p, nz_n) vnz dec 20 100k 100G", "setplot previous",
               "wrdata adc_noise.txt inoise_spectrum", "destroy all",
               "tran 10p 15n", "wrdata adc_clock.txt v(clk) v(tp) v(tn) v(ref)", "destroy all"]
    words = (16, 47)
    for word in words:
        centre = rest + (word - 31.5) * 1e-3
        control += [f"alterparam word={word}", "alterparam tvp=1u",
                    *bisection(f"threshold_{word}", centre - 0.012, centre + 0.012, 8, decide,
                               [f"alterparam vlow = $&threshold_{word}_at",
                                f"alterparam vhigh = $&threshold_{word}_at"])]
    # vp ramps up from its rest level at 10 mV/ns through the sampling edge, and the sampling
    # capacitor stops following it when the switch opens. The ramp starts after the switch has
    # closed, where the capacitor already sits at the rest level, because the capacitor takes a
    # few ns to catch up with any step at the slow corner.
    ramp_start, ramp_stop = first_edge - 3.5e-9, first_edge + 5.0e-9
    control += ["alterparam word=31", f"alterparam vlow={rest:.5f}", f"alterparam vhigh={rest + 0.085:.5f}",
                f"alterparam tvp={ramp_start:.4e}", f"alterparam tramp={ramp_stop - ramp_start:.4e}", "reset",
                f"tran 10p {ramp_stop:.4e}", f"wrdata adc_ramp.txt v(ref) v(vp) v({ADC_SAMPLE})"]
    output = setup.run("model_adc.sp", "converter", control, [f".param vlow={rest:.5f} vhigh={rest:.5f}"])
    found = cm.figures(output, ["threshold_16", "threshold_47"])

    lsb = (found["threshold_47"] - found["threshold_16"]) / (words[1] - words[0])
    offset = float(np.mean([found[f"threshold_{word}"] - rest - (word - 31.5) * lsb for word in words]))

    time_axis, (reference, vp, held) = setup.table("adc_ramp.txt", ["v(ref)", "v(vp)", f"v({ADC_SAMPLE})"])
    edge = cm.crossing(time_axis, reference, half, True, first_edge - 1e-9)
    ramp = cm.slope_through(time_axis, vp, edge, cm.window_mean(time_axis, vp, edge - 0.1e-9, edge + 0.1e-9), 0.005)
    following = (np.interp(edge, time_axis, held) - np.interp(edge - 0.2e-9, time_axis, held)) / 0.2e-9
    if following < 0.2 * ramp:
        raise cm.MeasureError(f"the sampling capacitor moves at {following * 1e-6:.3g} mV/ns against {ramp * 1e-6:.3g} in vp")
    sample = cm.hold_instant(time_axis, held, edge, following) - edge

    time_axis, (clock, plus, minus, _) = setup.table("adc_clock.txt", ["v(clk)", "v(tp)", "v(tn)", "v(ref)"])
    rise = cm.crossing(time_axis, clock, half, True, lockrun.PERIOD)
    integrated = min(cm.crossing(time_axis, plus, setup.vdd - 0.4, False, rise),
                     cm.crossing(time_axis, minus, setup.vdd - 0.4, False, rise)) - rise
    grid, (spectrum,) = setup.table("adc_noise.txt", ["inoise_spectrum"])
    noise = cm.noise_rms(grid, spectrum**2, 100e3, 100e9, window=integrated)
    return {"adc_lsb": lsb, "adc_offset": offset, "adc_noise": noise, "t_sample": sample}


def dtc(setup):
    """Delay at a set of codes, and the end-point step and INL at every code."""
    half = setup.vdd / 2
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for code in DTC_CODES:
        control += [f"alterparam code={code}", "reset", "tran 8p 3.4n", "let delay = -1",
                    f"meas tran delay trig v(div) val={half:.4f} rise=1 targ v(fb) val={half:.4f} rise=1",
                    f'echo "delay_{code} = $&delay"']
        if code in (DTC_CODES[0], DTC_CODES[-1]):
            control += [f"wrdata dtc_ramp_{code}.txt v({DTC_RAMP}) v(fb)"]
        control += ["destroy all"]

    output = setup.run("model_dtc.sp", "dtc", control)
    delays = cm.figures(output, [f"delay_{code}" for code in DTC_CODES])
    if min(delays.values()) <= 0:
        raise cm.MeasureError(f"a DTC delay did not measure: {delays}")
    return cm.binary_inl(DTC_CODES, [delays[f"delay_{code}"] for code in DTC_CODES])


def dtc_noise(setup):
    """Ramp level where the output turns, and the comparator's noise there referred to the ramp.

    The ramp is held by a source at the level where the output turns, found in two sweeps, and the
    comparator's output noise over its gain there is the noise at the trip point."""
    half = setup.vdd / 2
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10", "alterparam code=255", "reset",
               f"dc vhold 0.05 {setup.vdd - 0.05:.3f} 0.002", "let turn = -1",
               f"meas dc turn when v(fb)={half:.4f} cross=1", 'echo "coarse_turn = $&turn"',
               "let low = turn - 0.003", "let high = turn + 0.003", 'set low = "$&low"', 'set high = "$&high"',
               "destroy all", "dc vhold $low $high 10u", "let balance = -1",
               f"meas dc balance when v(fb)={half:.4f} cross=1", 'echo "ramp_balance = $&balance"',
               'set balance = "$&balance"', "destroy all", "alter vhold dc = $balance",
               "noise v(fb) vhold dec 20 10k 100G", "setplot previous",
               "wrdata dtc_noise.txt onoise_spectrum inoise_spectrum"]
    output = setup.run("model_dtc.sp", "dtc_noise", control, [f"Vhold {DTC_RAMP} 0 dc 0.5 ac 1"])
    balance = cm.figures(output, ["coarse_turn", "ramp_balance"])["ramp_balance"]
    if not 0 < balance < setup.vdd:
        raise cm.MeasureError(f"the DTC output never turned as its ramp was swept ({balance})")
    grid, (out_noise, in_noise) = setup.table("dtc_noise.txt", ["onoise_spectrum", "inoise_spectrum"])
    return balance, cm.noise_rms(grid, out_noise**2, 10e3, 100e9) / (out_noise[0] / in_noise[0])


def dtc_figures(setup, inl, trip):
    """Step and INL, and the comparator's jitter on the slower of the ramps at the end codes."""
    half = setup.vdd / 2
    step, codes, deviation = inl
    balance, noise = trip
    slopes = []
    for code in (DTC_CODES[0], DTC_CODES[-1]):
        time_axis, (ramp, out) = setup.table(f"dtc_ramp_{code}.txt", [f"v({DTC_RAMP})", "v(fb)"])
        turn = cm.crossing(time_axis, out, half, True, 0.0)
        slopes.append(cm.slope_through(time_axis, ramp, turn - 0.5e-9, balance, 0.02))
    return {"dtc_lsb": step, "dtc_inl_codes": [int(code) for code in codes],
            "dtc_inl": [float(value) for value in deviation], "dtc_jitter": noise / min(slopes)}


# results of the block steps, in the order of KEYS
BLOCK_STEPS = ("gain", "oscillator_noise", "detector", "pump", "pump_offset", "ripple_sample", "converter", "dtc_figures")


def block_steps(plan):
    """Add the block runs to a plan, in four chains of ngspice runs.

    The detector's chain (detector, pump, converter) and the oscillator's (gain, kicks, noise) are the
    longest, at about 5 CPU minutes each at tt. The ripple run and the two DTC runs share the other two slots."""
    setup = plan.setup
    plan.add("gain", lambda: oscillator_gain(setup))
    plan.add("oscillator_noise", lambda gain: oscillator_noise(setup, gain[1]), needs=["gain"])
    plan.add("detector", lambda: detector(setup))
    plan.add("pump", lambda found: pump(setup, found["v_ref"]), needs=["detector"])
    plan.add("pump_offset", lambda found, currents: pump_offset(setup, {**found, **currents}),
             needs=["detector", "pump"])
    plan.add("converter", lambda found: converter(setup, found["v_ref"]), needs=["detector"])
    plan.add("ripple", lambda: ripple(setup))
    plan.add("ripple_sample", lambda table, gain: ripple_sample(table, gain[1]), needs=["ripple", "gain"])
    plan.add("dtc_noise", lambda: dtc_noise(setup))
    plan.add("dtc", lambda: dtc(setup), after=["dtc_noise"])
    plan.add("dtc_figures", lambda inl, trip: dtc_figures(setup, inl, trip), needs=["dtc", "dtc_noise"])


def block_figures(results):
    """The block figures from the results of block_steps, and the tank frequency at the centre of the lock band."""
    figures, frequency = results["gain"]
    figures = dict(figures)
    for name in BLOCK_STEPS[1:]:
        figures.update(results[name])
    return figures, frequency


def measure(environment, minutes=25):
    """Every block figure of the loop model at the corner of the environment, in SI units."""
    plan = Plan(Setup(environment, minutes))
    block_steps(plan)
    return block_figures(plan.results())[0]


def printable(name, value):
    if isinstance(value, (list, tuple, np.ndarray)):
        values = np.asarray(value, dtype=float)
        worst = float(values[np.argmax(np.abs(values))])
        return [f"{name}_count = {len(values)}", f"{name}_worst = {worst:.6g}"]
    return [f"{name} = {value:.6g}"]


def main():
    begun = time.time()
    try:
        result = measure(os.environ)
    except (RuntimeError, cm.MeasureError, lockmeasure.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        note = "  (estimate from .noise and simulated sensitivities)" if name in ESTIMATES else ""
        for line in printable(name, value):
            print(line)
        if note:
            print(f"# {name}{note}")
    print(f"minutes = {(time.time() - begun) / 60:.3g}")
    missing = [key for key in KEYS if key not in result]
    if missing:
        print(f"error: not measured: {', '.join(missing)}", file=sys.stderr)
        return 1
    unfinite = [key for key, value in result.items() if not np.all(np.isfinite(np.asarray(value, dtype=float)))]
    if unfinite:
        print(f"error: not a number: {', '.join(unfinite)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
