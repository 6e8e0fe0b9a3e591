Design failures
===============

Each failure met while designing is kept here with its cause and its fix. Figures name the run that
made them. All runs so far are schematic runs with nominal devices unless a line says otherwise.

Comparator
----------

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

Controller co-simulation
------------------------

Wide output port through ivlng
   The Icarus co-simulation library of ngspice did not pass a 36-bit output port: bits 4 to 31 hung
   the run and bits above 32 arrived wrong. The wrapper now has two output ports, of 32 and 4 bits,
   which d_cosim joins in declaration order.

Unknown state at the bridges
   An adc_bridge with a band between in_low and in_high hands Icarus an unknown state on every edge,
   and 0 to x to 1 makes two posedges. The bridges use one threshold at vdd/2.
