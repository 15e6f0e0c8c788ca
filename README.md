# vestigespur

vestigespur is a fractional-N hybrid PLL for IHP SG13G2 (1.2 V CMOS), the shared receive clock of a four-lane serial PHY. From a 150 MHz reference it delivers four quadrature phases at 2.175 to 2.285 GHz to quarter-rate samplers. An LC oscillator at 4.35 to 4.57 GHz is divided by a CML divide-by-2, and a multi-modulus divider driven by a first-order modulator closes the loop through a DTC that delays each divider edge by the modulator residue. The detector drives an analog proportional path, and a 6-bit SAR ADC samples that path's control node 2.0 ns after each reference edge. Its codes feed two digital loops: the running average drives the integral path into the fine bank, and each code's deviation from the average, correlated with the residue of the sampled cycle, steps the DTC gain (LMS).

```
 ref_in --[refbuf]--ref-----------+--------------------------------+
 (50 ohm)                         |                                | sample clock
                              +---v---+  up/dn  +----+   vp    +---v----+  code
                   fb ------->|  pfd  |-------->| cp |--+----->| sar_adc|------+
                   ^          +---^---+         +----+  |      +--------+      |
                   |              | hold      prop_rc (R to vref, C)           |
                +--+--+  dtc_code[7:0]                  | vp                   |
                | dtc |<---------------+          +-----v-------------+        |
                +--^--+                |          | vco  (coil pi     |        |
                   | div         +-----+------+   |  model, coarse,   |        |
                +--+--+  p[3:0]  |   logic    |<--|  fine, varactor)  |        |
                | mmd |<---------| dsm1, lms, |   +---------+---------+        |
                +--^--+          | integral,  |-- coarse[4:0], fine[7:0] -->   |
                   |             | sar, seq,  |<-------------------------------+
                   +---- vco ----| locks, regs|--> lock, lol, cal_status
                                 +------------+
                     vco --> div2 --> lanebuf x4 --> ck0 ck90 ck180 ck270
```

## Results

