Design failures
===============

Each failure met while designing is kept here with its cause and its fix. Figures name the run that
made them. All runs so far are schematic runs with nominal devices unless a line says otherwise.

Comparator
----------

The first three notes concern the static preamplifier that the floating-inverter preamplifier
replaced. The scratch runs named below are plain ngspice runs of the comparator with the kit's
combined models at the stated corner.

SR latch loading the StrongARM outputs
   With the NAND SR latch wired straight to the StrongARM outputs, the load on each output depended on
   the bit the latch held, because a NAND input loads more while its output is low. The decision was
   biased by about 14 mV at the latch input, which gave a -1.28 mV offset and a wrong decision in the
   recovery test (``signoff sim`` of the comparator bench at tt). Two inverters on each side now
   isolate the latch, and the nominal offset is below 0.1 mV.

Recovery against noise bandwidth
   The capacitor across the preamplifier outputs sets both the noise bandwidth and the recovery from
   the 0.375 V sign step. With 4.6 fF a side, 24 kohm loads and a 40 uA tail, noise was 0.257 mV at tt
   but recovery took 3.69 ns at tt. With 16 kohm loads and a 60 uA tail, recovery was 3.28 ns at
   ss_cold. At 3.6 fF a side recovery is 2.88 ns at ss_cold and noise 0.31 mV at tt and 0.40 mV at
   ff_hot, within the 0.5 mV limit but above the 0.25 mV budget. A PMOS diode clamp across the
   preamplifier outputs made recovery worse (3.59 ns at ss_cold) and was removed.

Recovery at 85 C with high passives
   make sweep found recovery at 3.12 ns at ss 1.7 V 85 C and 3.22 ns at ff 1.9 V 85 C, both with
   the passives high (sweep/blocks.md), against 3 ns, since the load resistors and the band
   capacitor are largest there. The band capacitor went from two 1.2 um to two 1.05 um MIMs (7.3 to
   5.8 fF). Recovery is now 2.73 and 2.81 ns at those crossings, 2.53 ns at ss_cold and 2.07 ns at
   tt, and noise grew to 0.32, 0.26 and 0.42 mV at tt, ss_cold and ff_hot (``signoff sim`` of the
   comparator bench at each corner, and of sweep/crossings.toml at the two crossings). The row
   comparator_recovery_hot keeps the first crossing, as ss_cold at 85 C.

Common mode of the floating preamplifier
   With its outputs reset to vdd, the preamplifier stalled at 1.83 V with almost no gain, since its
   pmos devices had no drain voltage and the floating supply could not rise above vdd. With the
   outputs reset to vss and shared with a capacitor charged to vdd, the channel charge of the nmos
   devices, which the low outputs had turned on, held the common mode near 0.3 V. With a regular nmos
   and an lvt pmos of three times its W/L, the common mode rose from 0.8 to 1.4 V within 1 ns and the
   gain at the latch edge fell to 2 to 4 (scratch runs at tt). The reservoir settles where the
   charge of the inverters' source nodes puts it, and an imbalance between the two sides then flows
   into the small output nodes. Both devices are now lvt of equal area. With the pmos still at three
   times the W/L, ``signoff sim`` of the comparator bench at ff_hot gave a gain of 1.07 and 0.74 mV
   of noise, since the lvt pmos gains on the nmos from ss to ff. At equal W/L the gain is 5.0 and the
   noise 0.28 mV at ff_hot. The outputs are now shorted while ckb is low and share charge with one
   capacitor from vdd and one from vss a side, which holds their common mode near mid-supply at the
   start of integration without a dc path.

Offset of the common-mode capacitors
   A single pair of common-mode capacitors, the one from vdd on out_p and the one from vss on out_n,
   gave a nominal offset of -0.25 mV, and +0.25 mV with the pair swapped (scratch offset searches at
   tt). Each output now has its own pair, and the nominal offset is below 1 uV.

Memory of the previous decision
   At ss_cold the offset measured after a +10 mV decision and after a -10 mV decision differed by
   0.52 mV, because the regular equalizing switch barely conducts at mid-supply there. Lvt switches
   brought that to 0.17 mV and then, 1.5 um wide, to none (scratch runs at ss_cold). The recovery
   search of ``signoff sim`` of the comparator bench at ss_cold then failed outright, since 5.6 mV of
   the preamplifier's output difference was left 8 ns after the 0.375 V step. The nmos switches that
   share the common-mode capacitors conducted too weakly at mid-supply, and the two sides settled at
   different rates. Lvt pmos share switches leave 0.01 mV, and recovery is 0.56 ns at ss_cold.

