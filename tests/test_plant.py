"""Known answers of the plant that closes the logic bench."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import loop
from model.plant import COUNT_WINDOW, SWING, Plant, band_hz, ideal_gain

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = json.loads((ROOT / "tests" / "cases" / "model_params_plan.json").read_text())
PARAMETERS.pop("_note")
PERIOD = 1 / 150e6
RATIO = 29
COARSE = 22


def quiet(**changes):
    return {**PARAMETERS, "adc_noise": 0.0, **changes}


def count_window(plant, p=RATIO - 16, dtc_code=0):
    """Feedback edges in one search window with the detector held."""
    plant.set_divider(p, dtc_code)
    edges = 0
    while plant.next_feedback() <= COUNT_WINDOW * PERIOD:
        plant.feedback_edge(plant.next_feedback())
        plant.set_divider(p, dtc_code)
        edges += 1
    return edges


def on_target(counts_fast=0.0):
    """Plant offset that puts band COARSE at RATIO times the reference plus some counts."""
    target = RATIO * 150e6
    return target - band_hz(PARAMETERS, COARSE) + counts_fast * target / COUNT_WINDOW


def window_with_code(coarse=COARSE, fine=128, counts_fast=0.0):
    plant = Plant(quiet(), offset_hz=on_target(counts_fast))
    plant.set_codes(0.0, coarse, fine, True)
    return count_window(plant)


def test_count_on_target():
    assert window_with_code() == COUNT_WINDOW


def test_count_ten_fast():
    assert window_with_code(counts_fast=10.3) == COUNT_WINDOW + 10


def test_coarse_and_fine_lower_the_count():
    count_hz = RATIO * 150e6 / COUNT_WINDOW
    coarse_counts = PARAMETERS["coarse_step"] / count_hz
    fine_counts = 10 * PARAMETERS["fine_lsb"] / count_hz
    assert window_with_code(coarse=COARSE + 1, counts_fast=0.5) == COUNT_WINDOW + math.floor(0.5 - coarse_counts)
    assert window_with_code(fine=138, counts_fast=0.5) == COUNT_WINDOW + math.floor(0.5 - fine_counts)


def test_modulus_and_dtc_delay():
    plant = Plant(quiet(), offset_hz=on_target())
    plant.set_codes(0.0, COARSE, 128, True)
    plant.set_divider(14, 0)
    first = plant.next_feedback()
    assert first == pytest.approx(30 / (RATIO * 150e6), rel=1e-12)
    plant.set_divider(14, 100)
    inl = np.interp(100, PARAMETERS["dtc_inl_codes"], PARAMETERS["dtc_inl"])
    assert plant.next_feedback() - first == pytest.approx(100 * PARAMETERS["dtc_lsb"] + inl, rel=1e-9)


def pulse(plant, late):
    """vp deviation 2 ns after a reference edge at 1 ns, with the feedback edge late by the given time."""
    plant.set_codes(0.0, COARSE, 128, False)
    plant.set_divider(RATIO - 16, 0)
    reference = 1e-9
    plant.feedback[:] = [reference + late]
    if late < 0:
        plant.feedback_edge(reference + late)
        plant.reference_edge(reference)
    else:
        plant.reference_edge(reference)
        plant.feedback_edge(reference + late)
    plant.sample(reference + 2e-9)
    return plant.held


def expected_pulse(late):
    """Net pump current over the gap between the edges, then the RC decay to the sample."""
    tau = PARAMETERS["r_prop"] * PARAMETERS["c_prop"]
    rise = PARAMETERS["icp_up"] * PARAMETERS["r_prop"] * (1 - math.exp(-abs(late) / tau))
    return math.copysign(rise * math.exp(-(2e-9 - max(late, 0.0)) / tau), late)


@pytest.mark.parametrize("late", [10e-12, 40e-12, -40e-12])
def test_pump_pulse_at_the_sample(late):
    plant = Plant(quiet(), offset_hz=on_target())
    assert pulse(plant, late) == pytest.approx(expected_pulse(late), rel=1e-6)


def test_long_pulse_stops_at_the_swing():
    plant = Plant(quiet(), offset_hz=on_target())
    plant.set_codes(0.0, COARSE, 128, False)
    plant.reference_edge(1e-9)
    plant.advance(101e-9)
    assert plant.x == pytest.approx(SWING)


def comparator_answers(plant):
    """DAC words 51 and 52 either side of a sample 20.2 mV above vref, which converts to 52."""
    plant.held = 20.2e-3
    return plant.compare(51) and not plant.compare(52)


def speeds_up_when_late(plant):
    """A late feedback edge pumps vp up, and the oscillator then runs faster than with the detector held."""
    held = Plant(quiet(), offset_hz=plant.offset_hz)
    held.set_codes(0.0, COARSE, 128, True)
    held.set_divider(RATIO - 16, 0)
    held.advance(1e-9)
    pulse(plant, 40e-12)
    held.advance(plant.time)
    return plant.next_divider_edge() < held.next_divider_edge() - 0.1e-12


class SwappedKvp(Plant):
    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self.kvp = -self.kvp


class SwappedComparator(Plant):
    def compare(self, dac):
        return not super().compare(dac)


def test_comparator_answers():
    assert comparator_answers(Plant(quiet()))


def test_late_edge_speeds_the_oscillator():
    assert speeds_up_when_late(Plant(quiet(), offset_hz=on_target()))


def test_swapped_signs_fail():
    assert not comparator_answers(SwappedComparator(quiet()))
    assert not speeds_up_when_late(SwappedKvp(quiet(), offset_hz=on_target()))


def test_ideal_gain_without_and_with_inl():
    hz = RATIO * 150e6
    flat = quiet(dtc_inl=[0.0] * 5)
    assert ideal_gain(flat, hz) == pytest.approx(64 / (hz * PARAMETERS["dtc_lsb"]), rel=1e-9)
    tilt = ideal_gain(PARAMETERS, hz) / ideal_gain(flat, hz) - 1
    assert -0.006 < tilt < -0.002


def test_broken_inputs_raise():
    broken = dict(PARAMETERS)
    broken.pop("kvp")
    with pytest.raises(loop.ModelError):
        Plant(broken)
    plant = Plant(quiet())
    plant.advance(5e-9)
    with pytest.raises(ValueError):
        plant.advance(4e-9)
    with pytest.raises(ValueError):
        plant.feedback_edge(5.1e-9)
