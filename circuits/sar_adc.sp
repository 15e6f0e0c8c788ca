* sar_adc: sampling switch, capacitive DAC and comparator of the 6-bit SAR converter
.subckt sar_adc vp vref ref sample d0 d1 d2 d3 d4 d5 cmp ibias vdd vss

* bias mirrors
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
XMB1 pbl ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ; half of ibias
XMB2 pbl pbl vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMB3 t8 pbl vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=2 ; 50 uA into the ladder
XMB4 ramp pbl vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; 25 uA ramp

* reference ladder
XRL1 t8 t1 vss rppd w=1u l=18.46u b=0 ; t8 = 8 t1, trimmed for the contact heads
XRL2 t1 th vss rppd w=4u l=5.08u b=0 ; sets t1, and with it the LSB
XRL3 th vss vss rppd w=4u l=5.08u b=0
XCD1 t8 vss cap_cmim w=100u l=100u ; 15 pF, the tap switch gates kick the taps at every bit change
XCD2 t1 vss cap_cmim w=100u l=100u
XCD3 th vss cap_cmim w=25u l=25u

* delayed reference
XIR1 rb ref vdd vss sg13g2_inv_1
XMR ramp rb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; ramp reset while ref is low
XCR ramp vss cap_cmim w=5.75u l=5.75u ; sets the 2 ns sampling instant
XIR2 refdb ramp vdd vss sg13g2_inv_1
XIR3 refd refdb vdd vss sg13g2_inv_1

* track flip-flop and switch drive
XFT trk refd sample vdd vdd vss sg13g2_dfrbpq_1
XIT1 trkb trk vdd vss sg13g2_inv_1
XIT2 trkdb trk vdd vss sg13g2_inv_1
XIT3 trkd trkdb vdd vss sg13g2_inv_1
XCT trkdb vss cap_cmim w=3u l=3u ; delays trkd behind the switch

* The DAC is put into its track state as soon as sample rises, before the
* switch closes, and leaves it only after the switch has opened. This keeps
* the DAC charge out of vref. The NOR pair keeps dg and dgb from overlapping,
* which would short the ladder taps to ground.
XGD tb sample trkd vdd vss sg13g2_nor2_1
XGT tr tb vdd vss sg13g2_inv_1
XGN1 dgb tr dg vdd vss sg13g2_nor2_1
XGN2 dg tb dgb vdd vss sg13g2_nor2_1

* comparator clock
* The refd edges at which the switch closes and opens are skipped, so the
* comparator never kicks vp through a closed switch. The latch keeps the
* enable steady for the whole refd pulse.
XGE en sample trk vdd vss sg13g2_nor2_1
XGL enl en refdb vdd vss sg13g2_dlhq_1
XGC clkc refd enl vdd vss sg13g2_and2_1

* input poles, both sides alike
* The varactor leaves the tank's ripple at twice the oscillator frequency on vp.
* This pole near 1.2 GHz and the switch pole behind it take it under a quarter
* LSB at the sample and still pass most of the pump step by the 2 ns instant.
XRFP vp vpf vss rppd w=1u l=5u b=0 ; 1.35 kohm
XCFP vpf vss cap_cmim w=8u l=8u ; 97 fF
XRFN vref vrf vss rppd w=1u l=5u b=0 ; gives the vn switch the same source as the vs switch
XCFN vrf vss cap_cmim w=8u l=8u

* sampling switches, both sides alike
XSP1 vs trk vpf vss sg13_lv_nmos w=2u l=0.13u ng=1 ; settles vs within a period at slow, its charge is matched on vn
XSP2 vs trkb vpf vdd sg13_lv_pmos w=2u l=0.13u ng=1
XSN1 vn trk vrf vss sg13_lv_nmos w=2u l=0.13u ng=1
XSN2 vn trkb vrf vdd sg13_lv_pmos w=2u l=0.13u ng=1

* sampling capacitor, 27.5 units laid out like the DAC
* Each group's bottom plate sits on a 6u switch that is always on, with an off
* device for the junctions of the DAC's other switches, so that both held nodes
* answer the comparator kick alike.
XCS5 vs bs5 cap_cmim w=2.12u l=2.12u m=4
XCS4 vs bs4 cap_cmim w=2.12u l=2.12u m=2
XCS3 vs bs3 cap_cmim w=2.12u l=2.12u m=1
XCS2 vs bs2 cap_cmim w=2.12u l=2.12u m=4
XCS1 vs bs1 cap_cmim w=2.12u l=2.12u m=2
XCS0 vs bs0 cap_cmim w=2.12u l=2.12u m=1
XCSO vs bso cap_cmim w=2.12u l=2.12u m=4
XCSH vs bsh cap_cmim w=1.5u l=1.5u m=1
XCSF vs vss cap_cmim w=2.12u l=2.12u m=9
XSB5 bs5 vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XSB4 bs4 vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XSB3 bs3 vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XSB2 bs2 vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XSB1 bs1 vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XSB0 bs0 vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XSBO bso vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XSBH bsh vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XSD5 bs5 vss vss vss sg13_lv_nmos w=12u l=0.13u ng=2
XSD4 bs4 vss vss vss sg13_lv_nmos w=12u l=0.13u ng=2
XSD3 bs3 vss vss vss sg13_lv_nmos w=12u l=0.13u ng=2
XSD2 bs2 vss vss vss sg13_lv_nmos w=12u l=0.13u ng=2
XSD1 bs1 vss vss vss sg13_lv_nmos w=12u l=0.13u ng=2
XSD0 bs0 vss vss vss sg13_lv_nmos w=12u l=0.13u ng=2
XSDO bso vss vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XSDH bsh vss vss vss sg13_lv_nmos w=6u l=0.13u ng=1