Offset over mismatch
   With the preamplifier stopped when the latch fired, six random mismatch draws gave 2.0 mV rms at
   the comparator, against 1.2 mV with the preamplifier running until the latch has decided (scratch
   runs at tt). A sensitivity run, each device's threshold shifted by 10 mV in turn, showed the
   latch input pair and its cross-coupled nmos together at about two thirds of the pmos of the
   inverter pair, since the preamplifier's gain at the latch edge is only about 7. The preamplifier now runs until
   the decision, the latch input pair is 4/0.5 and its cross-coupled nmos 0.7/0.5, and the 20
   samples of comparator_offset give 1.45 mV rms at the comparator and at most 6.56 mV at the
   converter input.

Energy per decision
   The first complete cell took 700 to 850 fJ a decision at tt against 360 fJ (scratch runs with one
   supply for each group of devices). The clock buffers, the delay chain, the preamplifier enable and
   the latch each took 35 to 100 fJ, and the preamplifier 120 to 300 fJ, since at 1.8 V its
   inverters start far above threshold. Minimum switches, a reservoir of 53 fF, an RC delay with a
   long-channel first inverter and smaller latch devices bring it to 345 fJ at a 0.25 LSB input, or
   19.0 uW at 5 MS/s (``signoff sim`` of the comparator bench at tt).

Input-difference tracking trigger
   Two sink devices from the latch tail, each gated by one preamplifier output with its source on
   the other, were added so that a large input fires the latch early. At tt the decision at 0.1 LSB
   went from 2.00 to 3.50 ns, the energy at -100 mV fell only from 328 to 318 fJ and the decision at
   +100 mV went wrong (scratch runs), since the devices also load the preamplifier outputs. The
   trigger costs decision time and was not kept.

Offset search started from the previous run
   In the first 20-sample run of comparator_offset, three samples ended at exactly 0.3235 mV and a
   scan of the same draws put their thresholds elsewhere. The inverters' source nodes and the
   preamplifier outputs have no dc path, and each operating point began from where the previous run
   of the search had left them. Both decks now set those nodes with .ic, and repeated searches agree.

Planted fault
   A reservoir of a quarter of its area gave 57.35 dB at tt (``signoff sim`` of the dynamic bench on
   a patched copy) and would only have been caught at ff_hot. At a sixth of its area the recovery
   search failed and the bench gave no figure. The fault now draws the reservoir 2.2 um on a side,
   which gives 55.78 dB at tt.

Planted fault at ss_cold
   The reservoir drawn at a fifth of its area takes the model's SNDR to 55.84 dB at tt and
   51.85 dB at ff_hot (sign-off run of commit 9ae31d8, fault run of the dynamic bench), but at
   ss_cold the starved preamplifier decides a 0.25 LSB input the wrong way, the comparator bench
   then finds no latch window for its noise estimate, and the dynamic bench stops there, so
   signoff does not count the fault as caught. A reservoir of a third of the area stops the same
   way at ss_cold, half of it gives 59.69 dB at ss_cold and 57.73 dB at ff_hot, and 0.64 of it
   gives 58.43 dB at ff_hot (dynamic bench on patched copies), none of which is caught. Three
   RC delay resistors of 10 um instead of 42 um stop the comparator bench at ff_hot. The fault
   is listed in signoff/pending until a slip is found that moves sndr below 56 dB without
   breaking the comparator bench at any corner.

Delay line and bias
-------------------

Delay drift over supply and temperature
   A code found by the search must still fit when supply and temperature move. With the ring current
   set by one res_high_po into a diode NMOS, T_bit at code 8 moved by about 10 % across supply alone
   (tt process, plain ngspice runs of the delay line and bias). An LVT diode alone gave 13.6 % from
   (1.9 V, 85 C) to (1.7 V, -20 C). An extra LVT reference branch gave 7.5 %. Standard diodes with a
   growing share of current from a branch fed by vrefp gave 7.5 %, 6.3 % and 5.0 %. The cell now takes
   the sum of a branch from vdd and a branch from vrefp, with LVT switches in the starved inverters,
   and moves by 6.4 % between those two conditions (``signoff sim`` of the delay_line bench with
   ``--at vdd=... --at temp=...``).

Code range at ss_cold
   With standard-threshold switches in the starved inverters, T_bit at code 0 was 1.8 times longer at
   ss_cold than at ff_hot (15.5 ns against 8.7 ns), past the 13 ns that code 0 may take at ss_cold,
   and more current did not close the gap. LVT switches remove the dead band between the two
   thresholds at ss_cold. Code 0 now takes 11.60 ns at ss_cold and code 15 21.23 ns at ff_hot.

