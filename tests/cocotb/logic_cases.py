"""Cases of the logic bench, each closed around the plant from a reset."""

import cocotb

from harness import (
    ADDRESS_COARSE, ADDRESS_CONTROL, ADDRESS_FINE, ADDRESS_FRACTION, ADDRESS_GAIN, CONTROL_CALIBRATE,
    CONTROL_RELOCK, CONTROL_SEARCH, GAIN_RESET, PARAMETERS, REFERENCE_HZ, ROOT, STATUS_BUSY,
    STATUS_CALIBRATED, STATUS_FAILED, STATUS_WORD_BAD, Loop, read_parameters,
)
from model.plant import COUNT_WINDOW, Plant, band_hz, ideal_gain

STEP_HZ = PARAMETERS["coarse_step"]
FINE_LSB_HZ = PARAMETERS["fine_lsb"]

WORD_MIN = 1900544
WORD_MAX = 1996685
NEAR_INTEGER = 1024

# bounds of the waits, in reference cycles
SEARCH_LIMIT = 45000
LOCK_LIMIT = 20000
CALIBRATION_LIMIT = 30000
LOSS_CYCLES = 450
# from reset to calibrated, search included
COLD_LIMIT = 150000

FINE_LOW = 0.15 * 255
FINE_HIGH = 0.85 * 255
GAIN_TOLERANCE = 0.01
# lock point between two fine codes, so that the dither runs
FINE_LOCK = 0.318
FINE_PRESET = 100


# The reset gain is about 30% above the plant's with the slow corner's figures, and 35% with the stress set.
CORNER_SETS = {"slow corner": read_parameters(ROOT / "tests" / "cases" / "model_params_slow.json"),
               "slow stress set": read_parameters(ROOT / "tests" / "cases" / "model_params_slow_stress.json")}


def word(ratio):
    return round(ratio * 65536)


def near_integer(value):
    fraction = value % 65536
    return fraction <= NEAR_INTEGER or fraction >= 65536 - NEAR_INTEGER


def placed(ratio, side):
    """Nearest band and plant offset for a target half a step less one count above or below its centre."""
    target = ratio * REFERENCE_HZ
    nearest = round((band_hz(PARAMETERS, 0) - target) / STEP_HZ)
    count_hz = target / COUNT_WINDOW
    return nearest, target - side * (STEP_HZ / 2 - count_hz) - band_hz(PARAMETERS, nearest)


def centred(ratio, params=PARAMETERS):
    """Band and plant offset that lock the word at fine code 128.318 with vp at vref."""
    target = ratio * REFERENCE_HZ
    step = params["coarse_step"]
    coarse = round((band_hz(params, 0) - target) / step)
    return coarse, target - band_hz(params, coarse) + FINE_LOCK * params["fine_lsb"]


def gain_error(gain, ratio, params=PARAMETERS):
    return gain / ideal_gain(params, ratio * REFERENCE_HZ) - 1


async def close_without_search(loop, ratio, coarse, gain=None):
    """Reset at the word, then close the loop from the presets with the search disabled."""
    await loop.reset(word(ratio))
    await loop.write(ADDRESS_CONTROL, CONTROL_CALIBRATE | CONTROL_RELOCK)
    await loop.write(ADDRESS_COARSE, coarse)
    if gain is not None:
        await loop.write(ADDRESS_GAIN, gain)
    await loop.set_word(word(ratio))


async def calibrating(dut, name, ratio, scale):
    """Close the loop at the word from the plant's own gain times scale, and wait for the calibrated status."""
    coarse, offset = centred(ratio)
    loop = Loop(dut, name, Plant(PARAMETERS, offset_hz=offset))
    loop.start()
    await close_without_search(loop, ratio, coarse, round(ideal_gain(PARAMETERS, ratio * REFERENCE_HZ) * scale))
    return loop, await loop.wait_status(STATUS_CALIBRATED, CALIBRATION_LIMIT)


async def stop_reference(loop, cycles):
    loop.reference_running = False
    await loop.cycles(cycles)
    lost = loop.read("lol") == 1 and loop.read("lock") == 0
    loop.reference_running = True
    return lost


