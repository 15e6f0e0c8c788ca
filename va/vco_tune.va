// Tuning law of the oscillator, fitted at the corner, for the settling run
`include "disciplines.vams"
`include "constants.vams"

module vco_tune(ctl, vp, c0, c1, c2, c3, c4, f0, f1, f2, f3, f4, f5, f6, f7, vdd, vss);
    inout ctl, vp, c0, c1, c2, c3, c4, f0, f1, f2, f3, f4, f5, f6, f7, vdd, vss;
    electrical ctl, vp, c0, c1, c2, c3, c4, f0, f1, f2, f3, f4, f5, f6, f7, vdd, vss;

    parameter real flock = 4.455e9;
    parameter real coarse_lock = 21;
    parameter real fine_lock = 144;
    parameter real vp_lock = 0.6;
    parameter real coarse_step = 27e6;
    parameter real fine_lsb = 0.4e6;
    parameter real kvp = 100e6;
    parameter real fstep = 0;
    parameter real tfstep = 1;

    real supply, coarse, fine, frequency;

    analog begin
        supply = max(V(vdd, vss), 0.5);

        // codes from the bridge levels, so a bit in transition counts in part
        coarse = (V(c0, vss) + 2 * V(c1, vss) + 4 * V(c2, vss) + 8 * V(c3, vss) + 16 * V(c4, vss)) / supply;
        fine = (V(f0, vss) + 2 * V(f1, vss) + 4 * V(f2, vss) + 8 * V(f3, vss) + 16 * V(f4, vss)
                + 32 * V(f5, vss) + 64 * V(f6, vss) + 128 * V(f7, vss)) / supply;

        frequency = flock - coarse_step * (coarse - coarse_lock) - fine_lsb * (fine - fine_lock)
                    + kvp * (V(vp, vss) - vp_lock);

        // The frequency step is a smooth 50 ps edge, because OpenVAF gives no working timer or transition.
        frequency = frequency + fstep * (0.5 + 0.5 * tanh(($abstime - tfstep) / 50e-12));

        // control in GHz for d_osc
        V(ctl, vss) <+ frequency * 1e-9;
    end
endmodule