Delay-line power
   The line draws 85.6 uW while running at tt, 36 uW of it static in the two bias mirrors, against
   60 uW planned for the delay line and phases together. A bias branch at a quarter of the current
   made code 0 take 17.2 ns at ss_cold and was reverted. The 0.6 mW limit still has room.

Reference current of the bias
   The vcm divider (about 67 uA) and the bias's reference branch (7.2 uA) drew DC from vrefp and
   vrefn through the 100 ohm sources, so the pins saw 0.7366 V at tt and the full scale shrank to
   2.94 Vpp. vcm now comes from a 20k divider on vdd, since range scaling needs only one vcm shared
   by the L halves and the top plates, and vrefp sets the reference branch on the gate of a
   follower with a source resistor, so the reference delivers no DC current (0 A at every corner,
   plain ngspice operating points of the bias cell). The first follower had its drain on the
   4/2 PMOS diode, whose gate sat at 0.25 V at ss_cold, so the follower left saturation and the
   current fell to 7.2 uA against 8.5 uA before. The PMOS mirror is now 16/2 and keeps that node
   above 0.4 V. The same change cut the drift of T_bit at code 8 between (1.9 V, 85 C) and
   (1.7 V, -20 C) from 6.4 % to 1.1 % (16.01 ns and 15.84 ns, ``signoff sim`` of the delay_line
   bench at tt with ``--at vdd=1.9 --at temp=85`` and ``--at vdd=1.7 --at temp=-20``), with code 0
   at 11.48 ns at ss_cold and code 15 at 20.01 ns at ff_hot.

Controller co-simulation
------------------------

Wide output port through ivlng
   The Icarus co-simulation library of ngspice did not pass a 36-bit output port: bits 4 to 31 hung
   the run and bits above 32 arrived wrong. The wrapper now has two output ports, of 32 and 4 bits,
   which d_cosim joins in declaration order.

Unknown state at the bridges
   An adc_bridge with a band between in_low and in_high hands Icarus an unknown state on every edge,
   and 0 to x to 1 makes two posedges. The bridges use one threshold at vdd/2.

Setup through dn at the slow corner
   The first run of the stock flow routed the controller with no violation but gave -0.029 ns of
   setup slack at ss 1.6 V 100 C with the 5 % derate (``signoff sim signoff/ottsar.toml flow --corner
   tt``). The worst path ran from clk through start_token and count_clear to the clear of bits[5],
   and through ~bits & made to dn[4], against half the shortest bit period. The same gate could also
   pulse dn high when count_clear cleared bits ahead of made. dn now has a register of its own,
   cleared with bits. Setup slack is 0.030 ns and hold slack 0.115 ns (same bench), and the logic
   bench and the controller testbench still pass.

Controller output delay in the co-simulation
   The co-simulation delayed every controller output by 1.0 ns. The routed controller takes up to
   2.28 ns from ckb and 3.37 ns from clk to an output at ss 1.6 V 100 C with the 5 % derate
   (``signoff sim signoff/ottsar.toml flow --corner tt``). With 3.4 ns on every output the
   conversion bench at ss_cold gave dc_error_lsb 2.67, because the DAC then settles for 1.1 ns less
   before the next decision. With 2.3 ns it gave 0.55 at ss_cold and 0.52 at tt, with end margins of
   36.8 and 37.1 ns (``signoff sim signoff/ottsar.toml conversion`` at each corner, extracted array,
   with dn from its own register). The co-simulation now delays every
   output by 2.3 ns. The clk-launched outputs, 1.1 ns later still in silicon, start each conversion
   later and leave about 35.7 ns of end margin.

Output budget against the clock uncertainty
   With ckb described by its high and low times, the outputs launched by a falling edge of ckb
   were first given 2.3 ns, the co-simulation's delay. The flow then closed with -0.036 ns of setup
   slack at ss 1.6 V 100 C, on track_req from made[0] at 2.24 ns, because the 0.1 ns clock
   uncertainty comes off the same budget (``signoff sim signoff/ottsar.toml flow --corner tt``).
   The budget is now 2.4 ns, which holds every ckb-launched output to 2.3 ns after the
   uncertainty. The same bench then gave 0.028 ns of setup slack, 0.172 ns of hold slack, 2.27 ns
   from ckb to an output and 1.40 ns of setup for dec.

Conversion bench
----------------