# band search
@cocotb.test()
@cocotb.parametrize(ratio=[29.0, 29.5, 30.467], side=[1, -1])
async def cold_start(dut, ratio, side):
    nearest, offset = placed(ratio, side)
    name = f"cold start at {ratio:.3f}, target {'above' if side > 0 else 'below'} the centre of band {nearest}"
    loop = Loop(dut, name, Plant(PARAMETERS, offset_hz=offset))
    loop.start()
    await loop.reset(word(ratio))

    locked = await loop.wait_lock(SEARCH_LIMIT)
    loop.check("locks after the search", locked)
    mean = await loop.mean_fine()
    loop.check(f"keeps band {nearest}", loop.read("coarse") == nearest)
    loop.check(f"fine code in its middle 70% (mean {mean:.1f})", FINE_LOW <= mean <= FINE_HIGH)

    # An integer word locks first at the helper word, 2^-4 away, so the fine code is read again at the word.
    if near_integer(word(ratio)):
        calibrated = await loop.wait_status(STATUS_CALIBRATED, CALIBRATION_LIMIT)
        locked = await loop.wait_lock(LOCK_LIMIT)
        mean = await loop.mean_fine()
        loop.check(f"back at the word, fine code in its middle 70% (mean {mean:.1f})",
                   calibrated and locked and FINE_LOW <= mean <= FINE_HIGH)
    loop.check("no loss of lock", loop.read("lol") == 0)
    loop.record()


# Cold starts from the reset gain. Words a little under 30 move the residue slowly, so the proportional
# node holds part of each cycle's error. With a fraction near 2/17 or 15/17 the conversions 8 and 9
# cycles apart see almost the same residue, so the running average follows each code.
COLD_STARTS = [("slow corner", fcw) for fcw in (1962607, 1963721, 1964376, 1965031)] \
    + [("slow stress set", word(ratio)) for ratio in (29.118, 29.882)]


async def cold_start_from_reset(dut, name, params, fcw):
    """Reset at the word with the register defaults, search and calibration on, and check the calibrated
    status, lock and the learnt gain. Returns the loop, the time to calibrated (us, None if never) and the
    gain error."""
    ratio = fcw / 65536
    coarse, offset = centred(ratio, params)
    loop = Loop(dut, name, Plant(params, offset_hz=offset))
    loop.start()
    loop.log.info("plant gain %.1f against the reset gain %.1f", ideal_gain(params, ratio * REFERENCE_HZ) / 64,
                  GAIN_RESET / 64)
    await loop.reset(fcw)

    calibrated = await loop.wait_status(STATUS_CALIBRATED, COLD_LIMIT)
    calibrated_us = loop.now() * 1e-6 if calibrated else None
    loop.check("calibrated within 1 ms of the reset", calibrated)
    loop.check(f"locked in band {coarse} without a loss",
               loop.read("lock") == 1 and loop.read("lol") == 0 and loop.read("coarse") == coarse)
    error = gain_error(await loop.mean_gain(), ratio, params)
    loop.check(f"gain within 1% ({error:+.2%})", abs(error) <= GAIN_TOLERANCE)
    return loop, calibrated_us, error


@cocotb.test()
@cocotb.parametrize((("figures", "fcw"), COLD_STARTS))
async def uncalibrated_cold_start(dut, figures, fcw):
    name = f"cold start at {fcw / 65536:.3f} from the reset gain, {figures}"
    loop, _, _ = await cold_start_from_reset(dut, name, CORNER_SETS[figures], fcw)
    loop.record()


# LMS from a preset 20% either side
FRACTIONS = (
    ("2^-16", 2 ** -16), ("2^-10", 2 ** -10), ("2^-9", 2 ** -9), ("2^-8", 2 ** -8),
    ("(1 - 2^-9)", 1 - 2 ** -9), ("3/8", 3 / 8), ("1/2", 1 / 2),
)


