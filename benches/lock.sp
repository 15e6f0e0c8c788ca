lock: the whole loop on transistors at fcw 29.7 with the logic in d_cosim
.include circuits/mmd.sp
.include circuits/quadgen.sp
.param tstop=450n tref=1n trst=30n

vdd vdd 0 {vdd}

* start state: model/lockrun.py adds .ic lines for the bias, pump, DTC, converter and reference
* buffer from their own operating point (benches/lock_start.sp), and builds the logic with the
* presets of its pre-runs as $LOGIC. Without the .ic lines the loop's operating point does not
* converge; with them it does by source stepping. The first divider cell is symmetric and needs a
* nudge, and so does the divide-by-2: on its extracted netlist at fast, source stepping failed
* without one.
.ic v(xmmd.xc0.qsp)=1.1 v(xmmd.xc0.qsn)=0.8
.ic v(xquad.i)=1.1 v(xquad.ib)=0.8 v(xquad.q)=1.1 v(xquad.qb)=0.8

* start-up kick across the tank, standing in for the device noise that a transient lacks
ikick outp outn pulse(0 8m 1n 10p 10p 100p 1)

* reference, 50 ohm source with 200 ps edges
vrefsrc refsrc 0 pulse(0 {vdd} {tref} 200p 200p 3.133n 6.667n)
rrefsrc refsrc ref_in 50
xrefbuf ref_in ref vdd 0 refbuf

* bias
xbias vbg vref ib_cp ib_dtc ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc vdd 0 bias

* detector, pump and proportional path
xpfd ref fb hold up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vp ib_cp vdd 0 cp
xprop vp vdd 0 prop_rc

* oscillator
xvco outp outn vp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 ib_vco vdd 0 vco

* quadrature outputs, each into a lane route and its sampler (wire estimate)
xquad outp outn ck0 ck90 ck180 ck270 ib_div2 ib_lane0 ib_lane1 ib_lane2 ib_lane3 vdd 0 quadgen
rlane0 ck0 s0 50
clane0 s0 0 150f
rlane1 ck90 s90 50
clane1 s90 0 150f
rlane2 ck180 s180 50
clane2 s180 0 150f
rlane3 ck270 s270 50
clane3 s270 0 150f

* feedback divider and DTC
xmmd outp outn p0 p1 p2 p3 div ib_mmd vdd 0 mmd
xdtc div fb k0 k1 k2 k3 k4 k5 k6 k7 ib_dtc vdd 0 dtc

* converter
xadc vp vref ref sample a0 a1 a2 a3 a4 a5 cmp ib_adc vdd 0 sar_adc

* logic in d_cosim; the first node of a vector is its most significant bit
* reset held until the tank and the bias have settled, so that the pre-runs see the frequency
* that the run starts from
vrst rst 0 pwl(0 0 {trst} 0 {trst + 0.2n} {vdd})
ain [rst cmp fb ref] [d_rst d_cmp d_fb d_ref] to_digital
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [d_rst d_cmp d_fb d_ref]
+ [d_hold d_sample d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+  d_c4 d_c3 d_c2 d_c1 d_c0 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_p3 d_p2 d_p1 d_p0] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["$LOGIC"] delay=10p
aout [d_hold d_sample d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+  d_c4 d_c3 d_c2 d_c1 d_c0 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_p3 d_p2 d_p1 d_p0]
+ [hold sample a5 a4 a3 a2 a1 a0 f7 f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0 k7 k6 k5 k4 k3 k2 k1 k0 p3 p2 p1 p0] to_analog
* logic outputs: flip-flop edges of about 40 ps
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p

* bridges would otherwise cut the step with trtol=1
.option xtrtol=7
.tran 4p {tstop} 0 4p
.end