Wrong decisions from the time-step control
   To shorten the run, the conversion deck first set ``xtrtol=7`` (ngspice lowers trtol to 1 when
   XSPICE devices are present) and device bypass. At tt the fitted error grew to 9.08 LSB, and the
   top-plate residue at each latch edge showed 17 of 144 decisions wrong, on residues of up to 13 mV.
   The comparator alone, driven by the recorded top-plate and ckb waveforms with a 10 ps step, made
   the same decisions right, so the error was numerical. Without bypass but with ``xtrtol=7``,
   11 decisions were still wrong. With trtol left at 1 no decision was wrong and the error was
   0.46 LSB (tt, plain ngspice runs of the generated deck). The deck keeps trtol at 1 and only
   selects the KLU solver.

Settling of every group
   The conversion bench times each group's step at the latch edge that decides on it. With ckb
   high for half the bit, the first version of the figure, which took the settled value just
   before the next group moves, read 0.065 LSB for bit 8 but 0.53 LSB for groups 4 and 3 at tt
   (conversion bench at tt, commit 98d16d4, the comparator with a static preamplifier): a 16-unit
   step settled with about 1.1 ns where bit 8 settled with 0.6 ns. With ckb high for a third of
   the bit and the floating-inverter comparator, the same figure read 1.60, 1.29 and 2.43 LSB at
   tt, ss_cold and ff_hot, worst for bit 8 (conversion bench at each corner, commit 14d2bed). The
   waveforms showed the step settled to a few uV before its latch edge, then a kick of about 8 mV
   on the top-plate difference while ckb is high, of which about 1.9 mV is still there 1.5 ns
   after ckb falls, so the settled value was read on the comparator's kickback. The figure now
   extrapolates each step's settled value from three samples 1 ns apart before its latch edge.
   Read again this way, the same runs give 0.32, 10.4 and 1.27 LSB (bit 8 at tt, group 3 at
   ss_cold, group 6 at ff_hot). At ss_cold group 3's step reaches its level about 4.5 ns after it
   starts and then moves back by about 1.6 mV, still moving at the latch edge, so no exponential
   fits it. Its switches and driver are not mended yet, and the row settling stands in
   signoff/pending. The kick that stays after ckb falls also deserves a bench of its own, because
   it moves the next decision's threshold.

Run time
   The bench is meant to take at most 10 minutes a corner on one core. With about 1100 MOSFETs over
   5.2 us it took 27.6 CPU-minutes at tt with default options on a loaded machine. KLU and
   ``xtrtol=7`` with bypass brought a 0.7 us section from 270 s to 160 s of analysis, but the second
   two broke the decisions above. About 620 of the MOSFETs are in dac_driver, which is the next
   place to cut.

Sampling path
-------------

SFDR of the held samples
   The sampling bench reads top_p - top_n 2.5 ns after drive rises, for 64 samples of a coherent
   3.0 Vpp tone at 31/64 of fs with 30 ns of tracking from the previous code's array state. Each
   attempt below is a ``signoff sim`` run of the sampling bench on the schematic, at tt unless it
   names another corner.

   1. First bootstrap, ``reltol=1e-3``: 57.5, 61.2 and 58.7 dB reading 1.5, 2 and 3 ns after drive.
   2. Bootstrap with a slow track_b edge, a bottom-plate hold and a late pull-down enable,
      ``reltol=1e-3``: 62.1, 61.8 and 61.2 dB at tt, 59.7, 59.0 and 58.3 dB at ff_hot.
   3. Bootstrap without the bottom-plate hold (which drew 1.58 pC a period from vin), with its own
      reset gate and both cascodes in their own p-wells, ``reltol=1e-4``: 60.35 dB
      (``signoff sim`` of the sampling bench at tt).

   4. Residue at each sample's own code, read 1 ns before track_req and reconstructed as the DAC
      level less the residue over the array gain, with 22 ns of tracking: 104.75 dB at tt,
      104.51 dB at ss_cold and 102.00 dB at ff_hot, where the first state gives 61.30, 69.38 and
      58.98 dB (``signoff sim`` of the sampling bench at each corner). Read the same way, the tt run
      of the old bench (30 ns of tracking, no well junctions) gave 106.2 dB against 59.85 dB.
   5. The same with 36 ns of tracking, the shortest that the conversions leave (sweep/conversions.md):
      106.40 dB at tt, 102.62 dB at ss_cold, 104.28 dB at ff_hot and 100.15 dB at ff 1.9 V -20 C
      (``signoff sim`` of the sampling bench, ``--corner ff_hot --at temp=-20`` for the last).

   The first state compresses because each top plate then sits about 0.35 V from vcm, where the
   comparator's input pair and the junctions of the top-plate switches are nonlinear capacitors.
   With the comparator removed and the junction areas of xshort, xtop_p and xtop_n set to zero, the
   first-state third harmonic falls from -61.3 dBc to -100.0 dBc, while the reconstructed samples
   stay at 105.5 dB (plain ngspice run of the tt sampling deck with those two edits). That charge
   returns as the conversion brings the plates back near vcm, so the bench judges the reconstructed
   samples and prints the first state as sfdr_first_state_db.