@cocotb.test()
@cocotb.parametrize((("label", "fraction"), FRACTIONS), preset=[0.2, -0.2])
async def lms(dut, label, fraction, preset):
    ratio = 29 + fraction
    coarse, offset = centred(ratio)
    preset_gain = round(ideal_gain(PARAMETERS, ratio * REFERENCE_HZ) * (1 + preset))
    helper = near_integer(word(ratio))
    loop = Loop(dut, f"LMS at 29 + {label} from {preset:+.0%}", Plant(PARAMETERS, offset_hz=offset))
    loop.start()
    await close_without_search(loop, ratio, coarse, preset_gain)

    calibrated = await loop.wait_status(STATUS_CALIBRATED, CALIBRATION_LIMIT)
    loop.check("calibrated", calibrated)
    loop.check("locked when the status first reads calibrated", loop.read("lock") == 1)
    if helper:
        gain = loop.gain()
        loop.check(f"calibrated at the helper word ({loop.helper_samples} cycles)", loop.helper_samples > 4000)
        await loop.cycles(2000)
        loop.check("gain held at the word itself", loop.gain() == gain and int(dut.lms_enable.value) == 0
                   and int(dut.word_fb.value) == word(ratio))
    else:
        gain = await loop.mean_gain()
        loop.check("no helper word", loop.helper_samples == 0)
    error = gain_error(gain, ratio)
    loop.check(f"gain within 1% ({error:+.2%})", abs(error) <= GAIN_TOLERANCE)
    loop.check("locked without a loss", loop.read("lock") == 1 and loop.read("lol") == 0)
    loop.record()


# A true gain beyond the clamp at 256 cannot be calibrated. The preset is written near the clamp so
# that the loop still locks.
@cocotb.test()
async def calibration_fails(dut):
    ratio = 29.375
    coarse, offset = centred(ratio)
    loop = Loop(dut, "calibration beyond the gain clamp", Plant(PARAMETERS, offset_hz=offset, dtc_scale=0.6))
    loop.start()
    ideal = ideal_gain(PARAMETERS, ratio * REFERENCE_HZ, 0.6)
    loop.log.info("ideal gain %.1f against the clamp at 256", ideal / 64)
    await close_without_search(loop, ratio, coarse, 16000)

    failed = await loop.wait_status(STATUS_FAILED, CALIBRATION_LIMIT)
    loop.check("failed status", failed)
    loop.check("gain at the clamp", loop.gain() == 16383)
    await loop.write(ADDRESS_GAIN, GAIN_RESET)
    await loop.cycles(4)
    loop.check("a gain write loads the preset and clears the failure",
               loop.gain() == GAIN_RESET and loop.read("cal_status") != STATUS_FAILED)
    loop.record()


@cocotb.test()
async def word_out_of_range(dut):
    ratio = 29.375
    coarse, offset = centred(ratio)
    loop = Loop(dut, "words out of range on each side", Plant(PARAMETERS, offset_hz=offset))
    loop.start()
    await close_without_search(loop, ratio, coarse)
    calibrated = await loop.wait_status(STATUS_CALIBRATED, CALIBRATION_LIMIT)
    loop.check("calibrated before the bad words", calibrated)

    for bad, side in ((WORD_MIN - 1, "below"), (WORD_MAX + 1, "above")):
        await loop.set_word(bad)
        await loop.cycles(200)
        loop.check(f"word {side} the range flagged", loop.read("cal_status") == STATUS_WORD_BAD)
        loop.check(f"word {side} the range: old word kept",
                   int(dut.word.value) == word(ratio) and int(dut.word_fb.value) == word(ratio))
        loop.check(f"word {side} the range: still locked", loop.read("lock") == 1 and loop.read("lol") == 0)

    await loop.set_word(word(ratio))
    await loop.cycles(4)
    loop.check("a good word clears the flag", loop.read("cal_status") != STATUS_WORD_BAD)
    locked = await loop.wait_lock(LOCK_LIMIT)
    loop.check("relocks on the good word", locked)
    loop.record()


