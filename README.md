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
                   |             | sar_ctrl   |<-------------------------------+
                   +---- vco ----|            |
                                 +------------+
                     vco --> div2 --> lanebuf x4 --> ck0 ck90 ck180 ck270
```

## Results

RESULTS_TABLE

## Running

Two commands on a fresh machine, from the repository root:

```
make lock     # the main job: the typical-corner transistor lock run
make test     # pytest, then a whole `signoff run` of each configuration in signoff/
```

`.ci/run` installs the Python packages of requirements.txt and calls `make test`. `signoff` is a tool the project needs; it is installed on the machine image and is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on sg13_lv devices, rppd and cap_cmim |
| benches/ | ngspice decks, one a block, and the loop benches |
| rtl/ | the SystemVerilog logic and its d_cosim wrapper |
| va/ | the Verilog-A oscillator of the behavioural loop |
| model/ | the lock-run script and its waveform measurement |
| tests/ | pytest: the measurement, the LMS bench and its planted bugs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and notes on design failures |
