// Behavioural LC oscillator for the settling run: a limited quadrature resonator whose frequency
// follows the proportional port and the bank codes.
`include "disciplines.vams"
`include "constants.vams"

module vco_behav(outp, outn, vp, c0, c1, c2, c3, c4, f0, f1, f2, f3, f4, f5, f6, f7, vdd, vss);
    inout outp, outn, vp, c0, c1, c2, c3, c4, f0, f1, f2, f3, f4, f5, f6, f7, vdd, vss;
    electrical outp, outn, vp, c0, c1, c2, c3, c4, f0, f1, f2, f3, f4, f5, f6, f7, vdd, vss;
    electrical x, y;

    parameter real ftop = 4.9e9;          // coarse 0, fine 0, vp at vmid
    parameter real coarse_step = 27e6;
    parameter real fine_lsb = 0.4e6;
    parameter real kvp = 100e6;           // Hz/V
    parameter real vmid = 0.6;
    parameter real swing = 0.4;           // peak, each side about vdd
    parameter real rout = 100;
    parameter real settle_rate = 2e9;           // amplitude settling rate, 1/s

    real supply, coarse, fine, freq, omega, radius;

    analog begin
        supply = max(V(vdd, vss), 0.5);
        coarse = (V(c0, vss) + 2 * V(c1, vss) + 4 * V(c2, vss) + 8 * V(c3, vss) + 16 * V(c4, vss)) / supply;
        fine = (V(f0, vss) + 2 * V(f1, vss) + 4 * V(f2, vss) + 8 * V(f3, vss) + 16 * V(f4, vss)
                + 32 * V(f5, vss) + 64 * V(f6, vss) + 128 * V(f7, vss)) / supply;
        freq = ftop - coarse_step * coarse - fine_lsb * fine + kvp * (V(vp, vss) - vmid);
        omega = 2 * `M_PI * freq;
        radius = V(x) * V(x) + V(y) * V(y);

        // resonator, unit amplitude
        I(x) <+ ddt(V(x)) * 1e-9 + 1e-9 * (omega * V(y) - settle_rate * (1 - radius) * V(x));
        I(y) <+ ddt(V(y)) * 1e-9 + 1e-9 * (-omega * V(x) - settle_rate * (1 - radius) * V(y));

        // start-up kick, since the resonator rests at the origin after the operating point
        I(x) <+ -1e-9 * 1e11 * exp(-$abstime / 20e-12);

        // outputs about vdd
        I(outp, vss) <+ (V(outp, vss) - supply - swing * V(x)) / rout;
        I(outn, vss) <+ (V(outn, vss) - supply + swing * V(x)) / rout;
    end
endmodule