The datasheet (doc/datasheet.md) gives the ports, the registers, the operating modes and the figures by corner, with the plots. Transistor figures are from the schematic, except where a row says extracted: quadgen (the divide-by-2 and its four lane buffers) is drawn, and the quad, quad_fmax, lock and cycles benches simulate its extracted netlist. The other blocks are schematics; the drawn block's own schematic has lost its wire estimates. Model figures come from the loop model fed by block simulations at the same corner, and jitter is an estimate from device noise (ngspice has no periodic noise analysis). Unless a row says otherwise, the figures were printed by the whole `signoff run signoff/vestigespur.toml` of `.ci/run` in a clean clone (its table is build/signoff/vestigespur/spec/table.md), at the three corners of the specification: tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives).

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lowest oscillator frequency, GHz | at most 4.35 | 4.219 | 4.152 | 4.263 | schematic, vco bench |
| highest oscillator frequency, GHz | at least 4.57 | 5.220 | 5.249 | 5.167 | schematic, vco bench |
| smallest band overlap, MHz | at least 0 | 62.0 | 47.4 | 78.7 | schematic, vco bench |
| fine span, coarse steps | at least 1.5 | 3.81 | 2.96 | 4.92 | schematic, vco bench |
| worst thin-oxide gate voltage on the tank once regulated, V | at most 1.65 (project) | 1.40 | 1.32 | 1.47 | schematic, vco bench |
| worst thin-oxide gate voltage while the tank starts from the arrival of ibias, V | at most 1.65 (project) | 1.25 | 1.19 | 1.30 | schematic, vco_start bench, run B |
| oscillator drift -40 to 125 C at fixed codes, fine LSB | at most 86 (project) | 17.7 | | | schematic, vco_drift bench |
| DTC range, ps | at least 230 | 339.1 | 439.0 | 262.5 | schematic, dtc bench (first-cut DTC) |
| DTC INL, each code from the idle state, ps | at most 1 (project) | 0.69 | 0.69 | 0.26 | schematic, dtc bench, run B |
| DTC jitter at code 255, ps rms | at most 0.2 (project) | 0.58 | 0.82 | 0.43 | schematic, dtc_jitter deck, estimated (not met) |
| reference spur, dBc | at most -40 | -71.6 | -62.7 | -65.1 | schematic, pfdcp bench |
| oscillator ripple at the converter's sample over its timing slope, ps | at most 0.45 (project) | 0.101 | 0.035 | 0.246 | schematic, pfdcp bench |
| pump mismatch over vp 0.3 to 0.9 V, % | at most 3 (project) | 0.47 | 2.20 | 0.34 | schematic, pfdcp bench |
| vp against vdd/2 with the detector held, mV | within 10 (project) | 0.03 | 0.09 | -0.13 | schematic, pfdcp bench |
| comparator offset, worst of 12 mismatch samples, mV | within 8 (project) | 3.5 | 4.0 | 3.5 | schematic, adc_comparator bench |
| ADC code error, LSB | at most 1 (project) | 1 | 1 | 1 | schematic, adc bench |
| quadrature error, worst of 12 mismatch samples, deg | at most 3 | 1.26 | 2.86 | 1.56 | extracted quadgen, quad bench |
| divide-by-2 highest input frequency, lane loads, GHz | at least 6.0 (project) | 7 | 6 | 8 | extracted quadgen, quad_fmax deck |
| divide-by-2 highest input frequency, drawn block alone, GHz | at least 4.8 | 7 | 6 | 8 | extracted quadgen, `signoff run signoff/quadgen.toml` of the same `.ci/run` |
| quadgen DRC errors, LVS | 0, match | 0, match | | | drawn quadgen, the same run (238 by 94 um) |
| divider count at 29, 30 and 31, 0.3 and 0.75 V a side | 1 (project) | 1 | 1 | 1 | schematic, mmd bench |
| bias start-up, free ramp and held core at the corner, -40 and 125 C | 1 (project) | 1 | 1 | 1 | schematic, bias bench |
| integrated jitter 10 kHz to 75 MHz, worst word, ps rms | at most 2.0 | 0.82 | 1.01 | 0.44 | model, estimated, model bench |
| fractional spur after LMS convergence, worst word, dBc | at most -40 | -50.8 | -49.3 | -52.0 | model, model bench |
| jitter-transfer peaking, worst of three Kvp, dB | at most 1.5 | 0.67 | 0.53 | 1.14 | model, model bench |
| loop bandwidth, MHz | recorded | 1.55 | 1.75 | 1.39 | model, model bench |
| LMS settling from the preset, us | recorded | 1.80 | 8.93 | 10.69 | model, model bench |
| slips after the first ten cycles, whole transistor loop | at most 0 | 0 | | | extracted quadgen, lock bench |
| residual phase error over the last 32 cycles, ps rms | at most 10 | 3.85 | | | extracted quadgen, lock bench |
| supply power of the whole transistor loop, mW | at most 50 | 20.6 | | | extracted quadgen, lock bench |
| slips in the settling run | at most 0 | 0 | 0 | 0 | schematic with a fitted oscillator, loop bench |
| residual phase error of the settling run over the last 32 cycles, ps rms | at most 10 | 1.49 | 1.25 | 0.97 | schematic with a fitted oscillator, loop bench, run E |
| model against the settling run, rms per-cycle difference, % | at most 20 | 12.9 | 15.9 | 17.7 | model and loop bench |
| ten-cycle divider count error, cycles | at most 0 | 0 | 0 | 0 | extracted quadgen, cycles bench |
| ten-cycle correction of the right sign | 1 | 1 | 1 | 1 | extracted quadgen, cycles bench |
| loop logic outputs unknown after reset | at most 0 | 0 | | | RTL in Icarus, logic bench, run E |
| failed checks of the cocotb logic bench around the plant | at most 0 | 0 | | | RTL in Icarus under cocotb, logic bench, run E (33 cases) |
| routing and antenna violations of the logic | at most 0 | 0 | | | stock OpenROAD flow, flow bench, run E |
| worst setup slack, slow and fast with a 5% derate, ns | at least 0 | 0.081 | | | stock OpenROAD flow, flow bench, run E |
| worst hold slack, slow and fast with a 5% derate, ns | at least 0 | 0.062 | | | stock OpenROAD flow, flow bench, run E |
| output samples of the routed logic differing from the RTL, slow and fast, fb 100 ps late and early | at most 0 | 0 | | | routed netlist in Icarus with the SDF of each corner, flow bench, run E |

