# VCO: amplitude detector without drain headroom

The first amplitude detector was an NMOS pair with its gates AC-coupled to the tank and its drains on the tail gate vt, comparing each peak with a reference gate at vref. At the fast corner the swing stayed at 1.5 V differential and kept falling for more than 10 ns, and vt moved by only 17 mV.

The detector's common source sat at vref less one gate-source voltage, about 0.43 V, while vt sat at 0.44 V because the fast corner's threshold is low. The detector devices had no drain-source voltage, so they could not pull current out of vt.

The detector is now a PMOS pair that compares each trough with vref and sends its current into a small NMOS mirror (MN1 and MN2), whose output only needs about 0.15 V at vt. The tail diode was also moved off ibias onto its own diode MBT. The current that the loop draws through RF used to come out of ibias, which lowered the threshold current and let vref drift by 85 mV over 20 ns.

Shown by 30 ns transients at coarse 0 at the fast corner, reading vt, the swing, the detector nodes and vref in 1 ns windows (plain ngspice, build/work/vco).