Bootstrap well junctions
   The pull-down cascodes sit in p-wells in deep n-well, whose junctions were left out of the
   netlist. The deep n-well is now tied to boost_top.

   1. The kit's pw2dn and ps2dn subcircuits: the tt sampling run did not finish in its 60 minutes
      (48 CPU-minutes, ``signoff sim`` of the sampling bench at tt). With only the junction on
      cascode_low, a cut-down deck stopped with a time step too small 1.3 ns after track rose, with
      every junction reverse-biased. One reverse-biased pw2dn or ps2dn through 10 kohm stops a plain
      ngspice transient in the same way and runs without rs. ngspice reads the area in um2 but
      divides rs = 900e-12 by the same number, so the series resistance is about 30 pohm. The cell
      therefore holds copies of both models without rs, with the kit's other parameters and corner
      switches. They match the kit's capacitance (38.98 fF and 31.07 fF at 1 V reverse for 100 um2
      and 40 um) and forward current (2.445 uA at 0.6 V).
   2. With those copies, at 1.9 V the junction lifted the floating cascode_low to 1.97 V while
      tracking, across xpull_down (single-bootstrap ngspice deck, tt models). A 4 x 4 um MIM from
      cascode_low to vss holds it at 1.55 V.
   3. With that MIM, well_forward_v is -0.381 V at tt, -0.456 V at ss_cold and +0.016 V at ff_hot
      (during start-up, before the first clk edge) with 36 ns of tracking, and +0.024 V at ff 1.7 V
      85 C with 22 ns (``signoff sim`` of the sampling bench, ``--at vdd=1.7`` for the last).

Bootstrap device stress
   The first cell reached 2.01 V at ff_hot (Vgd of the bottom-plate reset as the plate dipped to
   -0.11 V, and Vgs of an input inverter of the track_top bootstrap when track_top undershot).
   Removing the bottom-plate hold let the plate dip to -0.5 V (2.29 V at tt). A pull-down cascode with
   its gate on vdd saw 3.21 - 1.15 = 2.06 V at ss_cold even in steady state, so the upper cascode now
   takes its gate from the boost capacitor's top and both cascodes sit in their own p-wells. Edge
   bumps on the internal track nodes then set the figure at ff_hot (1.97 to 2.21 V over five
   variants), and small MIM loads on those nodes brought it to 1.947 V in a single-bootstrap bench
   (plain ngspice runs). The sign-off run gives 1.958 V at ff_hot in the full sampling bench.
   The kit's p-well to deep n-well diode was left out of the netlist, because alone it stopped ngspice
   with a time step too small.

   With the deep n-well on boost_top and the cascode_low MIM, stress_v is 1.851 V at tt, 1.757 V at
   ss_cold, 1.948 V at ff_hot (Vgd of xbottom_reset) and 1.949 V at ff 1.9 V -20 C (Vgs of xinv1_n
   in the track_top bootstrap) with 36 ns of tracking, and 1.749 V at ff 1.7 V 85 C with 22 ns
   (``signoff sim`` of the sampling bench at each corner, ``--corner ff_hot --at temp=-20`` and
   ``--at vdd=1.7``). The margin at ff_hot is 2 mV.

Bootstrap stress on the drawn array
   On the extracted array gate_l carries 116 fF of wiring (46 fF of it to the vcm line beside it),
   against the 40 fF estimated. The bottom plate of the gate_l bootstrap then dipped further at the
   first rise of the gate, and stress_v reached 1.956 V at ff_hot (Vgd of xbottom_reset, ``signoff
   sim signoff/ottsar.toml sampling --corner ff_hot``, extracted array). xbottom_reset went from 10
   to 14 um. stress_v is now 1.891, 1.757 and 1.943 V at tt, ss_cold and ff_hot, and well_forward_v
   0.110, -0.455 and 0.017 V (same bench at each corner, extracted array). The forward bias at tt is
   on the dwell_low junction of the vinn bootstrap, whose input now also charges 1.45 pF of H
   bottom-plate wiring when tracking starts.