Rows that name no other run come from run A, and rows that name run E from the `.ci/run` described under Running, whose logic judges lock on the running average (note 'Logic: lock never declared from the reset gain at the slow corner'). Run A is the whole `.ci/run` in a clean clone of commit 18cac62, whose circuits are those of this commit. Run B is `signoff run signoff/vestigespur.toml --release` in a clean clone of commit 851b6c6, which added the vco_start bench and the held divider cell of the DTC bench. Run B also had a converter with a wider sampling switch, since taken out again because it moved the transistor settling run and put the model's agreement over 20 % (note 'ADC: code error at the slow_cold and fast_hot_low crossings'), so its loop figures are not quoted. The DTC in the loop is still the variable-slope first cut, because the three constant-slope designs that would replace it missed their linearity and history-error targets (notes 'Constant-slope DTC: first attempt, not in the loop', 'Constant-slope DTC: second attempt, bottom-plate DAC' and 'Constant-slope DTC: third attempt, a steered ramp current parked on rppd'). The last of those notes explains why its jitter row, 0.2 ps, is out of reach at the DTC's power on a 1.14 V supply.

The rows that are not met yet, and every part of the specification that is not built yet, stand in signoff/pending with their reasons.

### The transistor loop

The lock bench (the bench `lock` of the sign-off; `make lock` runs it alone through `signoff sim` at tt) runs the whole loop on transistors at tt with the logic co-simulated in d_cosim: every block of circuits/ on sg13_lv devices, rppd and cap_cmim, quadgen from its extracted layout, the coil's pi model, fcw = 29.7 (1946419 / 2^16) and the DTC gain preset to 168.8 LSB a period (224.5 ps over the 1.3297 ps LSB of the DTC at tt). model/lockrun.py solves the operating point of the slow blocks and holds reset for 30 ns, so that the tank and its tail settle before anything is measured. Two pre-runs of the same deck at fine codes 151 and 159 give the fine code and fraction that put the free-running tank on the word. The run needs the feedback edge that a pre-run at the preset's whole code gives, since the divider's first cycles differ by whole oscillator periods from one code to another. At tt the preset lands on code 151 with the extracted quadgen (206 with the schematic, whose lighter load left the tank faster at the same codes), so the first pre-run serves; otherwise a third pre-run at the preset gives that edge and corrects the fraction. The reference is then placed so that the first comparison after the detector's release sees the feedback edge about 30 ps late, inside the converter's window, and the run lasts 0.45 us. The pre-runs stop at 75 ns, just after the release at 73.6 ns. So that they do not hold the run back, the run starts on the presets that the pre-runs found at this corner on the same circuits (model/lockrun.py, RECORDED) beside the pre-runs, and it stands only where the pre-runs agree with them: the same coarse and whole fine codes, the fine code within 0.01 and the feedback edge and release within 1 ps. Otherwise it is stopped and started again on the pre-runs' presets, as before. The bench prints the pre-runs' preset (fine_preset) and the one that the run used (run_fine). The run also counts the edges of the four outputs after the release and fails unless all four toggle at half the oscillator frequency. The deck nudges both latches of the divide-by-2 and the first cell of the multi-modulus divider out of their symmetric operating points, without which the extracted block at fast found no operating point.

