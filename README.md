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

Every figure below is from the schematic with estimated wire loads; nothing is drawn or extracted yet, and no figure comes from the loop model, which is not written. The block figures were made by `signoff run signoff/vestigespur.toml` (its table is build/signoff/vestigespur/spec/table.md), at the three corners of the specification: tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives).

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lowest oscillator frequency, GHz | at most 4.35 | 4.014 | 3.974 | 4.049 | schematic, vco bench |
| highest oscillator frequency, GHz | at least 4.57 | 4.967 | 5.009 | 4.910 | schematic, vco bench |
| smallest band overlap, MHz | at least 0 | 62.7 | 53.6 | 70.1 | schematic, vco bench |
| fine span, coarse steps | at least 1.5 | 3.95 | 3.33 | 4.65 | schematic, vco bench |
| Kvp at vp = 0.6 V, MHz/V | about 100 | 103.7 | 102.3 | 105.2 | schematic, pfdcp bench |
| DTC range, ps | at least 230 | 339.1 | 439.0 | 262.5 | schematic, dtc bench |
| reference spur, dBc | at most -40 | -70.5 | -62.5 | -78.1 | schematic, pfdcp bench |
| quadrature error, worst of 12 mismatch samples, deg | at most 3 | 2.09 | 2.40 | 1.60 | schematic, quad bench |
| divide-by-2 highest input frequency, GHz | at least 6.0 (project) | 7.0 or more | 7.0 or more | 7.0 or more | schematic, quad bench |
| pump mismatch over vp 0.3 to 0.9 V, % | at most 3 (project) | 0.47 | 2.20 | 0.34 | schematic, pfdcp bench |
| vp against vdd/2 with the detector held, mV | within 10 (project) | 0.00 | 0.01 | 0.00 | schematic, pfdcp bench |
| ADC code error, LSB | at most 1 (project) | 1 | 2 | 2 | schematic, adc bench (not met at slow and fast) |
| oscillator drift -40 to 125 C at fixed codes, fine LSB | at most 86 (project) | 9.8 | | | schematic, vco_drift bench |
| loop logic outputs unknown after reset | at most 0 | 0 | | | RTL in Icarus, logic bench (tests/logic_reset.sh) |
| routing and antenna violations of the logic | at most 0 | 0 | | | stock OpenROAD flow, flow bench (flow/run.sh) |
| worst setup slack, slow and fast with a 5% derate, ns | at least 0 | 0.226 | | | stock OpenROAD flow, flow bench |
| worst hold slack, slow and fast with a 5% derate, ns | at least 0 | 0.059 | | | stock OpenROAD flow, flow bench |

The rows that are not met yet, and every part of the specification that is not built yet, stand in signoff/pending with their reasons. The jitter, fractional spur, peaking, settling and model-agreement rows need the loop model, which does not exist yet.

### The logic

The LMS bench (tests/lms/lms_tb.sv, RTL in Icarus with synthetic converter answers, run by tests/test_lms_bench.py) starts the gain 5% high and 5% low at fractions 1/4, 3/8 and 1/2. In every case the error falls within 1% after 26 to 42 conversions (about 2.4 us) and stays under 0.7% rms. The two planted bugs in tests/faults, a sign flip of the update and a residue paired one cycle off, each drive the gain to a clamp and fail the bench. `yosys` with read_slang synthesises vestigespur_logic to about 2,500 cells with no latch.

### The transistor loop

`make lock` runs the whole loop on transistors at tt with the logic co-simulated in d_cosim (benches/lock.sp, driven by model/lockrun.py): every block of circuits/ on sg13_lv devices, rppd and cap_cmim, the coil's pi model, fcw = 29.7 (1946419 / 2^16), presets coarse 14 and fine 138 from the oscillator bench and gain 10805 (168.8 DTC LSB a period) from the DTC bench. The script solves the operating point of the slow blocks, runs 45 ns to find where the free-running feedback edge falls, and then places the reference so that the first comparison after the detector's release sees the feedback edge about 100 ps late.

One run of 150 ns (schematic, tt, outside signoff, 37,969 time points and 21 CPU minutes on a loaded machine) gave these errors at the detector, feedback minus reference:

| reference cycle after release | 0 | 2 | 4 | 6 | 8 | 10 | 12 | 14 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| phase error, ps | 111 | 102 | 81 | 59 | 40 | 23 | 8 | -4 | -14 |

No cycle was slipped and the supply power was 18.2 mW. The run was too short for the residual over 32 cycles. At about 8 CPU seconds a simulated nanosecond, also on an idle machine, the 0.8 us run takes well over 100 minutes, more than the 60-minute time-out that the bench must keep, so the lock bench is not yet a signoff bench and its three rows stand in signoff/pending.


## Running

Two commands on a fresh machine, from the repository root:

```
make lock     # the main job: the typical-corner transistor lock run
make test     # pytest, then a whole `signoff run` of each configuration in signoff/
```

`.ci/run` installs the Python packages of requirements.txt and calls `make test`, which took about 30 minutes on 8 cores in a clean clone (SIGNOFF OPEN: 17 of 30 row items passed, every other one on the pending list). `signoff` is a tool the project needs; it is installed on the machine image and is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on sg13_lv devices, rppd and cap_cmim |
| benches/ | ngspice decks, one a block, and the loop benches |
| rtl/ | the SystemVerilog logic and its d_cosim wrapper |
| va/ | the Verilog-A oscillator of the behavioural loop |
| flow/ | the stock OpenROAD flow of the logic: configuration, constraints and run script |
| model/ | the lock-run script and its waveform measurement |
| tests/ | pytest: the measurement, the LMS bench and its planted bugs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and notes on design failures |
