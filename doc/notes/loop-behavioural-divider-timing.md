# Behavioural divider read p one cycle late

In the first behavioural loop the phase error jumped by one oscillator period every few cycles (110 ps rms). The behavioural divider loaded its next modulus from p at its own output edge, but the logic launches p on the feedback edge that follows, for the cycle that has just begun, so every modulus landed one cycle late against the DTC code. The transistor divider reads p about ten input periods into the cycle (doc/notes/mmd-timing.md). The behavioural divider now reads p on its eighth count, and the residual fell to 6 ps rms.