Bootstrap stress at the 1.9 V crossings
   make sweep on the drawn array (sweep/blocks.md, commit c784fec) found stress_v above the 1.95 V
   row at three crossings with a 1.9 V supply: 1.960 V at ff 1.9 V -20 C with the passives low and
   1.952 V at ff 1.9 V 85 C with them high (Vds of xreset_p in the vinp bootstrap), and 1.957 V at
   ss 1.9 V -20 C with the passives high (Vgs of xinv1_n in the track_top bootstrap). The locked
   corners stay within the row (1.943 V at ff_hot).

   1. Before the array was drawn the same bench gave 1.949 V at ff 1.9 V -20 C (Vgs of xinv1_n in
      the track_top bootstrap), with 1 mV to spare.
   2. The wider bottom-plate reset (14 um, above) moves the worst device to xreset_p, whose drain
      reset_gate is pulled below vss through the larger reset device as the plate falls.
   3. A 2 um xreset_n held reset_gate, but gave 1.946 V at ff_hot and 1.977 V at ff 1.9 V 85 C with
      the passives high (Vgs of xcharge in the track_top bootstrap, ``signoff sim sweep/crossings.toml
      sampling`` and ``signoff sim signoff/ottsar.toml sampling --corner ff_hot``). It was returned to
      1 um.

   The crossings stay listed in signoff/pending with these figures. Each of the three devices sits
   within 10 mV of the row on an edge bump, so the next step is a bootstrap whose internal edges are
   slowed or clamped as a whole rather than one device at a time.

Array gain read before the array settled
   At ss_cold on the extracted array the sampling bench gave 72.82 dB, with residues of -6.7 to
   7.8 LSB and an array gain of 1.021 mV/LSB against 1.294 mV/LSB at tt (``signoff sim`` of the
   sampling bench, extracted array). The gain came from the first state read 2.5 ns after drive,
   where the plates had not yet settled from the input to their first references, so every held
   sample was scaled wrongly. The codes now arrive 12 ns after the clk edge instead of 6 ns, and the
   gain is taken from the first state 1 ns before they arrive. The held samples give 89.53, 92.70
   and 87.46 dB at tt, ss_cold and ff_hot (same bench at each corner). The first state at 2.5 ns is
   still printed as sfdr_first_state_db (59.07, 38.91 and 60.11 dB).

vcm disturbance
   With a 20 kohm a side divider and 10 pF, vcm swung from 0.50 to 0.84 V in the sampling run, because
   the two vcm bootstraps drew about 1.8 pC a period through a bottom-plate hold that overlapped the
   input device. With the crowbar path cut to about 0.1 pC and a divider of about 5.6 kohm a side with
   10 pF of MIM and 40 pF of gate capacitance, vcm moves by 28.8 mV in the sampling run at tt and by
   2.1 mV between sampling instants. That divider took about 67 uA from the reference and has since
   moved to vdd (Reference current of the bias).

DAC driver
----------

Simulation cost
   The first dac_driver had a 16-transistor break-before-make cell for each of the 36 bottom plates,
   622 MOSFETs of about 1100 in the converter. One cell for each bit and select, with a NOR2, a NAND3
   that waits for the first PMOS gate to rise, and two inverters, serves two plates. The driver now has
   258 MOSFETs, and its step deck takes 3.6 CPU-minutes at tt against 10.4 for the old cell
   (``signoff sim`` of the dac_driver_step bench). The whole conversion bench still takes about 26
   CPU-minutes a corner on a loaded machine.

Overlap when up and dn clear with drive high
   The new cell relies on up and dn falling only after drive has fallen. The controller cleared them
   on the clk edge that ends a trial or abandons a conversion, while drive falls about 1 ns later
   through phases. Both reference switches of a plate were then on for 0.11 to 0.13 ns
   (dac_driver_step, every corner). Normal conversions showed no overlap. Those figures counted a
   switch as on from 0.35 V of gate drive against vdd or vss, but the PMOS's source sits at vrefp
   and the NMOS's at vrefn. Referred to each switch's own source, the overlap was still 0.048,
   0.041 and 0.047 ns at tt, ss_cold and ff_hot (``signoff sim`` of the dac_driver_step bench at
   each corner). The controller now holds up and dn until the next conversion starts, and the step
   deck ends its second conversion as a trial does. The overlap is 0 at every corner, and the
   break-before-make gap is 0.088, 0.114 and 0.070 ns (same runs). The controller testbench fails on
   any up or dn bit that falls while drive is high, and failed 53 times on the old controller.

Settling at ss_cold
   A bit 8 step settles to 0.25 LSB in 2.41 ns at tt and 1.81 ns at ff_hot but 3.47 ns at ss_cold,
   against 2.5 ns in the budget (3.57 ns with the first output sizes, 3.79 ns with the old cell).
   After the gates have swung, the rest is the time constant of the switches and the 100 ohm
   reference source. The ckb low phase of about 8 ns still covers it.

Linearity bench and model core
------------------------------

