Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan and who worked concrete cases through it by hand. A second reading of the plan added four cases (S1 to S4). A review of the first transistor loop, and then of the fixes it led to, added R13 to R30. The table keeps each finding with its failing case, its severity, the fix that the design carries, and the test or run that covers it. Where that test is not built yet, the part is named and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 LMS sign
     - With the gain 2% high, a late feedback edge raises vp and the code, and adding the product raised the gain further until the DTC code saturated.
     - serious
     - G minus 2^-k times (code minus average) times (residue minus one half); the code rises with vp.
     - LMS bench in tests/lms at fractions 1/4, 3/8 and 1/2 from plus and minus 5%; the planted sign flip must fail it (tests/test_lms_bench.py).
   * - R2 LMS blind near an integer
     - At 29 + 2^-9 the residue sawtooth lies inside the loop bandwidth, the gradient stalls and the spur reaches -23 dBc.
     - serious
     - Calibrate at a helper word moved by 2^-4, return and hold; keep the LMS running across residue wraps (S2).
     - Helper word in the register block and the sequencer; the sequencer bench at 29 + 2^-9 brings the gain within 0.1% from 9% off and holds it after the return. The loop model runs the plain LMS at 29 + 2^-9 (it stalls from 20% high) and the helper-word calibration at 29 + 2^-9 and 30 - 2^-9 (within 1.5%, tests/test_model_loop.py), and its bench sweeps 29 + 2^-16, 2^-10, 2^-9, 2^-8 and 30 - 2^-9 from the preset and from 20% either side. The running LMS across residue wraps (S2) is not built (pending: near_integer_lms).
   * - R3 band search leaves the fine bank at its end
     - 1024-cycle counts and a two-step fine span leave the kept band 29 MHz off, beyond the fine reach.
     - serious
     - 4096-cycle counts at the full word, nearer of two bands, fine span of three coarse steps (8-bit fine bank, S4), clamped accumulator, loss-of-lock near a fine end.
     - Fine span: row vco_fine_span. Band search: the sequencer bench places targets half a step less one count from band centres at 29.000, 29.5 and 30.467 on both sides, keeps the nearest band every time and ends with the mean fine code between 70 and 160. Fine-end loss-of-lock: the lock detection bench.
   * - R4 rows without a figure
     - cycles, pfdcp and quad rows printed no figure.
     - serious
     - One bench for each name in the limits, Kvp measured inside pfdcp, lock.power_mw from the transistor loop.
     - A whole signoff run; benches still missing stand in signoff/pending by row.
   * - R5 divide-by-2 speed after extraction
     - A 5.0 GHz schematic target leaves too little margin for extraction at the top of the band.
     - serious
     - 3 mA, 6.0 GHz schematic target at the slow corner at the smallest swing.
     - quad_fmax deck at each corner: 8 GHz or more on the schematic; on the drawn and extracted quadgen 7, 6 and 8 GHz at tt, slow and fast against the specification's 4.8 GHz (signoff run of signoff/quadgen.toml, extracted). The project row of 6.0 GHz now reads the extracted block in the loop's configuration too. The first drawn channel reached only 4.8 GHz at slow, until the output lines were shortened (note 'quadgen: the first channel put the quadrature lanes 2 degrees late').
   * - R6 DTC range where mobility is high
     - A beta-multiplier ramp current goes as 1/(mu R^2), and the range fell to 116 ps hot with fast passives.
     - serious
     - Ramp current vbg over rppd with the trip level from the same ladder, so the range goes as R times C.
     - dtc bench, row dtc_range at the three corners (262.5 ps at its shortest, fast). The two crossings were run once on the DTC bench; the range held there (279 and 392 ps) but the INL reached 1.47 and 1.84 ps, as the note 'DTC: INL above 1 ps at the crossings' records.
   * - R7 peaking at the fast corner
     - ADC latency and averaging lift the peaking to 1.4 to 1.6 dB at the fast corner.
     - serious
     - Zero at 160 kHz, 4-conversion average, pump current from a V over R reference. Kvp falls faster than the fine LSB towards the lowest bands (by 19% against 14% at fast), so the integral gain is now 2^-7 and the zero near 80 kHz.
     - Pump current: cp from the bias block's V over R output. Peaking: the model bench prints model.jtf_peaking_db at each corner, the worst of the lowest, lock-band and highest Kvp with the logic's update schedule (1.98 dB at fast before the gain was halved; the README gives the figures with it). The measure is tested on second-order loops of known damping (tests/test_measure_model.py).
   * - R8 settling run from the typical DTC preset
     - At the fast corner the typical preset leaves 12 ps rms at word 29.5.
     - serious
     - The loop and cycles benches preset the gain from the same corner's DTC measurement.
     - Not built yet (pending rows loop_slips, loop_residual, loop_cycles_count).
   * - R9 CPU time of the transistor loop
     - About 530 transistors at 50 steps a cycle take 31 minutes for 1.0 us.
     - minor
     - Run 0.8 us with a 60-minute time-out.
     - Superseded by R22: the lock bench runs in signoff with a 60-minute time-out, and its run length and CPU time are recorded in the README.
   * - R10 ADC sample during the pump pulse
     - A 1.0 ns sample lands inside the 1.5 ns pump pulse at the slow corner.
     - minor
     - Sample 2.0 ns after the reference edge.
     - sar_adc's delayed reference opens the switch 1.99 ns after the edge at tt (2.38 slow, 1.68 fast, adc bench); the pump pulse ends by 1.0 ns at slow (pfdcp bench), and the pfdcp bench prints the slope at 2.0 ns (0.465 mV/ps at tt, with the converter's input pole of R29 in place).
   * - R11 gain crossing from ref to fb
     - The gain launched on the rising edge of ref could be captured torn on the coinciding fb edge.
     - minor
     - Residue captured and gain launched on the falling edge of ref.
     - The residue is captured and the gain launched on the falling edge of ref (rtl/lms.sv). The flow bench times ref and fb as clocks of one period at zero phase with the 5% derate (rows flow_setup and flow_hold), and its gate-level case simulates the routed netlist at slow and fast with fb 100 ps late and early against the RTL (row gate_level). With the gain launched on the rising edge again (tests/faults/lms_gain_rising_edge.patch) the flow still meets timing, but the case counts 210 differing samples, all with fb late.
   * - R12 residue pairing
     - A residue one cycle late inverts the gradient at fraction one half.
     - minor
     - The sample after reference edge k pairs with the residue of feedback edge k.
     - LMS bench at fractions 1/2 and 3/8; the planted one-cycle offset must fail it. The loop model pairs the same way and matches the logic cycle by cycle (tests/test_model_rtl.py).
   * - S1 no hold for band search
     - The detector kept pumping during band search, so vp moved 0.3 V and bands within 30 MHz all counted 4096.
     - serious
     - A hold input on the detector keeps both flip-flops in reset and both pump switches off; the logic drives it.
     - Row detector_hold on pfdcp.hold_offset_mv, with ref and fb running (0.01 mV or less at the three corners). Band search itself: not built yet (pending: sequencer).
   * - S2 near-integer gain held for good
     - The gain calibrated cold at 29.003 drifts 2.8% with rppd as the die warms, giving -37 dBc.
     - serious
     - Keep the LMS running on the code change across each residue wrap near integer words.
     - Not built yet (pending: near_integer_lms, numba_model with a drifting DTC range).
   * - S3 response to a new frequency word
     - A change from 29.000 to 29.003 is absorbed by the fine bank and leaves the DTC 16% off, near -22 dBc.
     - serious
     - Load the whole word on a strobe, drop lock, repeat band search and calibration as needed, then raise lock.
     - The logic bench changes the word across bands and from 29.000 to 29.003 while locked and ends calibrated at the new word; the numba model and the transistor runs of a word change are not built yet (pending: fcw_update).
   * - S4 fine bank too short
     - Seven bits at 0.5 MHz span 2.3 coarse steps and leave 15 MHz for drift instead of 24 MHz.
     - moderate
     - fine[7:0], eight bits, in the bank and the logic.
     - vco bench vco.fine_span_steps (3.3 to 4.7 steps); row vco_drift on the drift at fixed codes from -40 to 125 C (4.0 MHz, 9.8 fine LSB at tt) against the 86 LSB left after search error and guard.
   * - R13 quadrature error scored against a fitted grid
     - Subtracting the mean of the four phase errors hid a 93.34 degree spacing from ck270 to ck0 (3.34 off) behind a printed 2.09 degrees, and the lane buffer took only one divider output.
     - serious
     - The quad bench scores the worst deviation from 90 degrees of the spacing between adjacent outputs, ck270 to ck0 included. The lane buffer takes both divider outputs on a DC-coupled NMOS pair with a mirror load, and every device on the rising-edge path after it is split into parallel instances, because the kit draws one length error for each instance. An AC-coupled pair came first and lost its edges at the slow corner.
     - quad bench and tests/test_quad_bench.py (the R13 case reads 3.34 degrees, a +3 degree ck90 reads 3.0). The self-biased lane buffer gave 3.90 degrees at tt and 4.29 at slow; the split DC-coupled lane gives 2.00, 2.22 and 1.89 degrees at tt, slow and fast over 12 mismatch samples (schematic, signoff sim runs), and the lock bench at tt with it locks with no slip (note 'Lane buffer mismatch on the rising-edge path'). On the drawn and extracted quadgen the 12-sample figures are 1.26, 2.86 and 1.56 degrees (quad bench in the clean-clone run of commit 710c27c), after the output lines were shielded and split by half (note 'quadgen: the first channel put the quadrature lanes 2 degrees late').
   * - R14 thin-oxide overstress on the tank
     - At the fast corner each tank node swung from 0.48 to 1.99 V, so the cross-coupled gates, the varactor, the fine units and the off coarse switches saw more than the 1.65 V the kit allows a sg13_lv gate.
     - serious
     - An amplitude loop that starts from the full tail and regulates the tank's troughs, and bank drivers on a 0.21 vdd rail (R28).
     - Row vco_gate_stress on vco.gate_stress_v over every code (1.40, 1.32 and 1.47 V at tt, slow and fast). A kick with the tail already at full current, a start only the simulator makes, overshoots for under 1 ns (vco.gate_stress_start_v). Started from the arrival of ibias, the tail comes up through its own filter, and row vco_start_stress holds the whole start to 1.65 V (1.25, 1.19 and 1.30 V).
   * - R15 oscillator ripple at the ADC's sample
     - In the whole-loop run vp carried 42 mV peak to peak at twice the oscillator frequency and about 1.4 mV of it reached the sample, correlated with the residue, so the LMS could settle up to 1% off.
     - serious
     - An RC pole near 1.2 GHz (1.35 kohm, 97 fF) ahead of each sampling switch of the converter, with the ripple at the sample over the timing slope there held to 0.45 ps.
     - Row sample_ripple on pfdcp.sample_ripple_ps with the tank running (0.079, 0.040 and 0.209 ps at tt, slow and fast with the 2u sampling switches). The loop model carries the characterised ripple at the sample as a residue-correlated term.
   * - R16 the DTC has a variable slope
     - The code switched the ramp's load, so the slope at the trip point fell from 2.5 to 1 mV/ps and the INL reached 1.47 and 1.84 ps at the crossings.
     - serious
     - A constant-slope DTC (charge sharing sets the start level, then a fixed current, load and trip level) was designed; it missed INL (2.48 ps at tt) and showed a 6 ps history error, so the first cut stays in the loop.
     - Not closed (pending: dtc_constant_slope). The dtc bench now also prints the delay error in a run of alternating and seeded random codes at the reference spacing (8.4 ps at tt and slow, 6.8 ps at fast against the idle sweep) and the slopes at codes 0 and 255 (2.44 and 0.94 mV/ps at tt); dtc_inl is a project row (0.70, 0.62 and 0.19 ps, met) and the dtc_jitter deck estimates 0.58 ps at tt (row dtc_jitter, pending). A third attempt, a code-steered ramp current parked on rppd (circuits/dtc_cs3.sp, not in the loop), cut the sequence error to 1.6 ps at tt but has 3.5 to 6.9 ps of INL and 0.59 ps of jitter. The attempts are in the notes 'Constant-slope DTC: first attempt, not in the loop', 'Constant-slope DTC: second attempt, bottom-plate DAC' and 'Constant-slope DTC: third attempt, a steered ramp current parked on rppd', whose last section holds 0.2 ps out of reach at the DTC's power on this supply.
   * - R17 comparator offset and corner code error
     - The comparator's offset spread was 3.6 mV sigma with no row, and the code error was 2 LSB at slow and fast.
     - serious
     - A 24u/0.5u input pair, 2u/0.26u latch devices and a 2.75u tail, the ladder rescaled, bit drivers through non-overlapping NOR pairs, and the sampled capacitor grouped like the DAC on matched switches.
     - Row adc_offset on adc_comparator.offset_mv with 12 samples at every corner (worst 4 mV). Row adc_code_error met at every corner (1 LSB): the slow offset was the 0.5u sampling switch not settling, so the switches are now 2u, and the 2.12u units let the MOS capacitance on vn move the LSB less.
   * - R18 LMS and integral path run from reset
     - Both updated at every conversion from reset, and one update could move the gain by 14% while the crossings between ref and fb did not hold.
     - serious
     - Enable and gain load on the LMS, hold, load and gear re-arm on the integral path, all driven by the sequencer; the LMS runs only in lock; a gain at a limit for 64 conversions is a sticky failure.
     - Sequencer bench (tests/logic/sequencer_tb.sv): the LMS is enabled only in lock, and a true gain of 270 against the 256 clamp gives the failed status, which a gain write clears.
   * - R19 frequency word neither checked nor retimed
     - An integer part of 31 wrapped the modulus, and the word entered the fb domain unretimed.
     - serious
     - The word loads whole on a strobe, is range-checked (1900544 to 1996685) with the old word kept and the flag raised, and is launched into the fb domain on the falling edge of ref.
     - Register bench at both range ends and one past each; sequencer bench with a word out of range on each side and a word change across bands while locked.
   * - R20 checks that cannot fail
     - The integral bench passed with no dither, a dropped carry and a wrong gear; the logic bench ignored the simulator's exit; the bias start-up figure passed without the start-up devices.
     - serious
     - Fractional means checked to 1/64 LSB with the fine code toggling only between n and n+1 and a saturated case for the gear; the reset script prints every check and fails on a simulator error; the bias bench holds the core at zero current and releases it at the corner temperature, -40 C and 125 C.
     - Four planted integral bugs fail the integral bench (tests/test_integral.py); tests/test_logic_reset.py; the fault tests/faults/bias_no_startup.patch fails row bias_startup at every corner (a [[fault]] of the sign-off).
   * - R21 planted bug's hook in the product
     - dsm1 kept an unused delayed residue only for the pairing patch.
     - minor
     - The register is removed and the patch adds its own.
     - The pairing patch still fails the LMS bench (tests/test_lms_bench.py).
   * - R22 length and start of the typical transistor loop
     - From presets of another bench the free-running tank sat about 1e-3 off the word, so a 200 ns run settled toward -100 ps, and a 100 ps start saturated the converter and armed the fast gear.
     - minor
     - Reset is held 30 ns so the tank and its tail settle; two pre-runs of the same deck at fine codes 8 apart give the fine code and fraction that put the tank on the word, and a third at that preset gives the feedback edge, since the divider's start differs by whole periods from code to code. The run starts about 30 ps late and lasts 0.45 us. The integral path's gear takes the raised gain only while the average sits at an end of the converter's window.
     - The lock bench in signoff with its 60-minute time-out (rows lock_tt_slips, lock_tt_residual, power); its run length, time points and CPU minutes are in the README. The reasoning and the first runs are in the note 'Transistor loop settling to a static error'.
   * - R23 coil without a temperature coefficient
     - The drift at fixed codes and the Q at 125 C were optimistic, and the drift bench held the tail current fixed.
     - minor
     - The coil's series loss carries the top metal's coefficient with Q of 10 at 27 C, and the drift bench runs from the bias block.
     - Row vco_drift (18.1 fine LSB at tt against 86).
   * - R24 divider benches below the oscillator's swing
     - The quad and mmd benches drove 0.3 V a side against 0.58 to 0.75 V from the oscillator, the lock run did not check the four outputs, and fmax stopped at 7 GHz.
     - minor
     - The quad bench drives 0.3 and 0.75 V a side, the quad_fmax deck judges fmax on the divider's phase over 20 output cycles up to 8 GHz, the mmd bench counts at 0.3 and 0.75 V a side, and the lock run counts the edges of the four outputs after the detector's release and fails unless all four toggle at half the oscillator frequency.
     - quad_fmax deck (fmax 8 GHz or more at every corner on the schematic, 7, 6 and 8 GHz extracted; tests/test_quad_bench.py with a one-in-ten slip); lock bench figure lock.outputs_toggling; mmd bench at 0.3 and 0.75 V a side (row mmd_count, every cycle at 29, 30 and 31 exact at both drives and every corner).
   * - R25 project records
     - The README filed the flow's figures as schematic, the pending list lacked several open items, the logic constraints gave cmp the wrong delay, and sizing comments in div2 and lanebuf were wrong or dead.
     - minor
     - Flow figures filed under the flow bench; pending rows for the gate-level case, the word check and the LMS gating; cmp arrives 2.0 to 2.38 ns after the edge and dac and sample are required within 1.4 ns; the sizing comments corrected.
     - flow/constraint.sdc with the flow rows met; signoff/pending. The kit's extraction rules hold a single corner, so the flow writes one SPEF and both corners read it (flow/figures.tcl).
   * - R26 oscillator tail noise
     - The tail was an 80 to 1 mirror from a short device with no filter, so the bias block's noise and the mirror's flicker reached the tank.
     - minor
     - A tail twice as long, its bias path filtered at 330 kHz outside the amplitude loop, and an RC on the bias block's ib_vco output.
     - The bias bench prints the output noise of ib_cp, ib_dtc and ib_vco from 10 kHz to 10 MHz (estimated); the tail's share at the tank is estimated in the oscillator's note. The model's jitter budget takes the oscillator's phase noise from the characterisation.
   * - R27 the constant-slope DTC's range follows its DAC reference
     - A DAC loaded from a node like the trip node droops 14% at full code and carries the recovery into the next delay.
     - serious
     - A buffered or heavily decoupled vbg-derived tap for the DAC. The first attempt kept the plates at the cut-off level instead and showed a history error of about 6 ps; the second pulled the plates' bottoms from a buffered tap (circuits/dtc_cs.sp) and still showed about 4 ps in plain ngspice runs at tt. The third parks the ramp on an rppd node that carries the DAC's own current, so no plate loads a reference, and 1.6 ps remains at tt.
     - Not closed (pending: dtc_constant_slope).
   * - R28 one tail setting cannot meet 1.65 V and start
     - The fine units bound first at 0.39 V a side at the fast corner, while start-up at slow needed about 0.35 V.
     - serious
     - The amplitude loop of R14, the fine drive's low level raised to 0.21 vdd, and vp kept above about 0.25 V during acquisition.
     - vco bench: start-up at ss, 125 C and 1.14 V with every coarse cap on from the full tail (0.72 ns, small-signal loop gain 3.78); smallest regulated swing 0.41 V a side.
   * - R29 a slow ripple filter would cut the wanted signal
     - One pole low enough for the ripple kept only 28 to 49% of the pump step at the 2.0 ns sample.
     - minor
     - The sampling network's pole is kept and a second pole near 1.2 GHz is added ahead of the switch.
     - The pfdcp bench prints the ripple, the held sample's slope and their ratio at every corner (row sample_ripple).
   * - R30 every relock throws the calibrated gain away
     - Reloading the preset before each closing put the gain 14% off at a near-integer word after a relock.
     - serious
     - The converged gain is written back, the preset loads only after reset or a gain write, a relock at a near-integer word repeats the helper calibration, the LMS freezes on a word strobe, and the lock window is 16 codes (about 29 ps).
     - Sequencer bench: a relock after a lost reference keeps the gain and repeats the helper calibration, and a word strobe freezes the LMS.
   * - R31 the return from a helper word reads a stale lock
     - RETURN left for RUN in its first cycle on the detector's lock from CALIBRATE while the detector was disarmed, so the status read calibrated for about 10 us before the loop relocked at the word, and a reference loss in that time raised no sticky flag and no relock.
     - minor
     - RETURN leaves for RUN only on lock with its timer past zero, once the detector has been re-armed.
     - cocotb logic bench: every helper-word LMS case and the relock at 29 + 2^-9 check lock when the status first reads calibrated.
   * - Lock from the reset gain
     - At 29.964 uncalibrated residue error spread the codes past the lock window, so lock and the LMS never started.
     - serious
     - Lock on the running average, loss beyond 24 codes.
     - Logic bench cold starts, make acquisition.
