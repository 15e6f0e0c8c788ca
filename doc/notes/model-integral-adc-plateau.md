# In-band noise from the converter in the integral path

The model's output phase noise has a plateau of about -100 to -110 dBc/Hz from 10 kHz to 100 kHz at 29.375 with the plan's values, 20 dB or more above what the reference and detector noise give through a linear loop (about -129 dBc/Hz). Below the integral zero the loop gain comes from the integral path, and that path only sees the converter's 1 mV steps (about 1.8 ps). With 0.3 mV of noise the converter is only partly dithered, so small errors barely move the integral while each code change steps the fine bank's fraction. The phase wanders inside that partial dead zone.

| case, 29.375, reference jitter only unless stated | jitter below 200 kHz, ps | above 200 kHz, ps |
|---|---|---|
| reference 0.3 ps | 0.19 | 0.16 |
| reference 0.9 ps | 0.32 | 0.36 |
| converter noise 0.3 mV only | 0.27 | 0.25 |
| converter noise 1.0 mV only | 0.51 | 0.47 |

This takes about 0.2 to 0.3 ps of the jitter, against 0.1 ps for the converter through the integral path in the plan's budget. The total is still 0.56 ps against 2.0. Because the plateau appears with any source, the per-source curves of doc/phase_noise_by_source.png do not add up as a root sum square (0.75 ps against 0.50 ps with every source on). No fix is needed for the row. A finer converter step or a lower integral gain with a longer average would lower the plateau.

Shown by `python3 -m model.noise_plot --params tests/cases/model_params_plan.json`, and by runs of `figures.calibrated_run` with `loop.Noise.only(...)` for the table.
