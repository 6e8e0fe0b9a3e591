Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases by hand and ran no simulation. A second reading of the plan added the cases
R2-1 to R2-4, also found by hand. The first circuit was then read as a whole, with the waveforms of a
sign-off run, which added R3-1 to R3-7. The signed-off converter with its drawn array was read the
same way, with one-block decks at single corners and a held-out input sequence on a copy of the
conversion bench, which added R4-1 to R4-9, and the plan for lower power was broken by hand, which
added R5-1 to R5-5. A reading of the documents against block runs at ff_hot and at a 1.9 V supply
added R6-1. Each line names the failing case, its severity, the fix and the run or test that
covers it now. A case whose covering run is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - With the conversion squeezed into clk low, the search picked a 7 to 8 ns bit period, and the
       preamplifier had no time to recover from the sign step before the next latch edge. Bit 8 was
       wrong near +FS/2 at ss_cold.
     - serious
     - The rising clk edge samples and track starts at the tenth decision, so the bit period is about
       16 ns. The comparator bench measures recovery from a 0.375 V step.
     - conversion.dc_error_lsb at every corner, levels alternating between the two ends;
       comparator.recovery_ns
   * - DR-2
     - VCM switches (top plates, P-to-N short, L plates) with a plain gate barely conduct at ss_cold,
       so the array keeps memory of the last sample and the short distorts the tone.
     - serious
     - Every switch whose channel sits at VCM during track has a gate bootstrapped from vcm, from two
       extra bootstrap instances.
     - sampling.sfdr_db and conversion.dc_error_lsb at ss_cold
   * - DR-3
     - The boosted gate reaches 3.38 V at ff_hot, and a single pull-down cascode then sees 2.2 V.
     - serious
     - Two cascodes in the pull-down. Device voltages are held to 1.95 V except gate to bulk while the
       channel is inverted.
     - sampling.stress_v against the row bootstrap_stress at every corner
   * - DR-4
     - A runt ckb pulse at a stopped ring can flip a binary trial counter past its threshold, so the
       search keeps a code that is too slow.
     - serious
     - A shift chain counts the cycles and a single pass flop is read one period later.
     - tests/sar_ctrl_search_tb.sv (runt case); conversion.cal_conversions and end_margin_ns
   * - DR-5
     - Fractional MIM units for the three lowest weights move their ratios by up to 11 % through the
       width offset.
     - serious
     - Every weight is built from 1.0 um units, each its own instance.
     - linearity.dnl_lsb and inl_lsb, 20 seeds at tt (benches/linearity.py)
   * - DR-6
     - With top_p on the comparator's positive input every decision is inverted, and a free-sign fit
       hides it.
     - minor
     - inp is top_n. The conversion bench fails unless the fitted gain is positive and within 20 %
       of nominal.
     - conversion.dc_error_lsb; tests/test_adc_measure.py
   * - DR-7
     - A ckb node resting high makes the first edge a falling one, which registers a stale decision.
     - minor
     - ckb rests low and first rises half a bit period after drive.
     - conversion.dc_error_lsb
   * - R2-1
     - The search runs once, after reset. Calibrated at 1.9 V and 85 C, a ring current of
       (VDD - Vgs)/R falls by a quarter at 1.7 V and -20 C, T_bit grows by about 19 %, and the tenth
       decision then ends 2 ns before the next sample.
     - serious
     - The delay line's current is the sum of a branch from vdd and a branch set by vrefp, so C VDD/I
       barely moves with supply. T_bit at code 8 now moves by 1.1 % between those two conditions
       (tt process).
     - benches/delay_line.sp at the supply and temperature extremes (schematic, runs listed in
       doc/failures.rst); sweep/conversions.md, where the searches at both ends chose code 8 and
       the shortest end margin was 38.0 ns
   * - R2-2
     - A sampling bench that tracks for half a period with an empty array hides a slow,
       signal-dependent settling that 30 ns of tracking from the previous code's state would show.
     - serious
     - The sampling deck raises track_req 30 ns before each sample, less the controller's delay, and
       holds the previous sample's code on up and dn before each track.
     - sampling.sfdr_db at every corner
   * - R2-3
     - The upper pull-down cascode of the bootstrap has its drain on the boosted gate (3.38 V at
       ff_hot), so with its body in the substrate the drain-to-body voltage is 3.38 V, and no row
       checked device stress.
     - serious
     - The upper cascode sits in its own p-well in a deep n-well with its body on its source. The
       project's row bootstrap_stress holds sampling.stress_v to 1.95 V at every corner.
     - sampling.stress_v against bootstrap_stress
   * - R2-4
     - A ckb pulse that starts before the clk edge that ends a trial can finish after it and pass a
       code whose twelve cycles did not fit, which leaves as little as 18 ns of tracking.
     - serious
     - A flag set by the clk edge that ends the trial gates the pass flop's data input. The flop is
       still read one period later.
     - tests/sar_ctrl_search_tb.sv (late pulse with T_bit = 17.0 ns and drive at 3 ns)
   * - R3-1
     - The sampling bench read top_p - top_n 2.5 ns after drive with up = dn = 0, where each top plate
       sits about 0.35 V from vcm on the nonlinear input capacitance of the comparator and the
       junctions of the top-plate switches. The conversion decides near balance, where that charge
       has returned.
     - serious
     - The bench reads the residue at each sample's own final code and reconstructs the held sample
       as the DAC level less the residue over the array gain. The first-state figure is still
       printed as a diagnostic.
     - sampling.sfdr_db at every corner; tests/test_sampling_measure.py (planted third harmonic,
       shifted codes, residue of the wrong sign)
   * - R3-2
     - The bootstrap's pull-down cascodes sit in p-wells in deep n-well, but the deep n-well had no
       node and no junctions in the netlist. On vdd it would be forward-biased by about 1 V by the
       upper p-well, which follows the boosted gate.
     - serious
     - The deep n-well is tied to boost_top, and the kit's p-well to deep n-well and deep n-well to
       substrate diodes are in cells/bootstrap.spice with estimated areas.
     - sampling.well_forward_v against the project row well_forward at every corner
   * - R3-3
     - The vcm divider (67 uA) and the bias's reference branch (7.2 uA) drew DC through the 100 ohm
       reference sources, so the full scale was 2.94 Vpp and a 3.0 Vpp input clipped.
     - serious
     - vcm comes from a divider on vdd, and vrefp sets the bias's reference branch on a gate. The
       reference delivers no DC current. The H dummy samples vcm, so the full scale is 3.0 x 512/511
       Vpp by design.
     - conversion.fs_range_vpp, fitted to the held levels, against the project row fs_range (at
       least 3.0 Vpp) at every corner
   * - R3-4
     - The driver step deck counted a reference switch as on from 0.35 V of gate drive against vdd
       or vss, while the PMOS's source sits at vrefp and the NMOS's at vrefn.
     - minor
     - The thresholds are referred to each switch's source. An overlap of 0.04 to 0.05 ns remained
       at the end of a trial, so the controller now holds up and dn until the next conversion
       starts.
     - dac_driver_step rows at every corner; tests/sar_ctrl_search_tb.sv (no up or dn bit falls
       while drive is high)
   * - R3-5
     - valid rose at the second clk edge after reset for the warm-up conversion, run at code 0 with
       less ckb low time than the settling and recovery need.
     - minor
     - valid rises only for conversions finished after cal_done.
     - tests/sar_ctrl_search_tb.sv (valid with cal_done low fails every case)
   * - R3-6
     - With the drift of T_bit over supply and temperature, ten decisions could end 22 ns before the
       next sample, while the sampling bench tracked for 30 ns.
     - minor
     - The sampling bench tracks for the shortest time that the cross-calibrated conversions of
       ``make sweep`` leave.
     - sampling.sfdr_db; sweep/conversions.md (shortest end margin 38.0 ns)
   * - R3-7
     - The kit has two mismatch figures for cap_mim_m3_1, 0.47 %.um in the combined models that
       sign-off simulates and 2.8 %.um in the older ngspice model files.
     - note
     - The 1.0 um unit stays. The README says which model the DNL and INL figures rest on and what
       the older figure would give.
     - linearity rows, 20 seeds at tt; README, section on capacitor mismatch
   * - R4-1
     - At ss_cold ckb was 8.47 ns high and 7.50 ns low, so the bit 8 step reached its latch edge
       0.41 LSB short of its settled value, and the bit 8 thresholds moved by about 0.7 LSB.
     - serious
     - ckb is high for about a third of the bit, from the NOR of two ring taps five stages apart, so
       the DAC settles for the rest.
     - conversion.settle_error_lsb against the project row settling (0.25 LSB, every group, every
       corner), met for bit 8 at ss_cold but open for the worst group, listed in signoff/pending;
       dynamic.dnl_lsb and inl_lsb against model_dnl and model_inl at every corner
   * - R4-2
     - The model's bit clock was a 50 % square wave and its drive rose 1.0 ns after clk, against
       8.47 / 7.50 ns and 1.8 to 2.8 ns in the transistors.
     - serious
     - The delay-line block run measures the high and low time at each code and the phases block
       run the delay from clk and track_req to drive. The model takes all of them.
     - conversion.model_error_lsb against model_agreement; tests/test_model.py and
       tests/model_timing_tb.sv
   * - R4-3
     - The comparator's offset with the kit's mismatch reached 8.45 mV at the comparator, up to
       19 mV at the input, against 3 mV of full-scale margin an end. Every bench ran without
       mismatch.
     - serious
     - The comparator is sized for offset as well as noise, and the H dummy and groups 0 and 1
       sample vcm, so the full scale is 3.0 x 512/508 Vpp.
     - comparator_offset.offset_input_mv over 20 mismatch seeds against the project row
       comparator_offset; conversion.fs_margin_mv against fs_margin
   * - R4-5
     - The sampling stimulus delayed the controller's outputs by 1.0 ns and cleared up and dn when
       track_req rose, so the sampling bench tracked 1.3 ns longer than the converter and from the
       reset pattern.
     - minor
     - The stimulus follows the controller: 2.3 ns after the launching edge, with up and dn held
       until the next conversion clears them.
     - sampling.sfdr_db; tests/test_sampling_stimulus.py
   * - R4-9
     - On a held-out input sequence at ss_cold, the sixth decision was taken while the top plates
       were still settling across zero after the 16-unit step, and one code came out 2 LSB from the
       model.
     - serious
     - The pulse of R4-1 gives every group about 7.8 ns after the controller's 2.3 ns at ss_cold.
       The step block run times every group, and the model settles each group's step with that
       group's own time constant.
     - conversion.settle_error_lsb for the worst group at every corner (open, 10.4 LSB for group 3
       at ss_cold); dynamic.dnl_lsb
   * - R5-1
     - A 3 ns ckb pulse left no time for the controller's setup of dec, the constraints described
       ckb as a 7 ns square wave, and neither the co-simulation nor the model could show a late
       decision.
     - serious
     - ckb's high time is about a third of the bit. flow/constraint.sdc describes ckb by its
       shortest measured high and low times and dec by its measured arrival, the co-simulation's
       dec bridge and the model delay dec by the 1.5 ns setup budget, and the model takes the
       comparator's decision time.
     - conversion.decision_margin_ns against decision_margin at every corner; flow.dec_setup_ns
       against flow_dec_setup; flow_setup; tests/test_model.py (late decision)
   * - R5-2
     - A full scale of 3.0 x 512/511 Vpp asks for a comparator offset below 0.73 mV rms, which needs
       input devices that halve the array gain.
     - serious
     - The full scale is sized from the offset: the H dummy and groups 0 and 1 sample vcm, which
       gives 3.0 x 512/508 = 3.024 Vpp, and a row holds the offset over 20 seeds to the same figure
       as the full-scale margin (10 mV; worst seed 6.56 mV, worse end 10.17 mV).
     - comparator_offset (samples = 20) and fs_margin
   * - R5-4
     - With the shorter pulse the twelfth falling edge of a trial comes earlier, so the search can
       pass slower codes and leave less tracking time than the sampling bench assumed.
     - minor
     - The tracking time of the sampling bench is taken again from the crossed conversions of
       make sweep.
     - sweep/conversions.md; sampling.sfdr_db
   * - R6-1
     - The documents gave the tt offset's margin and the bootstraps' 1.95 V for every condition.
       ff_hot's worst offset samples use up the margin, and 1.9 V crossings exceed it.
     - minor
     - The datasheet and README name those conditions.
     - no bench
