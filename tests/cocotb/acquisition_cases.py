"""Cold starts from reset with the reset gain over a list of words, with one set of the blocks' figures."""

import os

import cocotb

from harness import read_parameters
from logic_cases import cold_start_from_reset

PARAMETERS = read_parameters(os.environ["ACQUISITION_PARAMS"])
WORDS = [int(word) for word in os.environ["ACQUISITION_WORDS"].split(",")]


@cocotb.test()
@cocotb.parametrize(fcw=WORDS)
async def sweep_cold_start(dut, fcw):
    name = f"cold start at {fcw} ({fcw / 65536:.4f})"
    loop, calibrated_us, error = await cold_start_from_reset(dut, name, PARAMETERS, fcw)
    loop.record(calibrated_us=calibrated_us, gain_error=error)
