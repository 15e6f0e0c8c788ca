# Duty cycle of 61% at the slow corner

After the 80 ohm tail resistors went into div2 (see quad-mismatch.md), the quad bench at the slow corner printed duty_err_pct = 10.9, with every lane at 60.7%. Typical and fast stayed within 2%.

The lane buffer senses one side of the CML output against its own average, not the differential crossing. With the tail resistors the div2 current at slow fell to 2.5 mA and the swing to 330 mV peak to peak, so the single-ended waveform was both small and lopsided. The first inverter then no longer reached the rails, and the next stage, whose threshold sat 90 mV below the self-biased level, set the edges.

We raised the div2 loads from 330 to 400 ohm, made the second stage a copy of the first (same length and ratio, so the same threshold), and added a predriver before the output driver. The driver ratio was then trimmed to balance the edges into the 50 ohm and 150 fF load. The matched circuit now gives 48.8%, 50.1% and 51.0% at slow, typical and fast.

The failure showed in a plain ngspice run of the quad bench at the slow corner in the scratch area.