In run A the first pre-run put the tank at 4.455205 GHz at coarse 21 and fine 151 (0.408 MHz a fine code, preset 151.503) and served as the run at the preset, and the first comparison saw the feedback edge 40.2 ps late. No cycle slipped, the residual over the last 32 cycles was 3.85 ps rms about a mean of -17.5 ps, all four outputs toggled, and the supply drew 20.6 mW. The bench took 36.4 minutes, 29.3 CPU minutes and 113,767 time points for the 0.45 us run itself. The mean is a few ps early because the pump leaves a little more charge on vp than two clean current pulses would, which the settling run below shows too. In run B, whose converter had the wider sampling switch, the same bench gave 4.29 ps rms about -13.7 ps and 20.6 mW. On a machine that ran every ngspice job about 1.8 times slower (the clean-clone run of commit d52bbc3) the bench ran out of its 60 minutes, and the same script outside signoff then needed 77.6 minutes in all (note 'CI: bench time-outs under load'). doc/lock_transient.png shows the per-cycle error of that run, whose figures equal run A's to the last digit. In the sign-off of commit 017623a the bench had run away linearly to -340 ps, because the start state forced the oscillator's bias input to the voltage of another diode and its tail filter then drifted over the run (note 'Transistor loop settling to a static error').

The ten-cycle bench (`cycles`, model/cyclesrun.py) does the same at every corner, starting its pre-runs on the code where the tank sat on the word at that corner with the extracted quadgen (151, 74 and 188 at tt, slow and fast), and then runs the loop twice for ten reference cycles after the release, once started 30 ps late and once 30 ps early. Like the lock bench, it starts both runs on the corner's recorded presets beside the pre-runs and keeps them only where the pre-runs agree. It prints the divider count against the reference and whether the two runs draw together.

The settling run (bench `loop`, model/looprun.py) covers the loop at every corner, since the whole transistor loop takes 5 to 8 CPU seconds a simulated ns. The reference buffer, detector, pump, proportional RC, DTC, converter, bias and the logic in d_cosim stay as they are, and the real varactors stay on vp as its load. The tank and the dividers are replaced: a Verilog-A tuning law (va/vco_tune.va), fitted at the corner from the script's own tank runs, drives the XSPICE controlled oscillator d_osc, and a behavioural divider timed like the transistor one (benches/behav/loop_divider.sv) runs in the same Icarus process as the logic. The fit is checked against the transistor tank at three points (within 2.1 MHz). The run starts about 30 ps late from preset codes and the DTC gain of the corner's own DTC run (R8), takes a 30 ps phase step and a 1 MHz frequency step at 0.5 us, and stops at 2.5 us, and the model is started the same way. The transistor run settles with the feedback edge several ps early, because the pump leaves more charge on vp than two clean current pulses would (about 2 fC at zero error at tt and 5 fC at fast, with about 28% less pull on an error than its DC current gives). The pump's switches also kick vp for a fraction of a ns at each comparison (about -16 mV ns at slow in the detector deck), which moves the oscillator by a fraction of a ps. The model carries the charge, its slope and the kick area from the corner's own detector runs, never fitted to the loop run, and starts from the logic's own state at the release (modulator residue, LFSR, gap and pending conversion), which the bench reads from the run (note 'Settling run with a fitted oscillator').

### The drawn block

quadgen is drawn by layout/quadgen.py under KLayout (`make layout` writes build/gds/quadgen.gds; the GDS is never committed). The script places the kit's PCells with explicit coordinates: layout/div2.py draws the divide-by-2, with its master and slave latches as one cell placed twice, mirrored, and layout/lanebuf.py the lane buffer, whose input pair and mirror are common-centroid rows with dummy fingers at the pair's ends. The four lanes are one cell placed side by side, the two in-phase lanes (ck0, ck180) on the left and the two quadrature lanes on the right, under the divider's i, ib and q, qb outputs. Each output runs on its own Metal4 line between vss shields, and the four lines have the same length (note 'quadgen: the first channel put the quadrature lanes 2 degrees late'). The coil stays a pi model outside the cell. doc/quadgen_layout.png shows the block (238 by 94 um), drawn by layout/png.py.

signoff/quadgen.toml is the block's own configuration, of kind analog: zero DRC errors in the kit's KLayout deck, an LVS match of the extracted block against circuits/quadgen.sp, div2.sp and lanebuf.sp, and the divider's highest input frequency on the extracted netlist with its lane loads (quad_fmax deck). Its fault leaves out the via of one lane input (tests/faults/quadgen_lane_input_via.patch), which LVS must catch. In signoff/vestigespur.toml the block is a cell with its layout, so every deck that includes quadgen gets the extracted netlist with capacitance only. Magic extracts every finger as a device, 781 in all, so the lock and cycles runs, which have no mismatch, merge parallel fingers into one device of multiplier m (model/netmerge.py), which on the quad deck at tt gave the same figures to five digits in a tenth of the CPU time (note 'Extracted quadgen: run time and merged fingers'). The quad bench keeps every finger for its mismatch samples.

