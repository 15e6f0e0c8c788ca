"""Event-driven plant of the analog side, for the cocotb bench of the logic."""

import math

import numpy as np

from model import loop

# band 0 with the fine code at mid-scale and vp at vref
TOP_HZ = 4.90e9
FINE_MIDDLE = 128
# vp stays this far inside the rails either side of vref
SWING = 0.5
COUNT_WINDOW = 4096
# rounding allowance when an edge is handed over at its own predicted time
TOLERANCE = 1e-15


def band_hz(params, coarse, offset_hz=0.0):
    """Oscillator frequency of a band with the fine code at mid-scale and vp at vref."""
    return TOP_HZ + offset_hz - params["coarse_step"] * coarse


def ideal_gain(params, hz, dtc_scale=1.0):
    """DTC gain register value that cancels the residue at an oscillator frequency.

    The slope is the straight-line fit of the delay over the codes that the residue sweeps, because
    the LMS settles there and the INL bow tilts it by about 0.4% at 170 codes."""
    lsb = params["dtc_lsb"] * dtc_scale
    codes = np.arange(0, min(int(round(1 / (hz * lsb))), 255) + 1)
    delay = codes * lsb + np.interp(codes, params["dtc_inl_codes"], params["dtc_inl"])
    slope = np.polyfit(codes, delay, 1)[0]
    return 64.0 / (hz * slope)


class Plant:
    """Oscillator, multi-modulus divider, DTC, detector and pump, proportional RC and the converter.

    Times are in seconds and only move forward. Every call that hands over an edge or a code first
    runs the plant up to it, and the feedback edges come from next_feedback()."""

    def __init__(self, params, offset_hz=0.0, dtc_scale=1.0, seed=1):
        p = loop.check_parameters(params)
        self.kvp = p["kvp"]
        self.fine_lsb = p["fine_lsb"]
        self.coarse_step = p["coarse_step"]
        self.icp_up = p["icp_up"]
        self.icp_down = p["icp_dn"]
        self.resistance = p["r_prop"]
        self.tau = p["r_prop"] * p["c_prop"]
        self.pulse_extra = p["pulse_extra"]
        self.dtc_lsb = p["dtc_lsb"] * dtc_scale
        self.inl_codes = p["dtc_inl_codes"]
        self.inl = p["dtc_inl"]
        self.adc_lsb = p["adc_lsb"]
        self.adc_offset = p["adc_offset"]
        self.adc_noise = p["adc_noise"]
        # the converter's switch opens this long after the reference edge that ends the sample pulse
        self.sample_delay = p["t_sample"]
        self.offset_hz = offset_hz
        self.random = np.random.default_rng(seed)

        self.time = 0.0
        self.x = 0.0
        self.up = False
        self.down = False
        self.reset_at = None
        self.hold = True
        self.coarse = 16
        self.fine = FINE_MIDDLE

        # oscillator cycles since the last divider edge, and what the logic set for the next ones
        self.phase = 0.0
        self.modulus = 29
        self.delay = 0.0
        self.feedback = []
        self.held = 0.0

    # oscillator
    def static_hz(self):
        return (TOP_HZ + self.offset_hz - self.coarse_step * self.coarse
                - self.fine_lsb * (self.fine - FINE_MIDDLE))

    def frequency(self):
        return self.static_hz() + self.kvp * self.x

    # pump into R to vref and C, with vp clamped SWING from vref
    def current(self):
        return (self.icp_up if self.up else 0.0) - (self.icp_down if self.down else 0.0)

    def _segment(self, x, current, span):
        """vp deviation and its time integral after span at a constant pump current."""
        if span <= 0.0:
            return x, 0.0
        final = current * self.resistance
        if abs(final) > SWING:
            limit = math.copysign(SWING, final)
            if x * limit >= SWING * SWING:
                return limit, limit * span
            reach = self.tau * math.log((x - final) / (limit - final))
            if reach < span:
                area = final * reach + (x - final) * self.tau * (1.0 - math.exp(-reach / self.tau))
                return limit, area + limit * (span - reach)
        decay = math.exp(-span / self.tau)
        return final + (x - final) * decay, final * span + (x - final) * self.tau * (1.0 - decay)

    def _trajectory(self, span):
        """vp deviation and its integral after span, with the pending detector reset and no new edge."""
        if self.reset_at is not None and self.reset_at - self.time < span:
            first = max(self.reset_at - self.time, 0.0)
            x, area = self._segment(self.x, self.current(), first)
            x, rest = self._segment(x, 0.0, span - first)
            return x, area + rest
        return self._segment(self.x, self.current(), span)

    def _step(self, t):
        span = t - self.time
        if span < -TOLERANCE:
            raise ValueError(f"plant asked to go back from {self.time:.6e} to {t:.6e} s")
        span = max(span, 0.0)
        t = max(t, self.time)
        x, area = self._trajectory(span)
        self.phase += self.static_hz() * span + self.kvp * area
        self.x = x
        self.time = t
        if self.reset_at is not None and self.reset_at <= t:
            self.up = self.down = False
            self.reset_at = None

    # divider
    def next_divider_edge(self):
        """Time at which the oscillator completes the modulus, if nothing changes before."""
        remaining = self.modulus - self.phase
        hz = self.static_hz()
        span = max(remaining / max(self.frequency(), 1e9), 0.0)
        for _ in range(6):
            x, area = self._trajectory(span)
            miss = hz * span + self.kvp * area - remaining
            span -= miss / (hz + self.kvp * x)
            if abs(miss) < 1e-9:
                break
        return self.time + max(span, 0.0)

    def advance(self, t):
        """Run the oscillator and the pump to t, committing the divider edges on the way."""
        while True:
            edge = self.next_divider_edge()
            if edge > t + TOLERANCE:
                break
            edge = min(edge, t)
            self._step(edge)
            self.phase -= self.modulus
            self.feedback.append(edge + self.delay)
        self._step(t)

    def next_feedback(self):
        """Earliest feedback edge not yet handed to the logic, committed or predicted."""
        if self.feedback:
            return self.feedback[0]
        return self.next_divider_edge() + self.delay

    def set_divider(self, p, dtc_code):
        """Modulus code and DTC code that the logic registered on the last feedback edge."""
        self.modulus = 16 + p
        self.delay = dtc_code * self.dtc_lsb + float(np.interp(dtc_code, self.inl_codes, self.inl))

    def set_codes(self, t, coarse, fine, hold):
        self.advance(t)
        self.coarse = coarse
        self.fine = fine
        self.hold = hold
        if hold:
            self.up = self.down = False
            self.reset_at = None

    # phase detector
    def reference_edge(self, t):
        self.advance(t)
        if self.hold or self.reset_at is not None:
            return
        self.up = True
        if self.down:
            self.reset_at = t + self.pulse_extra

    def feedback_edge(self, t):
        self.advance(t)
        if not self.feedback or self.feedback[0] > t + TOLERANCE:
            raise ValueError(f"no feedback edge is due at {t:.6e} s")
        self.feedback.pop(0)
        if self.hold or self.reset_at is not None:
            return
        self.down = True
        if self.up:
            self.reset_at = t + self.pulse_extra

    # converter
    def sample(self, t):
        self.advance(t)
        self.held = self.x + self.adc_offset

    def compare(self, dac):
        """Comparator decision for a DAC word, whose threshold sits half an LSB above it."""
        level = self.held / self.adc_lsb + 32.0 + self.adc_noise / self.adc_lsb * self.random.normal()
        return level > dac + 0.5