* DAC, word 0 while tracking
* Each bit drives its tap switch (k) and ground switch (g) from a cross-coupled
* NOR pair. Driven from d and its inverse directly, both were on for an inverter
* delay at every rising bit and shorted the tap to ground, which pulled t8 down
* by up to 20 mV and cost one LSB at the mid-scale step.
* The 6u bottom-plate switches (about 150 ohm) hold the plates still while the
* comparator kicks vn. Narrower ones let the DAC side move more than the
* sampled side and gave several millivolts of offset.
XMI0P db0 d0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMI0N db0 d0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNG0 g0 d0 k0 vdd vss sg13g2_nor2_1
XNK0 k0 db0 g0 vdd vss sg13g2_nor2_1
XMT0A t1 k0 m0 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMT0B m0 dgb bp0 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMB0A bp0 g0 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMB0B bp0 dg vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XC0 vn bp0 cap_cmim w=2.12u l=2.12u m=1

XMI1P db1 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMI1N db1 d1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNG1 g1 d1 k1 vdd vss sg13g2_nor2_1
XNK1 k1 db1 g1 vdd vss sg13g2_nor2_1
XMT1A t1 k1 m1 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMT1B m1 dgb bp1 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMB1A bp1 g1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMB1B bp1 dg vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XC1 vn bp1 cap_cmim w=2.12u l=2.12u m=2

XMI2P db2 d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMI2N db2 d2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNG2 g2 d2 k2 vdd vss sg13g2_nor2_1
XNK2 k2 db2 g2 vdd vss sg13g2_nor2_1
XMT2A t1 k2 m2 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMT2B m2 dgb bp2 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMB2A bp2 g2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMB2B bp2 dg vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XC2 vn bp2 cap_cmim w=2.12u l=2.12u m=4

XMI3P db3 d3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMI3N db3 d3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNG3 g3 d3 k3 vdd vss sg13g2_nor2_1
XNK3 k3 db3 g3 vdd vss sg13g2_nor2_1
XMT3A t8 k3 m3 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMT3B m3 dgb bp3 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMB3A bp3 g3 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMB3B bp3 dg vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XC3 vn bp3 cap_cmim w=2.12u l=2.12u m=1

XMI4P db4 d4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMI4N db4 d4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNG4 g4 d4 k4 vdd vss sg13g2_nor2_1
XNK4 k4 db4 g4 vdd vss sg13g2_nor2_1
XMT4A t8 k4 m4 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMT4B m4 dgb bp4 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMB4A bp4 g4 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMB4B bp4 dg vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XC4 vn bp4 cap_cmim w=2.12u l=2.12u m=2

XMI5P db5 d5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMI5N db5 d5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNG5 g5 d5 k5 vdd vss sg13g2_nor2_1
XNK5 k5 db5 g5 vdd vss sg13g2_nor2_1
XMT5A t8 k5 m5 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMT5B m5 dgb bp5 vss sg13_lv_nmos w=6u l=0.13u ng=1
XMB5A bp5 g5 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMB5B bp5 dg vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XC5 vn bp5 cap_cmim w=2.12u l=2.12u m=4

* offset of -32.25 LSB
* Nominally this step would be half an LSB up. The held difference comes out
* about 1.3 mV below vp - vref (vp still recovering from the charge the sampling
* cap shares with it, and switch charge) and the comparator trips near -0.4 mV,
* so a quarter LSB down puts the thresholds near vref + (w - 31.5) LSB.
XMO1 t8 dg bpo vss sg13_lv_nmos w=6u l=0.13u ng=1
XMO2 bpo dgb vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XCO vn bpo cap_cmim w=2.12u l=2.12u m=4
XMH1 th dg bph vss sg13_lv_nmos w=6u l=0.13u ng=1
XMH2 bph dgb vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XCH vn bph cap_cmim w=1.5u l=1.5u m=1 ; half a unit
XCF vn vss cap_cmim w=2.12u l=2.12u m=9 ; fills vn to 27.5 units

* comparator and output latch
* The inverters give both comparator outputs the same load whatever state the
* latch holds. A NAND latch on the outputs directly gave 3 mV of offset.
XCMP vs vn clkc outp outn vdd vss strongarm
XBP pa outp vdd vss sg13g2_inv_1
XBN na outn vdd vss sg13g2_inv_1
XLP cmp na cmpb vdd vss sg13g2_nor2_1
XLN cmpb pa cmp vdd vss sg13g2_nor2_1

* The held nodes float at DC whenever the flip-flop powers up open, which stops
* the operating point. Start them at mid-supply.
.ic v(vs)={vdd/2} v(vn)={vdd/2}

* wire estimates
CW1 vs vss 2f
CW2 vn vss 2f
CW3 refd vss 3f
CW4 trk vss 3f
CW5 clkc vss 3f
.ends
