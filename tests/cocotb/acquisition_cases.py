"""Cold starts from reset with the reset gain over a list of words, with one set of the blocks' figures."""

import json
import os
from pathlib import Path

import cocotb

from harness import STATUS_CALIBRATED, Loop
from logic_cases import COLD_LIMIT, GAIN_TOLERANCE, centred, gain_error
from model.plant import Plant

PARAMETERS = json.loads(Path(os.environ["ACQUISITION_PARAMS"]).read_text())
PARAMETERS.pop("_note", None)
WORDS = [int(word) for word in os.environ["ACQUISITION_WORDS"].split(",")]


@cocotb.test()
@cocotb.parametrize(fcw=WORDS)
async def sweep_cold_start(dut, fcw):
    ratio = fcw / 65536
    coarse, offset = centred(ratio, PARAMETERS)
    loop = Loop(dut, f"cold start at {fcw} ({ratio:.4f})", Plant(PARAMETERS, offset_hz=offset))
    loop.start()
    await loop.reset(fcw)

    calibrated = await loop.wait_status(STATUS_CALIBRATED, COLD_LIMIT)
    at_us = loop.now() * 1e-6
    loop.check("calibrated within 1 ms of the reset", calibrated)
    loop.check(f"locked in band {coarse} without a loss",
               loop.read("lock") == 1 and loop.read("lol") == 0 and loop.read("coarse") == coarse)
    error = gain_error(await loop.mean_gain(), ratio, PARAMETERS)
    loop.check(f"gain within 1% ({error:+.2%})", abs(error) <= GAIN_TOLERANCE)
    loop.record(calibrated_us=at_us if calibrated else None, gain_error=error)
