lock on behavioural blocks: Verilog-A oscillator, behavioural divider, DTC and detector, logic in d_cosim
.param tstop=800n tref=1n
.param vsup=1.2

vdd vdd 0 {vsup}
vrefsrc ref 0 pulse(0 {vsup} {tref} 200p 200p 3.133n 6.667n)
vrst rst 0 pwl(0 0 40n 0 40.2n {vsup})

* proportional path
bcp 0 vp i = 500u * (v(up) - v(dn)) / {vsup}
rprop vp vmid 7.5k
vmid vmid 0 {vsup / 2}
cprop vp 0 0.67p

* oscillator
nosc outp outn vp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 vdd 0 vco_model
* trap integration at 4 ps steps slows the resonator by about 0.5%
.model vco_model vco_behav ftop=4.923e9

* converter: sample and hold, comparator against the DAC threshold
ssample vp vheld track 0 sample_switch
.model sample_switch sw vt={vsup / 2} vh=0.05 ron=2k roff=1e12
cheld vheld 0 50f
bcomp cmpa 0 v = v(vheld) > ({vsup} / 2 - 32m + 0.5m + 1m * (v(a0) + 2 * v(a1) + 4 * v(a2) + 8 * v(a3) + 16 * v(a4) + 32 * v(a5)) / {vsup}) ? {vsup} : 0

* digital side
ain [ref cmpa rst] [d_ref d_cmpraw d_rst] to_digital
.model to_digital adc_bridge in_low={vsup / 2} in_high={vsup / 2} rise_delay=1p fall_delay=1p
* the tank swings about vdd
avco [outp] [d_vco] tank_digital
.model tank_digital adc_bridge in_low={vsup} in_high={vsup} rise_delay=1p fall_delay=1p
* d_cosim takes the first node of a vector as its most significant bit
alogic [d_rst d_cmpraw d_ref d_vco]
+ [d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_c4 d_c3 d_c2 d_c1 d_c0 d_track d_dn d_up d_fb] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/behav/behav_top.vvp"] delay=1p
aout [d_fb d_up d_dn d_track d_c0 d_c1 d_c2 d_c3 d_c4 d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_a0 d_a1 d_a2 d_a3 d_a4 d_a5]
+ [fb up dn track c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 a0 a1 a2 a3 a4 a5] to_analog
.model to_analog dac_bridge out_low=0 out_high={vsup} t_rise=30p t_fall=30p

.tran 4p {tstop}
.end
