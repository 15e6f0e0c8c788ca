"""Block figures for the loop model, simulated at the corner that signoff sets."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from model import characterise_measure as cm
from model import lockmeasure, lockrun

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
REFERENCE = 150e6

# lock band at typical, 4.455 GHz
LOCK_COARSE, LOCK_FINE, LOCK_VP = 14, 148, 0.6
FINE_STEP = 8
VP_STEP = 0.05
OSCILLATOR_STEP = 1 / (50 * 4.455e9)

# ISF kicks, 5 fC each, eight cycles apart
KICKS = 24
KICK_SPACING = 8
KICK_CURRENT = 1e-3
KICK_WIDTH = 10e-12
NOISE_PHASES = 16

DTC_CODES = [0, 1, 2, 3, 4, 8, 16, 32, 64, 85, 128, 170, 200, 255]

KEYS = ["kvp", "kvp_low", "kvp_high", "fine_lsb", "coarse_step", "icp_up", "icp_dn", "r_prop", "c_prop",
        "v_ref", "pulse_extra", "t_sample", "dtc_lsb", "dtc_inl_codes", "dtc_inl", "dtc_jitter", "adc_lsb",
        "adc_offset", "adc_noise", "ripple_sample", "osc_pn_1mhz", "osc_flicker_corner", "icp_noise",
        "ref_jitter", "pfd_jitter"]

ESTIMATES = {"dtc_jitter", "adc_noise", "osc_pn_1mhz", "osc_flicker_corner", "icp_noise", "ref_jitter",
             "pfd_jitter"}


class Setup:
    def __init__(self, environment, minutes):
        self.folder = os.path.abspath(environment.get("SIGNOFF_DIR", "build/work/charz"))
        os.makedirs(self.folder, exist_ok=True)
        self.header = environment.get("SIGNOFF_HEADER")
        self.netlist = environment.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.deadline = time.time() + 60 * minutes

    def run(self, body, name, control, extra=()):
        """One ngspice process on a bench body; its output, or an error on any failure."""
        text = lockrun.deck(str(BENCHES / body), self.header, self.netlist, {}, control, extra)
        left = (self.deadline - time.time()) / 60
        if left <= 0:
            raise RuntimeError(f"{name}: no time left")
        output, _ = lockrun.finish(lockrun.launch(text, self.folder, name), left)
        return output

    def table(self, name, columns):
        return cm.load_table(os.path.join(self.folder, name), columns)

    def wave(self, name, columns):
        return lockmeasure.load_wave(os.path.join(self.folder, name), columns)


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

    Every run starts afresh because the banks settle for several ns after a coarse step."""
    settle, window, resettle = 2.5e-9, 2.0e-9, 0.6e-9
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
    first = 3.2e-9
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


def measure(environment, minutes=9.5):
    """Every block figure of the loop model at the corner of the environment, in SI units."""
    setup = Setup(environment, minutes)
    result = {}
    gains, frequency = oscillator_gain(setup)
    result.update(gains)
    result.update(oscillator_noise(setup, frequency))
    return result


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
    return 0


if __name__ == "__main__":
    sys.exit(main())