@cocotb.test()
async def reference_loss(dut):
    ratio = 29.375
    loop, calibrated = await calibrating(dut, "reference loss", ratio, 1.2)
    loop.check("calibrated before the loss", calibrated)

    lost = await stop_reference(loop, LOSS_CYCLES)
    loop.check("loss of lock while the reference is away", lost)
    locked = await loop.wait_lock(LOCK_LIMIT)
    loop.check("relocks when it returns", locked)
    loop.check("loss of lock stays flagged", loop.read("lol") == 1)
    error = gain_error(loop.gain(), ratio)
    loop.check(f"relock keeps the calibrated gain, not the preset 20% high ({error:+.2%})",
               abs(error) <= GAIN_TOLERANCE)
    await loop.write(ADDRESS_CONTROL, CONTROL_CALIBRATE | CONTROL_RELOCK)
    await loop.cycles(4)
    loop.check("a control write clears the flag", loop.read("lol") == 0 and loop.read("lock") == 1)
    loop.record()


@cocotb.test()
async def reset_mid_run(dut):
    ratio = 29.5
    coarse, offset = centred(ratio)
    loop = Loop(dut, "reset mid-run", Plant(PARAMETERS, offset_hz=offset))
    loop.start()
    await close_without_search(loop, ratio, coarse)
    locked = await loop.wait_lock(LOCK_LIMIT)
    loop.check("locked before the reset", locked)
    await loop.cycles(1000)

    loop.handles["rst_n"].value = 0
    await loop.cycles(4)
    outputs = {name: loop.read(name) for name in ("lock", "lol", "cal_status", "coarse", "fine", "hold",
                                                  "p", "dtc_code", "dac", "sample")}
    expected = {"lock": 0, "lol": 0, "cal_status": STATUS_BUSY, "coarse": 16, "fine": 128, "hold": 1,
                "p": 13, "dtc_code": 0, "dac": 31, "sample": 0}
    loop.check(f"outputs at their reset values ({outputs})", outputs == expected)
    loop.check("gain at its preset", loop.gain() == GAIN_RESET)
    loop.handles["rst_n"].value = 1

    locked = await loop.wait_lock(SEARCH_LIMIT)
    loop.check("searches and locks after the reset", locked)
    mean = await loop.mean_fine()
    loop.check(f"keeps band {coarse}", loop.read("coarse") == coarse)
    loop.check(f"fine code in its middle 70% (mean {mean:.1f})", FINE_LOW <= mean <= FINE_HIGH)
    loop.record()


@cocotb.test()
async def write_and_word_change(dut):
    ratio = 29.5
    coarse, offset = centred(ratio)
    loop = Loop(dut, "register write and word change across bands while locked",
                Plant(PARAMETERS, offset_hz=offset))
    loop.start()
    await close_without_search(loop, ratio, coarse)
    calibrated = await loop.wait_status(STATUS_CALIBRATED, CALIBRATION_LIMIT)
    loop.check("calibrated before the writes", calibrated)

    await loop.write(ADDRESS_COARSE, coarse)
    await loop.write(ADDRESS_FINE, FINE_PRESET)
    await loop.write(ADDRESS_FRACTION, 0x1234)
    await loop.write(ADDRESS_CONTROL, CONTROL_CALIBRATE | CONTROL_SEARCH | CONTROL_RELOCK)
    await loop.cycles(300)
    loop.check("preset and control writes leave the loop locked and calibrated",
               loop.read("lock") == 1 and loop.read("lol") == 0 and loop.read("cal_status") == STATUS_CALIBRATED
               and loop.read("coarse") == coarse)

    # The search runs with the fine preset of 100, which puts 29.3 nearest to band 21.
    target = 29.3
    fine_shift = FINE_LSB_HZ * (FINE_PRESET - 128)
    nearest = round((band_hz(PARAMETERS, 0, offset) - fine_shift - target * REFERENCE_HZ) / STEP_HZ)
    await loop.set_word(word(target))
    await loop.cycles(4)
    loop.check("the strobe drops lock and freezes the LMS",
               loop.read("lock") == 0 and int(dut.lms_enable.value) == 0
               and loop.read("cal_status") == STATUS_BUSY)
    gain = loop.gain()

    # The LMS runs again from the first locked cycle at a word like this one, so the gain is
    # compared in the cycle in which it is re-enabled; eight cycles later it may have stepped.
    restarted = await loop.wait_for(lambda: int(dut.lms_enable.value) == 1, SEARCH_LIMIT, every=1)
    loop.check("keeps the calibrated gain", restarted and loop.gain() == gain)
    locked = await loop.wait_lock(SEARCH_LIMIT)
    loop.check("relocks after the search", locked)
    mean = await loop.mean_fine()
    loop.check(f"moves to band {nearest}", loop.read("coarse") == nearest and nearest != coarse)
    loop.check(f"fine code in its middle 70% (mean {mean:.1f})", FINE_LOW <= mean <= FINE_HIGH)
    loop.check("a commanded change is no loss of lock", loop.read("lol") == 0)
    loop.record()


