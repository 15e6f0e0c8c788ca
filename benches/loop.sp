loop: settling run with a fitted oscillator and behavioural divider, the other blocks on transistors
.param tstop=2.4u tref=1n trst=30n tphase=1 pstep=0 tfstep=1 fstep=0
.param flock=4.455e9 coarse_lock=21 fine_lock=144 vp_lock=0.6 coarse_step=27e6 fine_lsb=0.4e6 kvp=100e6

vdd vdd 0 {vdd}

* start state: model/looprun.py adds .ic lines for the bias, pump, DTC, converter and reference
* buffer from their own operating point (benches/lock_start.sp), sets the fit and the presets, and
* builds the logic as $LOGIC

* reference, 50 ohm source with 200 ps edges. The delayed copy takes over at tphase, which the
* script places in the middle of a low half-period, so the switch itself makes no edge.
vrefa refa 0 pulse(0 {vdd} {tref} 200p 200p 3.133n 6.667n)
vrefb refb 0 pulse(0 {vdd} {tref + pstep} 200p 200p 3.133n 6.667n)
brefsrc refsrc 0 v = time < {tphase} ? v(refa) : v(refb)
rrefsrc refsrc ref_in 50
xrefbuf ref_in ref vdd 0 refbuf

* bias, with a diode for each block that is not on transistors here
xbias vbg vref ib_cp ib_dtc ib_vco ib_div2 ib_mmd ib_lane0 ib_lane1 ib_lane2 ib_lane3 ib_adc vdd 0 bias
xload0 ib_vco ib_vco 0 0 sg13_lv_nmos w=1u l=0.25u
xload1 ib_div2 ib_div2 0 0 sg13_lv_nmos w=1u l=0.25u
xload2 ib_mmd ib_mmd 0 0 sg13_lv_nmos w=1u l=0.25u
xload3 ib_lane0 ib_lane0 0 0 sg13_lv_nmos w=1u l=0.25u
xload4 ib_lane1 ib_lane1 0 0 sg13_lv_nmos w=1u l=0.25u
xload5 ib_lane2 ib_lane2 0 0 sg13_lv_nmos w=1u l=0.25u
xload6 ib_lane3 ib_lane3 0 0 sg13_lv_nmos w=1u l=0.25u

* detector, pump and proportional path
xpfd ref fb hold up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vp ib_cp vdd 0 cp
xprop vp vdd 0 prop_rc

* the oscillator's varactors stay as vp's load, with the tank nodes at their common mode
xvar vdd vdd vp vdd 0 varactor

* oscillator: the fitted tuning law sets the frequency of a digital oscillator
nosc ctl vp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 vdd 0 tuning
.model tuning vco_tune flock={flock} coarse_lock={coarse_lock} fine_lock={fine_lock} vp_lock={vp_lock}
+ coarse_step={coarse_step} fine_lsb={fine_lsb} kvp={kvp} fstep={fstep} tfstep={tfstep}
aosc ctl d_vco tank_clock
.model tank_clock d_osc cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p

* DTC, driven by the behavioural divider through a bridge with the divider's output edge
xdtc div fb k0 k1 k2 k3 k4 k5 k6 k7 ib_dtc vdd 0 dtc

* converter
xadc vp vref ref sample a0 a1 a2 a3 a4 a5 cmp ib_adc vdd 0 sar_adc

* logic and divider in d_cosim; the first node of a vector is its most significant bit
vrst rst 0 pwl(0 0 {trst} 0 {trst + 0.2n} {vdd})
ain [rst cmp fb ref] [d_rst d_cmp d_fb d_ref] to_digital
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [d_rst d_cmp d_fb d_ref d_vco]
+ [d_div d_hold d_sample d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+  d_c4 d_c3 d_c2 d_c1 d_c0 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["$LOGIC"] delay=10p
aout [d_div d_hold d_sample d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+  d_c4 d_c3 d_c2 d_c1 d_c0 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0]
+ [div hold sample a5 a4 a3 a2 a1 a0 f7 f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0 k7 k6 k5 k4 k3 k2 k1 k0] to_analog
* logic outputs: flip-flop edges of about 40 ps
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p

* With the bridge tolerance at 1 and a 50 ps step ceiling, the DTC's delay in the closed loop
* comes within 1.1 ps rms of a run with a 10 ps ceiling, in 60% of its CPU time. At 2 it was
* 2.7 ps rms, and 0.5 stops at the first step.
.option xtrtol=1
.tran 4p {tstop} 0 50p
.end
