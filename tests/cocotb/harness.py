"""Closes vestigespur_logic around the plant and keeps the tally of one case."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.plant import Plant

ROOT = Path(__file__).resolve().parents[2]


def read_parameters(path):
    """A set of the blocks' figures for the plant, without its note."""
    params = json.loads(Path(path).read_text())
    params.pop("_note", None)
    return params


PARAMETERS = read_parameters(ROOT / "tests" / "cases" / "model_params_plan.json")

REFERENCE_HZ = 150e6
# Edges fall on whole picoseconds, 6667, 6667 and 6666 ps apart, so that the reference averages 150 MHz.
PERIOD_PS = 1e12 / REFERENCE_HZ
# the comparator answers and the plant reads the codes this long after a reference edge
DECISION_PS = 2000.0
FEEDBACK_PULSE_PS = 200.0

ADDRESS_CONTROL = 0x0
ADDRESS_WORD = 0x1
ADDRESS_GAIN = 0x2
ADDRESS_COARSE = 0x3
ADDRESS_FINE = 0x4
ADDRESS_FRACTION = 0x5

CONTROL_RELOCK = 0b001
CONTROL_SEARCH = 0b010
CONTROL_CALIBRATE = 0b100

STATUS_BUSY = 0b00
STATUS_CALIBRATED = 0b01
STATUS_FAILED = 0b10
STATUS_WORD_BAD = 0b11

GAIN_RESET = 10752


class Loop:
    """One case: the logic, its plant, the reference, and the failed checks."""

    def __init__(self, dut, name, plant=None):
        self.dut = dut
        self.name = name
        self.plant = plant or Plant(PARAMETERS)
        self.log = dut._log
        self.checks = 0
        self.failures = 0
        self.reference_running = True
        self.helper_samples = 0
        self.start_ps = float(get_sim_time("ps"))
        self.handles = {name: getattr(dut, name) for name in (
            "ref_clk", "fb", "cmp", "p", "dtc_code", "coarse", "fine", "dac", "sample", "hold",
            "lock", "lol", "cal_status", "rst_n", "fcw", "reg_we", "reg_addr", "reg_wdata")}

    # time base, picoseconds from the start of the case
    def now(self):
        return float(get_sim_time("ps")) - self.start_ps

    async def until(self, time_ps):
        step = round(time_ps + self.start_ps) - get_sim_time("ps")
        if step > 0:
            await Timer(step, unit="ps")

    async def cycles(self, count):
        await Timer(round(count * PERIOD_PS), unit="ps")

    # plant and reference
    async def drive(self):
        h = self.handles
        plant = self.plant
        hold_ps = plant.sample_delay * 1e12
        edge = 1
        rise = edge * PERIOD_PS
        decide = rise + DECISION_PS
        fall = rise + PERIOD_PS / 2
        hold = float("inf")
        release = None
        rising = True
        sampling = False
        while True:
            # the feedback edge goes back to the plant at its own time, not a rounded one
            due = plant.next_feedback() if release is None else None
            feedback = due * 1e12 if due is not None else None
            events = [rise, decide, fall, hold] + ([feedback] if feedback is not None else []) \
                + ([release] if release is not None else [])
            time = min(events)
            await self.until(time)
            seconds = time * 1e-12

            if time == rise:
                rising = self.reference_running
                if rising:
                    h["ref_clk"].value = 1
                    plant.reference_edge(seconds)
                    if sampling:
                        hold = time + hold_ps
                rise = float("inf")
            elif time == decide:
                if rising:
                    plant.set_codes(seconds, int(h["coarse"].value), int(h["fine"].value), bool(h["hold"].value))
                    # a sample due at the same instant is taken before the comparison
                    if hold <= time:
                        plant.sample(seconds)
                        hold = float("inf")
                    h["cmp"].value = int(plant.compare(int(h["dac"].value)))
                    sampling = bool(h["sample"].value)
                    if bool(self.dut.helper_active.value):
                        self.helper_samples += 1
                decide = float("inf")
            elif time == hold:
                plant.sample(seconds)
                hold = float("inf")
            elif time == fall:
                h["ref_clk"].value = 0
                edge += 1
                rise = edge * PERIOD_PS
                decide = rise + DECISION_PS
                fall = rise + PERIOD_PS / 2
            elif time == release:
                plant.set_divider(int(h["p"].value), int(h["dtc_code"].value))
                h["fb"].value = 0
                release = None
            else:
                h["fb"].value = 1
                plant.feedback_edge(due)
                release = time + FEEDBACK_PULSE_PS

    def start(self):
        self.handles["cmp"].value = 0
        self.handles["fb"].value = 0
        self.handles["ref_clk"].value = 0
        self.handles["reg_we"].value = 0
        self.handles["reg_addr"].value = 0
        self.handles["reg_wdata"].value = 0
        return cocotb.start_soon(self.drive())

    # reset and registers
    async def reset(self, word, cycles=4):
        self.handles["fcw"].value = word
        self.handles["rst_n"].value = 0
        await self.cycles(cycles)
        self.handles["rst_n"].value = 1

    async def write(self, address, data):
        # writes change on the falling edge, half a cycle from the sampling edge
        await self.until((int(self.now() / PERIOD_PS) + 1.5) * PERIOD_PS)
        self.handles["reg_we"].value = 1
        self.handles["reg_addr"].value = address
        self.handles["reg_wdata"].value = data
        await self.cycles(1)
        self.handles["reg_we"].value = 0

    async def set_word(self, word):
        self.handles["fcw"].value = word
        await self.write(ADDRESS_WORD, 0)

    # bounded waits, polled every few cycles
    async def wait_for(self, condition, limit, every=8):
        for _ in range(0, limit, every):
            await self.cycles(every)
            if condition():
                return True
        return False

    async def wait_lock(self, limit):
        return await self.wait_for(lambda: self.read("lock") == 1, limit)

    async def wait_status(self, status, limit):
        return await self.wait_for(lambda: self.read("cal_status") == status, limit)

    async def mean_fine(self, cycles=256):
        total = 0
        for _ in range(cycles):
            await self.cycles(1)
            total += self.read("fine")
        return total / cycles

    async def mean_gain(self, samples=64, every=16):
        total = 0
        for _ in range(samples):
            await self.cycles(every)
            total += self.gain()
        return total / samples

    def read(self, name):
        return int(self.handles[name].value)

    def gain(self):
        return int(self.dut.gain.value)

    def state(self):
        return (f"coarse {self.read('coarse')}, fine {self.read('fine')}, lock {self.read('lock')}, "
                f"lol {self.read('lol')}, status {self.read('cal_status'):02b}, gain {self.gain() / 64:.2f}")

    # tally
    def check(self, what, ok):
        self.checks += 1
        if ok:
            self.log.info("PASS %s", what)
        else:
            self.failures += 1
            self.log.error("FAIL %s (%s)", what, self.state())

    def record(self, **figures):
        path = os.environ.get("LOGIC_BENCH_RECORDS")
        if path:
            with open(path, "a") as records:
                records.write(json.dumps({"case": self.name, "checks": self.checks,
                                          "failures": self.failures, **figures}) + "\n")
        assert self.failures == 0, f"{self.name}: {self.failures} of {self.checks} checks failed"
