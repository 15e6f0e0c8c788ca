# Loop model

The loop model (model/loop.py) steps the whole loop once per reference cycle, in the phase domain, with the logic emulated register by register in integer arithmetic. It is what the jitter, fractional spur, jitter-transfer and LMS settling figures come from, and it gives the per-cycle phase error for the comparison with the transistor loop. A 2 ms run (300,000 cycles) takes about 0.4 s on one core after a compile of about 5 s, and the whole bench about 2.5 minutes after the characterisation.

## One reference cycle

Each cycle starts at the reference edge. The modulator adds the word's fraction to its 16-bit accumulator, and the divider edge of that cycle comes early by the accumulator value in oscillator periods. The DTC code is the gain times the residue, rounded and saturated exactly as dtc_gain does it, and the DTC adds the code times its LSB plus the INL interpolated from the characterised points. The detector error is the feedback edge minus the reference edge.

The pump is two current pulses into R to vref and C. The up current runs from the reference edge and the down current from the feedback edge, and both stop `pulse_extra` after the later edge. We integrate each pulse exactly through the RC, which gives the sample at `t_sample`, the voltage at the end of the cycle and the area that the oscillator sees through Kvp. With the plan values, 1 ps of error moves the sample by 0.5 mV.

The transistor pump leaves a different charge on vp than these two pulses would, so the model adds a charge of `pump_offset + pump_slope * error` while both switches are on. Both figures come from the detector deck of the characterisation (note 'Model characterisation'). At typical the offset is about 2.2 fC, which puts the settled feedback edge about 5 ps early, and the slope is about -0.14 mA, which takes a quarter off the pump's pull on an error. The switches' kicks also take vp well away from the model's wave for a fraction of a ns while leaving little charge, and the oscillator follows vp through them. The model therefore adds an area of `pump_area + pump_area_slope * error` to vp's own in each comparison, from the same deck. At slow it is about -16 mV ns, which moves the oscillator by 0.4 ps a comparison. Figure sets that predate these measurements, such as the plan's, leave them out and they count as zero.

The oscillator's phase is kept against the word's running count, so it stays small over millions of cycles. Its frequency over the cycle is set by the fine code (higher code, lower frequency), the coarse code, the integral of vp through Kvp, a frequency step if one is scheduled, and the flicker FM. The white FM is added as a random phase step each cycle.

## Logic

The converter sequencer, the integral path and the LMS are emulated from the RTL, with every register updated from the values before the edge. The LFSR and its 8 or 9 cycle spacing, the sample taken `t_sample` after the falling edge of `sample`, the code seven edges later, the four-code sum, the acquisition gear, the clamp and the first-order dither all match the RTL bit for bit, which tests/test_model_rtl.py checks by driving the RTL in Icarus with the model's codes and residues and comparing the fine code and the gain every cycle. The fine code changes 11 cycles after its sample. A run starts from reset by default. The comparison with the transistor loop starts it instead from the logic's state at the first compared cycle (the modulator's residue, the LFSR, the gap to the next conversion, and a conversion of vp's start level still on its way), which the loop bench reads from its own run.

The LMS takes the residue of the sampled cycle's own feedback edge (a residue one cycle late would invert the gradient at fraction 1/2), and steps the 26-bit accumulator by the product of the deviation in quarter codes and the centred 8-bit residue, shifted up by 8. The launched gain reaches the DTC four feedback edges after the update, as the falling-edge launch and the two stages of dtc_gain take it.

Three things that belong to the sequencer, which the RTL does not hold yet, are modelled as the plan describes them. A word change re-arms the acquisition gear. The LMS runs only inside a window of cycles. Near-integer words (fraction within 2^-6 of an integer) calibrate at a helper word moved by 2^-4 toward mid-range, then return to the word with the gain held.

## Noise and the ripple term

| source | how it enters |
|---|---|
| oscillator | white FM from `osc_pn_1mhz`, flicker FM below `osc_flicker_corner` from 13 first-order processes half a decade apart |
| pump | charge of `icp_noise` over the time both switches are on, added to the pulse |
| detector, reference buffer | white on the edge time of each cycle |
| DTC | white on the feedback edge |
| ADC | `adc_noise` at the sample, then `adc_offset` and the 1-LSB steps |
| tank ripple | `ripple_sample` times the sine of twice the oscillator phase at the sampling instant |

Runs with every source off still carry the fine bank's dither, the DTC's rounding and INL, and the converter's steps. The dither alone sits near -134 dBc/Hz, white, at the outputs, which is above the oscillator's own noise beyond about 10 MHz with the plan's values.

The ripple term follows the oscillator's phase, which at the sample is the modulator's accumulated fraction, so it correlates with the residue and biases the LMS. Its phase against the residue depends on delays that we do not know, so every word is run at four ripple phases and the worst is kept. With the plan's values a gain error of 1 correlates with the residue by 8 to 9.3 mV, and 3 mV of ripple at 29.25 moved the converged gain between -5.1% and +3.8% over the phases, against -0.5% without ripple. The 0.45 ps at the detector (about 0.25 mV) that the plan allows at the sample therefore costs about 0.4% of gain.

The outputs are the oscillator divided by 2. Their edges carry the oscillator's time error unchanged, so jitter in seconds is the same at both, while phase in radians and phase noise are half and 6 dB lower at the outputs.

## Figures

model/figures.py runs every word of the sweep (29 + 2^-16, 29 + 2^-10, 29 + 2^-9, 29 + 2^-8, 30 - 2^-9, 29.25, 29.375, 29.5, 29.7, 30.125 and 30.467) at four ripple phases, from the reset gain preset of 10752. The near-integer words and 29.375 also start 20% above and below the ideal gain, at one ripple phase. The LMS starts after 1500 cycles and calibrates for 45,000 cycles. The record that follows is at least 2 ms long and holds at least 25 periods of the word's lowest fractional offset, so at 29 + 2^-16 it is 11 ms.

| figure | measured as |
|---|---|
| `jitter_ps` | rms time error at the outputs, 10 kHz to 75 MHz, from a Welch PSD of the record, worst word and phase (an estimate) |
| `frac_spur_dbc` | largest flat-top windowed tone of the record from 0.8 of the lowest fractional offset to 75 MHz, as SSB level on the output carrier, worst word and phase |
| `jtf_peaking_db` | largest gain from a 10 ps reference phase tone to the outputs over 26 frequencies from 100 kHz to 31.6 MHz, worst of `kvp_low`, `kvp` and `kvp_high` |
| `bandwidth_mhz` | where that gain falls through -3 dB, at `kvp` |
| `lms_settle_us` | time from the LMS start until the gain, averaged over eight seeds, stays within 1% of its final value, worst word |

The record samples the output time error once a reference cycle. Oscillator noise above 75 MHz folds into the band, which makes the jitter figure slightly pessimistic.

## Running it

The bench runs `python3 -m model.bench`, which characterises the corner through `model.characterise.measure` and prints the five figures. For design work, `python3 -m model.bench --params FILE` takes the inputs from a JSON file, and `python3 -m model.noise_plot --params FILE` draws doc/phase_noise_by_source.png. tests/cases/model_params_plan.json holds the plan's values for the tests only.

With those plan values (not a corner), the bench printed:

| figure | value |
|---|---|
| jitter, ps rms | 0.56 (at 29 + 2^-10) |
| fractional spur, dBc | -49.1 (at 29 + 2^-8) |
| peaking, dB | 1.73 (at 0.7 of nominal Kvp, 0.89 at nominal) |
| bandwidth, MHz | 1.96 |
| LMS settling, us | 1.6 (at 30.467) |
