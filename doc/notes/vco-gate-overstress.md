# VCO: thin-oxide gates overstressed by the tank swing

With a fixed 4 mA tail and the centre tap at vdd, each tank node swung from 0.48 to 1.99 V at the fast corner. Four kinds of sg13_lv device on the tank then saw more than the 1.65 V that the kit allows a thin-oxide gate at 125 C (SG13G2 process specification, section 2.1): the cross-coupled gates against the tail, the varactor gates against a channel at vp = 0.3 V, the fine-bank units against a drive node at 0 V, and the off coarse switches with their gate at 0 V against plates near 2 V. The swing cannot simply be lowered by a smaller tail, because the same tail has to start the oscillator at the slow corner with every coarse cap on.

The fix has three parts:

- An amplitude loop now starts the oscillator from the full tail (about 7 mA) and pulls the tail gate down until the single-ended peak above vdd is about 0.5 V.
- The fine-bank drivers and the coarse-switch gate drivers pull down to vlow, a 0.21 vdd rail (0.25 V at 1.2 V), rather than to 0 V. A set fine unit then sees vdd plus the peak less vlow, and an off coarse switch sees the plate peak less vlow. The off switch stays off because its plates never fall below about 0.7 V.
- The varactor is checked against vp = 0.25 V, the lowest value the loop allows during acquisition.

The vco bench now prints gate_stress_v, the worst gate-to-source or gate-to-drain voltage of every thin-oxide device on the tank over every code once the loop has settled, with the varactor bound taken as the highest tank voltage less 0.25 V. The figures are in the results of the VCO design note.

Shown by `signoff sim signoff/vestigespur.toml vco --corner fast -j 1 --out build/work/vco/fast`, which now prints gate_stress_v of 1.467 V at the fast corner. The figures before the change are those of the design review (R14), not a run of this bench.
