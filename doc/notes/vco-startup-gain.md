# VCO: start-up gain short at the slow corner

The first cut had a 2.05 nH coil and a 40 um pair. At the slow corner with every coarse cap on, the small-signal loop gain at resonance came out at 1.98 against the target of 3.

The coil dominates the tank loss. At 3.9 GHz its Q is only 8.7, and it accounted for 2.3 mS of the 2.7 mS that the pair had to cancel. Widening the pair alone did not help much: 120 um raised gm to 18.6 mS, but the extra capacitance pulled the band down and the extra gds ate most of the gain (2.55).

We raised the coil to 2.84 nH (the loss conductance goes as 1/L at fixed Q) and the pair to 100 um, and made room for the extra capacitance by shrinking the fixed trim cap. The loop gain is now 3.17 at slow, 3.87 at tt and 4.46 at fast, with div2 and mmd_cml attached.

Shown by an AC run at the DC operating point (coarse 31, fine 255, vp = vdd/2), reading the tank admittance where its imaginary part crosses zero and comparing its real part with gm/2 of the pair.

With the coil's loss now following the top metal, the coil alone is about 35% lossier at 125 C. The full tail was raised to about 7 mA (6.6 mA at slow), which the amplitude loop takes back once the oscillator runs. The same AC run gives 3.78 at slow, 5.57 at tt and 7.39 at fast with every coarse and fine cap on.