Model core speed in Icarus
   The first model core summed the 40 weights in a loop at every DAC step. Icarus spends about 2 us
   on a loop iteration, so the 25,600 conversions that find the 1023 transitions of one seed took 57 s
   of CPU (hand run of benches/linearity_tb.sv with ideal weights). The capacitance that each pattern
   of up or dn moves is now tabulated when the weights are read, and the same run takes 4 s.

Case on strings in Icarus
   A case statement on a string compiled into an operand width mismatch at run time, and every
   parameter name read as a repeat. The model looks names up with if chains.

Mismatch draws outside signoff
   The same seed gave other weights in a plain ngspice run than under signoff (unit spread 0.30 %
   against 0.41 % for seed 3), because signoff's .spiceinit selects the hsa compatibility mode. Hand
   estimates therefore start from the parameter files that a signoff run leaves in its run folders.

Model settling on the slowest group
   The step run steps each group in turn, bit 8 up and then bits 7 to 0 down, and times each to a
   share of its own step. With a share of e^-3 (5 %) the slowest group at ss_cold was group 3 at
   1.90 ns, because its step starts about 2 ns late and then falls with about 1 ns. Taken as dac_tau
   for every step, that constant left bit 8's 342 mV step 5.5 mV short at the latch edge of code 6,
   and the model's SNDR at ss_cold fell from 59.7 to 56.5 dB (dynamic bench at ss_cold). The share
   is now e^-4 (1.8 %), close to what group 3 still has at that latch edge, which gives 1.67 ns and
   58.6 dB (same bench and corner). One time constant cannot hold a group's delay, so the model
   still settles bit 8 more slowly than the array does. Group 3's switches and driver are where the
   time goes.
   The DNL of the same model then read 2.98 LSB and its INL 3.03 LSB at ss_cold (dynamic bench at
   ss_cold, model with block parameters), because a bit 8 step settled with group 3's constant is
   still millivolts short at the latch edge near every carry of bit 7. The model now takes each
   group's own constant (dac_tau8 to dac_tau0) for the step of that group, and group 8's for a
   change of drive.

Step run time
   With a step of every group the step run spans 104 ns instead of 26 ns and took 77 s of CPU at
   ss_cold with a 0.02 ns time step, which lengthens every bench that makes block runs, the
   conversion bench among them. With a 0.04 ns step it takes 35 s, and every group's time
   constant and the sampling offset agree to 1 ps and 0.1 uV (plain ngspice runs of the ss_cold
   step deck).

DAC array layout
----------------

Strips facing the next row's plates
   In the first drawing every row had the same orientation, and its tracks sat just under the cap
   zone. Extraction (``signoff extract signoff/dac_array.toml dac_array``) gave top-plate wiring of
   0.23 fF a unit for the 256-unit groups and up to 0.50 fF for the one-unit groups. The PH and NH
   groups also gained about 1.1 fF from strips facing the next row's plates. Odd rows are now flipped
   and paired cap to cap within one side, H with L. Vss metal4 sheets cover the track zones, and a
   vss track runs above each row's tracks.

Band next to the ring
   With those changes the weight error was 0.4653 LSB at tt on nh8 (``signoff sim
   signoff/dac_array.toml dac_weights --corner tt``, extracted). The band trunk nearest the array
   lay 0.8 um from ring units tied to the top plates, and gained 1.2 fF to its own top plate and
   1.3 fF to the other. A vss metal3 guard now separates each band from the array, and the row ends,
   which face top-plate ring units, are shared among the 256-, 128-, 64- and 32-unit groups in
   proportion. The error fell to 0.0342 LSB at tt.

Top-plate load of the sheets
   Moving the sheets from 0.6 to 1.0 um off the strips cut each top plate's wiring to vss from 308
   to 252 fF. The error became 0.0386 LSB at tt, 0.0312 at ss_cold and 0.0495 at ff_hot
   (``signoff run signoff/dac_array.toml``). A 1.2 um gap gave 233 fF and 0.0535 LSB at tt, and no
   sheets gave 119 fF and 0.9356 LSB at tt. Both were rejected. Each top plate therefore carries
   about 280 fF of fixed wiring, against the 100 fF first estimated.

Lost via cuts
   Contacts centred off the 5 nm grid came out 0.275 um wide, so Magic wrote no cut into the GDS
   and LVS found sources open in one bank. Contact centres now snap to the grid.

