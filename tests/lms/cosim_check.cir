* cosim_top through d_cosim and Icarus at N = 29.5

* clocks and reset, ref and fb from one source as in lock
vref ref 0 pulse(0 1.2 1n 100p 100p 3.233n 6.666n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n 1.2)
vcmp cmp 0 0

* A single threshold on the clocks avoids the 0 to U to 1 path, which
* Icarus takes as two rising edges.
aadc [rst_n cmp ref ref] [d_rst_n d_cmp d_fb d_ref] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12

alogic [d_rst_n d_cmp d_fb d_ref]
+ [hold sample dac5 dac4 dac3 dac2 dac1 dac0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse4 coarse3 coarse2 coarse1 coarse0 dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 p3 p2 p1 p0]
+ logic_model
* The model puts 1 ns between an input event and the outputs unless delay
* is given, so it is set near a flip-flop's clock-to-output.
.model logic_model d_cosim simulation="ivlng" sim_args=["cosim_top.vvp"] delay=10p

adac [hold sample p0 dtc6] [a_hold a_sample a_p0 a_dtc6] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p

.control
set num_threads=1
tran 10p 350n
meas tran hold_fall when v(a_hold)=0.6 fall=1
meas tran sample_1 when v(a_sample)=0.6 rise=1
meas tran sample_6 when v(a_sample)=0.6 rise=6
meas tran p0_even find v(a_p0) at=200n
meas tran p0_odd find v(a_p0) at=206.666n
meas tran dtc6_even find v(a_dtc6) at=200n
meas tran dtc6_odd find v(a_dtc6) at=206.666n
let hold_fall_ns = hold_fall * 1e9
let sample_cycles = (sample_6 - sample_1) / 6.666e-9
let p0_step = abs(p0_even - p0_odd) / 1.2
let dtc6_step = abs(dtc6_even - dtc6_odd) / 1.2
echo "hold_fall_ns = $&hold_fall_ns"
echo "sample_cycles = $&sample_cycles"
echo "p0_step = $&p0_step"
echo "dtc6_step = $&dtc6_step"
.endc
.end