### The logic

The logic (rtl/) holds the modulator, the DTC gain, the converter's SAR control, the integral path with its gear, hold and load, the LMS with its LFSR spacing, enable, load and sticky failure, the start-up sequencer (band search by frequency count over 4096-cycle windows, loop closing, helper-word calibration near integer words, relock), lock and loss-of-lock detection with the fine-end check and the reference watchdog, and the register block with the range-checked frequency word. Its self-checking Icarus benches (tests/logic, tests/lms, tests/integral, run by pytest) each come with planted bugs in tests/faults that make them fail. The d_cosim wrapper (rtl/cosim_top.sv) starts the loop from preset codes with no band search, for the transistor runs. The cocotb bench (tests/cocotb, run by tests/logic_bench.sh as the sign-off's logic bench) closes the logic around an event-driven plant with the model's plan values (model/plant.py) and runs 33 cases from reset: cold starts with band search, cold starts from the reset gain with the slow corner's block figures at four words a little under 30 and with a slow stress set at two more, the LMS from plus and minus 20% at seven fractions, a calibration that cannot succeed, words out of range, reference loss, reset mid-run, a word change across bands while locked, a word change from 29.000 to 29.003 while locked, and a relock that keeps its calibration. It found a fault in the sequencer (the return from a helper word read a stale lock) and one in lock detection (lock judged on each code was never declared from the reset gain at the slow corner at some words just under 30, so the LMS never started), both fixed, and now reports no failed check. The faults that only add noise (a lost dither, a wrong gear) are left to the integral bench, since this bench does not judge noise.

The flow bench (`bash flow/run.sh`) runs the stock OpenROAD flow of ihp-sg13g2 on the logic and times ref and fb as clocks of one period at zero phase, with the ADC interface delays and a 5% derate, at the slow and fast corners (flow/constraint.sdc). The kit's extraction rules hold a single corner, so the flow writes one SPEF and both corners read it. After its route and slack figures the bench runs the gate-level case (tests/gate) on the netlist of the same run. OpenROAD writes an SDF for each corner from the final database, and Icarus simulates the netlist with the kit's cell models, on the late delays at slow and the early ones at fast. The testbench resets the logic and writes the registers for 29.7 (fcw 1946419) with the LMS on and no band search, and a comparator model on a pseudo-random level a few codes around mid-scale drives cmp, so that the loop locks (cycle 153), keeps the gain moving and calibrates (cycle 4512) within the 6000 reference cycles of a run. fb runs 100 ps late in one run and 100 ps early in another. Every output is sampled 1 ps before each rising edge of its own clock and compared with the same run of the RTL, and gate_level_failures counts the differing samples over both offsets and both corners (48,000 samples). In `signoff sim signoff/vestigespur.toml flow` on commit 536a564 of branch h/gate the case printed 0, as it did in run A, with 1151 ps from the ref edge to the sample output at slow and 506 ps at fast. With the gain launched on the rising edge of ref again (tests/faults/lms_gain_rising_edge.patch, in a patched copy) the flow still met timing, but the case counted 210 differing samples, all with fb late. That patch is not a fault of the sign-off, since it would cost another flow run. Icarus applies no timing checks, so a violation shows only as a value taken on the wrong edge, and the flow's names and SDF need some rewriting before Icarus takes every delay (note 'Flow: the first gate-level run took almost none of its SDF').

### The model