@cocotb.test()
async def relock_keeps_calibration(dut):
    ratio = 29 + 2 ** -9
    loop, calibrated = await calibrating(dut, "relock at 29 + 2^-9 keeps its calibration", ratio, 0.86)
    gain = loop.gain()
    error = gain_error(gain, ratio)
    loop.check(f"calibrated from 14% low ({error:+.2%})", calibrated and abs(error) <= GAIN_TOLERANCE)
    loop.check("locked when the status first reads calibrated", loop.read("lock") == 1)
    locked = await loop.wait_lock(LOCK_LIMIT)
    loop.check("locked at the word before the loss", locked)

    lost = await stop_reference(loop, LOSS_CYCLES)
    loop.check("loss of lock while the reference is away", lost)
    loop.helper_samples = 0
    await loop.cycles(100)
    loop.check("the relock starts from the calibrated gain, not the preset", loop.gain() == gain)
    calibrated = await loop.wait_status(STATUS_CALIBRATED, CALIBRATION_LIMIT)
    error = gain_error(loop.gain(), ratio)
    loop.check(f"the relock repeats the helper calibration ({loop.helper_samples} cycles)",
               calibrated and loop.helper_samples > 4000)
    loop.check(f"gain within 1% after the relock ({error:+.2%})", abs(error) <= GAIN_TOLERANCE)
    loop.check("loss of lock stays flagged", loop.read("lol") == 1)
    loop.record()


# From an integer word, where the DTC code stays at zero, to a near-integer word 0.45 MHz away. The gain
# must be the calibrated one at the new word, not the preset, although the fine bank could absorb the move.
@cocotb.test()
async def integer_to_near_integer(dut):
    ratio = 29.0
    target = 29 + 197 / 65536
    loop, calibrated = await calibrating(dut, "word change from 29.000 to 29.003 while locked", ratio, 0.86)
    locked = await loop.wait_lock(LOCK_LIMIT)
    error = gain_error(loop.gain(), ratio)
    loop.check(f"calibrated and locked at 29.000 from 14% low ({error:+.2%})",
               calibrated and locked and abs(error) <= GAIN_TOLERANCE)

    loop.helper_samples = 0
    await loop.set_word(word(target))
    await loop.cycles(4)
    loop.check("the strobe drops lock", loop.read("lock") == 0 and loop.read("cal_status") == STATUS_BUSY)
    calibrated = await loop.wait_status(STATUS_CALIBRATED, CALIBRATION_LIMIT)
    locked = await loop.wait_lock(LOCK_LIMIT)
    error = gain_error(loop.gain(), target)
    loop.log.info("helper word used for %d cycles after the change", loop.helper_samples)
    loop.check(f"calibrated and locked at 29.003, gain within 1% ({error:+.2%})",
               calibrated and locked and abs(error) <= GAIN_TOLERANCE)
    mean = await loop.mean_fine()
    loop.check(f"fine code in its middle 70% (mean {mean:.1f})", FINE_LOW <= mean <= FINE_HIGH)
    loop.check("word at the new value in both domains",
               int(dut.word.value) == word(target) and int(dut.word_fb.value) == word(target))
    loop.check("a commanded change is no loss of lock", loop.read("lol") == 0)
    loop.record()
