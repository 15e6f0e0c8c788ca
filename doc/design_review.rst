Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan and who worked concrete cases through it by hand. A second reading of the plan added four cases (S1 to S4). The table keeps each finding with its failing case, its severity, the fix that the design carries, and the test or run that covers it. Where that test is not built yet, the part is named and the item stands in signoff/pending.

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
     - Not built yet: helper-word calibration and the model runs at the near-integer words (pending: near_integer_lms, numba_model).
   * - R3 band search leaves the fine bank at its end
     - 1024-cycle counts and a two-step fine span leave the kept band 29 MHz off, beyond the fine reach.
     - serious
     - 4096-cycle counts at the full word, nearer of two bands, fine span of three coarse steps (8-bit fine bank, S4), clamped accumulator, loss-of-lock near a fine end.
     - Fine span: oscillator bench row vco_fine_span and vco.fine_span_steps. Band search and loss-of-lock: not built yet (pending: sequencer, lock_detect).
   * - R4 rows without a figure
     - cycles, pfdcp and quad rows printed no figure.
     - serious
     - One bench for each name in the limits, Kvp measured inside pfdcp, lock.power_mw from the transistor loop.
     - A whole signoff run; benches still missing stand in signoff/pending by row.
   * - R5 divide-by-2 speed after extraction
     - A 5.0 GHz schematic target leaves too little margin for extraction at the top of the band.
     - serious
     - 3 mA, 6.0 GHz schematic target at the slow corner at the smallest swing.
     - quad bench prints quad.fmax_ghz at each corner; the extracted row waits for the layout (pending: extracted_div2_fmax).
   * - R6 DTC range where mobility is high
     - A beta-multiplier ramp current goes as 1/(mu R^2), and the range fell to 116 ps hot with fast passives.
     - serious
     - Ramp current vbg over rppd with the trip level from the same ladder, so the range goes as R times C.
     - dtc bench, row dtc_range at the three corners (262.5 ps at its shortest, fast). The two crossings were run once on the DTC bench; the range held there (279 and 392 ps) but the INL reached 1.47 and 1.84 ps, as doc/notes/dtc-crossing-inl.md records.
   * - R7 peaking at the fast corner
     - ADC latency and averaging lift the peaking to 1.4 to 1.6 dB at the fast corner.
     - serious
     - Zero at 160 kHz, 4-conversion average, pump current from a V over R reference.
     - Pump current: cp from the bias block's V over R output. Peaking: not built yet (pending: numba_model).
   * - R8 settling run from the typical DTC preset
     - At the fast corner the typical preset leaves 12 ps rms at word 29.5.
     - serious
     - The loop and cycles benches preset the gain from the same corner's DTC measurement.
     - Not built yet (pending rows loop_slips, loop_residual, loop_cycles_count).
   * - R9 CPU time of the transistor loop
     - About 530 transistors at 50 steps a cycle take 31 minutes for 1.0 us.
     - minor
     - Run 0.8 us with a 60-minute time-out.
     - The transistor loop runs at about 8 s of CPU a simulated ns here, also on an idle machine, so 0.8 us takes well over the 60-minute time-out; the run and its figures are recorded in the README, and the lock rows stay pending.
   * - R10 ADC sample during the pump pulse
     - A 1.0 ns sample lands inside the 1.5 ns pump pulse at the slow corner.
     - minor
     - Sample 2.0 ns after the reference edge.
     - sar_adc's delayed reference opens the switch 1.99 ns after the edge at tt (2.38 slow, 1.68 fast, adc bench); the pump pulse ends by 1.0 ns at slow (pfdcp bench), and the pfdcp bench prints the slope at 2.0 ns (0.52 mV/ps at tt).
   * - R11 gain crossing from ref to fb
     - The gain launched on the rising edge of ref could be captured torn on the coinciding fb edge.
     - minor
     - Residue captured and gain launched on the falling edge of ref.
     - rtl/lms.sv; the flow bench times ref and fb as clocks of one period at zero phase with the 5% derate, worst setup 0.226 ns and hold 0.059 ns over slow and fast. The gate-level case with fb moved by 100 ps is not run yet.
   * - R12 residue pairing
     - A residue one cycle late inverts the gradient at fraction one half.
     - minor
     - The sample after reference edge k pairs with the residue of feedback edge k.
     - LMS bench at fractions 1/2 and 3/8; the planted one-cycle offset must fail it.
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
     - Not built yet (pending: fcw_update).
   * - S4 fine bank too short
     - Seven bits at 0.5 MHz span 2.3 coarse steps and leave 15 MHz for drift instead of 24 MHz.
     - moderate
     - fine[7:0], eight bits, in the bank and the logic.
     - vco bench vco.fine_span_steps (3.3 to 4.7 steps); row vco_drift on the drift at fixed codes from -40 to 125 C (4.0 MHz, 9.8 fine LSB at tt) against the 86 LSB left after search error and guard.