model/loop.py is a reference-rate phase-domain model of the whole loop. The converter, the integral path and the LMS use the logic's integer arithmetic and match the RTL cycle by cycle (tests/test_model_rtl.py). Its inputs are measured at the corner by model/characterise.py from short simulations of the blocks, run up to four at a time (about 13 CPU minutes a corner at tt), the pump's extra charge at zero error and its slope against the error included, and model/bench.py sweeps eleven words, the near-integer ones included, for the jitter, fractional spur, peaking, bandwidth and LMS settling. The DTC is measured on both sides of every major transition and fitted with a weight per bit, so the model sees a bit of the wrong weight at every code; a DTC bit at half its weight (tests/faults/dtc_bit4_half_weight.patch) is a [[fault]] of the sign-off that the model bench catches on its fractional spur (-25.6 dBc at tt against -40, `signoff sim` on a patched copy of commit 88e911f). The integral gain is 2^-7 fine LSB per code LSB and conversion, which keeps the jitter-transfer peaking within 1.5 dB in the lowest band at the fast corner (note 'Jitter-transfer peaking at low Kvp'). doc/phase_noise_by_source.png shows the output phase noise by source at the slow corner, drawn by `make plots` from the inputs that the model bench measured there and left in its run folder (model, estimated, `signoff sim signoff/vestigespur.toml model --corner slow --out build/model_slow` on commit 636785c with the bench's time-out raised to 50 minutes, which printed the same five figures at slow as the model bench of run A).

## Running

Two commands on a fresh machine, from the repository root:

```
make lock     # the main job: the typical-corner transistor lock run
make test     # pytest and a whole `signoff run` of each configuration in signoff/, side by side
```

Three more targets repeat one-off runs outside CI. `make crossings` runs each block's shortest bench at the four crossings of the specification's ranges through signoff/crossings/crossings.toml, a configuration with no rows (note 'Corners: the block benches at the crossings of the ranges'). `make acquisition` runs cold starts from the reset gain at 252 words over the whole range in the logic bench's plant, with the block figures of each corner and with the slow stress set (note 'Logic: lock never declared from the reset gain at the slow corner'). `make plots` draws the datasheet's plots from the output of a whole sign-off run in build/signoff/vestigespur (RUN and NOISE_RUN name other run folders).

`.ci/run` installs the Python packages of requirements.txt and calls `make test`. Run A, in a clean clone of commit 18cac62 on 8 cores with an empty HOME, took 97 minutes and 499 CPU minutes: pytest 148 s (335 passed), signoff/quadgen.toml 4.5 minutes (SIGNOFF PASS), the specification rows of signoff/vestigespur.toml 77 minutes (37 of 38 met, dtc_jitter pending) and the planted faults 13 minutes (3 of 3 caught), ending in SIGNOFF OPEN. For its first 25 minutes other simulations shared the cores (note 'CI: bench time-outs under load'). The lock bench started 43 minutes in, behind the quad bench's 36 extracted mismatch samples, and took 36.4 minutes. The CI runs that landed earlier submissions took 55 and 70 minutes. On a machine that runs ngspice about 1.8 times slower, as one did for the clean-clone run of commit d52bbc3, the lock bench needs about 80 minutes and the whole of CI about 3 hours, against the 120 minutes that CI allows.

Run E, the same `.ci/run` in a clean clone of commit ecb925f on 8 cores with an empty HOME and nothing else running, took 72 minutes and 535 CPU minutes: pytest 11.0 minutes beside the sign-off (362 passed), signoff/quadgen.toml SIGNOFF PASS, the specification rows 66 minutes (38 of 39 met, dtc_jitter pending) and the planted faults 6.6 minutes (3 of 3 caught), ending in SIGNOFF OPEN. The loop bench set the end: its settling runs started 16 minutes in and ran side by side for about 48 minutes at each corner (35.0, 33.5 and 34.7 CPU minutes at tt, slow and fast), and the planted faults followed. The cycles bench took 33 to 35 minutes a corner and the lock bench 36.5 minutes (36.3 CPU minutes), both finished before the loop bench. The worst, least and greatest figure of each row of its sign-off table, and the model, settling and block figures at each corner that its logs print, equal those of the table above to its digits, except the logic's and the flow's rows, which come from a changed logic, and the settling run's residual at fast, 0.97 ps rms against 1.11. Of the changes since run D only the lock detection reaches the settling run, through the logic in d_cosim, whose lock gates the LMS. The cycle at which the LMS starts in that run was not read. The model's agreement with the run stays at 12.9, 15.9 and 17.7 %.

The same `.ci/run` in a clean clone of commit bc8be6f, whose only changes from ecb925f are in the logic bench's Python and these documents, took 67 minutes and 502 CPU minutes: pytest 362 passed, signoff/quadgen.toml SIGNOFF PASS, the specification rows 61 minutes (38 of 39 met, dtc_jitter pending) and the planted faults 5.8 minutes (3 of 3 caught), ending in SIGNOFF OPEN. Its lock, settling, model agreement, quadrature, logic and flow figures, the ones compared, equal run E's. The loop bench again set the end, at 28 to 30 CPU minutes a corner.

Run D, the same `.ci/run` in a clean clone of commit b914aab on 8 cores with an empty HOME and nothing else running, took 75 minutes and 556 CPU minutes: pytest 11.0 minutes beside the sign-off (357 passed), signoff/quadgen.toml SIGNOFF PASS, the specification rows 68 minutes (38 of 39 met, dtc_jitter pending) and the planted faults 7 minutes (3 of 3 caught), ending in SIGNOFF OPEN, with every figure as in run C to the digits of the table above (the quad and vco_start benches, which now take longer steps, moved by at most 0.003 degree and 0.5 mV in later digits). Its profile, in CPU minutes: cycles 136 (three corners), loop 106, quad 67 (36 samples), lock 47, vco_start 31, flow 25, model 22, vco 20, quad_fmax 19, faults 19, dtc 14, mmd 12, pfdcp 10, the rest 18 and pytest's own simulations about 10. The lock bench started 17 minutes in and took 36 minutes; the loop bench, from 17 to 68 minutes, set the end. That is still over an hour and 350 CPU minutes; what was changed to get there from the 102.5 minutes and 598 CPU minutes of commit ca43426's run on another machine, and what is left to cut, is in the note 'CI: bench time-outs under load', section 'Cutting CI's time'.

Run C, the same `.ci/run` in a clean clone of commit 2f6be35 (the last commit before these documents that changes a circuit, bench, test or the logic), took 93 minutes and 530 CPU minutes: pytest 161 s (339 passed), signoff/quadgen.toml SIGNOFF PASS, the specification rows 71 minutes (38 of 39 met with the new vco_start_stress row, dtc_jitter pending) and the planted faults 15 minutes (3 of 3 caught), ending in SIGNOFF OPEN. Its lock, settling and model figures equal run A's, since the circuits are the same. For its first 11 minutes the fault runs of run B, two crossing runs of vco_start and one logic bench run shared the cores.

Run B, `signoff run signoff/vestigespur.toml --release` in a clean clone of commit 851b6c6, took 86 minutes and 510 CPU minutes. Its last line was:

```
SIGNOFF FAIL vestigespur (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

Two rows failed. dtc_jitter (0.82 ps rms at slow against 0.2) is open on the pending list with three recorded attempts, and a release admits it only once the specification marks it out of reach. model_agreement (21.1, 16.4 and 23.3 % against 20) failed because of the wider sampling switch in that commit's converter, which has since been taken out again. The faults were all caught.

Signoff starts the long benches after the short block benches, in the order of the rows that use them, and the cycles, loop, model and flow benches run at a lower priority so that the lock bench keeps its core. `signoff` is a tool the project needs; it is installed on the machine image and is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on sg13_lv devices, rppd and cap_cmim |
| benches/ | ngspice decks, one a block, and the loop benches |
| rtl/ | the SystemVerilog logic and its d_cosim wrapper |
| va/ | the Verilog-A oscillator of the behavioural loop |
| flow/ | the stock OpenROAD flow of the logic: configuration, constraints and run script |
| model/ | the loop model and its measurements, the block characterisation, the lock and ten-cycle run scripts, the datasheet plots |
| tests/ | pytest: the measurements, the logic benches with their planted bugs, the model, the bench measurements; the gate-level case of the flow bench |
| signoff/ | the sign-off configurations of the loop and of the drawn block, the locked limits, the pending list, and the crossings configuration run outside CI |
| layout/ | the KLayout script that draws quadgen, and its PNG |
| doc/ | datasheet, design review table, notes on design failures, the plots of the datasheet |