Settling of the bottom plates on the extracted array
   1. With the layout key in signoff/ottsar.toml the conversion bench at tt gave dc_error_lsb 2.54
      and fs_range_vpp 2.989, against 0.45 and 3.004 on the schematic (``signoff sim
      signoff/ottsar.toml conversion --corner tt``, extracted array, figures recomputed from its raw
      file because the bench still probed the schematic's bottom-plate node). The residue at each
      latch edge was still moving by several mV. The dac_driver_step bench on the extracted array gave
      settle8_ns 6.28 and settle0_ns 5.39, against 2.44 and 0.26 on the schematic. Every row then held
      every group in proportion, so each row carried a metal2 track for each of up to seven groups
      along its whole length, 0.14 um from the next. The extraction gave 3.5 pF of bottom-plate wiring
      for each half (828 fF on the 256-unit group, 360 fF on the 16-unit group and 78 fF on the
      one-unit group), mostly track-to-track coupling.
   2. A hand run of the same step deck with its bottom plates saved showed two slow parts. Every plate
      on a reference followed a 65 mV sag that recovered with about 1 ns, the 100 ohm source against
      the 10 pF of array and wiring on each reference. The 16-unit plate itself settled with about
      2 ns, its 2 um switch driving 386 fF. Scaling every switch with its plate's total capacitance in
      that deck moved settle8_ns only from 6.3 to 4.0 ns, so the wiring had to go. Wider track pitch
      (0.6 and 0.84 um, same extraction) cut the 16-unit group's wiring by 15 % and 19 % only.
   3. Whole rows now go to the 256-unit group (the row pairs nearest and farthest from the centre) and
      to the 128-unit group, and the remaining pair holds the 64-, 32-, 16- and 8-unit groups spread
      about the row centre, with the small groups next to the band in the row nearer the bank. A row
      carries one track, or up to seven in the two rest rows, spread over the track zone, and the
      strips from the tracks to the caps are 0.6 um wide instead of 1.4 um. Each row still has two
      ends facing the ring, so the 256- and 128-unit groups hold their share of the ends exactly.
      The wiring per half fell to 1.45 pF (415 fF on the 256-unit group, 149 fF on the 16-unit group,
      49 fF on the one-unit group). The largest weight error became 0.019 to 0.032 LSB (``signoff run
      signoff/dac_array.toml``), below the 0.031 to 0.050 LSB of the old placement. settle8_ns is
      4.07, 5.33 and 3.27 ns and settle0_ns 3.42, 4.55 and 2.79 ns at tt, ss_cold and ff_hot
      (``signoff sim signoff/ottsar.toml dac_driver_step``, extracted). The conversion bench then
      converted every level on an exact line at every corner (dc_error_lsb below 1e-12, ``signoff sim
      signoff/ottsar.toml conversion`` at tt, ss_cold and ff_hot, extracted), and signoff/ottsar.toml
      now simulates the extracted array in every bench.

Stale device cells in the layout build
   Magic loads a cell of the same name from build/layout/devices before the script paints it, so a
   rebuild after an edit of the unit cell kept the old strip beside the new one. The layout target now
   empties that folder first.

Group 1 beside the floating L dummy
   When the H groups of one and two units moved to vcm, their bank columns first followed the L
   dummy's in the order group 1, group 0, H dummy. The linearity bench at tt then read DNL up to
   0.259 LSB and INL up to 0.302 LSB over its 20 seeds, against 0.202 and 0.160 LSB for the
   previous array in the same bench, and a unit spread of 2.6 to 2.8 % against 0.44 to 0.63 %
   (``signoff sim signoff/ottsar.toml linearity --corner tt``, extracted), and the dynamic bench
   read an SNDR of 58.83 dB at tt. ph1 read 6.12 fF and nh1
   6.34 fF in every seed, 0.35 and 0.58 fF above their share, while dac_weights saw no such error
   (0.0248 LSB at tt). The block runs drive an H group from vrefn and leave the L dummy open, since
   it has no switch to the quiet vrefp, so the floating dummy passed the drive of the column beside
   it on to its top plate. In a conversion that dummy sits on vrefn, and the error existed only in
   the measurement. The H dummy's column now follows the L dummy's again, with groups 0 and 1 after
   it. A hand run of the same block-run deck on the new extraction gave 5.767 and 5.760 fF, the
   linearity bench read 0.198 and 0.181 LSB, and the dynamic bench 59.06 dB.

Full scale read from integer codes
   On the extracted array every level converted on an exact line, 66 codes apart, and fs_range_vpp
   read 2.9996 Vpp at every corner, below the 3.0 Vpp row. Sixteen integer codes over 2.9 V fix the
   gain only to about 0.15 %, so the figure followed the code quantisation rather than the
   converter. The conversion bench now reconstructs each level's held value, as the sampling bench
   does, from its final code less the residue over the array gain, and fits the full scale to those
   values. The figure from the codes alone is printed as fs_range_codes_vpp.
