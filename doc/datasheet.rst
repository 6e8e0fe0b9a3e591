ottsar, 10-bit 5 MS/s range-scaled SAR ADC
==========================================

ottsar is a differential successive-approximation ADC for the column readout of image sensors, in
SKY130 with 1.8 V devices only. It converts a 3.0 Vpp differential input against an outside
reference of 0.75 V (1.5 Vpp differential) at 5 MS/s, one conversion per cycle of its master clock.

The input is sampled on the MSB half (H) of a split-MSB MIM array while the other half (L) samples
VCM, so the top plates move by half the input. This range scaling keeps the DAC, the comparator and
the reference well inside the supply while the input spans twice the reference. Comparator noise
then counts double at the input. The converter also sets its own bit-clock delay at power-up, by a
binary search over the 4-bit trim of its delay line, so no thick-oxide part and no trim on a tester
is needed.

The design has no feedback amplifier and no self-biased block. The comparator is dynamic and draws
no static current: a floating-inverter preamplifier, powered from a reservoir capacitor that is
charged while ckb is low, integrates the input ahead of a StrongARM latch and an SR latch. The
delay line's starving current is the sum of a branch from vdd and a branch set by vrefp on a
gate.

Block diagram
-------------

.. code-block:: text

    vinp, vinn --100R--+------------------------------+
                       v                              v
                 +-----------+ gate_p, gate_n  +-------------+ top_n, top_p +------------+ dec
                 | bootstrap |---------------->|  dac_array  |------------->| comparator |----+
                 | x2 on vin |  gate_l,gate_cm |  H+L, P+N   |              | FIA preamp,|    |
                 | x2 on vcm |---------------->|  switches   |              | StrongARM, |    v
                 +-----------+ vrefp, vrefn -->|             |              | SR latch   | +----------+
                       ^        (100R each)    +-------------+              +------------+ | sar_ctrl |
                       |                              ^ 74 switch gates          ^ ckb     | (System- |
    clk --100R--> +--------+ track_top, track  +------------+  up[8:0], dn[8:0]  |         | Verilog) |
                  | phases |------------------>| dac_driver |<-------------------+---------|          |
                  +--------+ drive             +------------+              +------------+ |          |
                       ^ track_req <---------------------------------------| delay_line |<-| ring_en, |
    bias: ibias to the delay line, vcm to dac_array and bootstraps            +------------+  | code[3:0]|

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - pin
     - dir
     - width
     - function
   * - vinp, vinn
     - in
     - 1 each
     - differential input, 0.15 V to 1.65 V each about a 0.9 V common mode
   * - vrefp, vrefn
     - in
     - 1 each
     - reference, 1.275 V and 0.525 V; the converter draws no DC current from them
   * - clk
     - in
     - 1
     - master clock, 5 MHz; its rising edge is the sampling instant
   * - rst_n
     - in
     - 1
     - reset, active low, asynchronous assert; its release starts the delay search
   * - data
     - out
     - 10
     - offset-binary result, changes on the rising edge of clk after the conversion
   * - valid
     - out
     - 1
     - data holds a finished conversion; low for an abandoned one and before cal_done
   * - cal_done
     - out
     - 1
     - the delay search has finished
   * - vdd, vss
     - supply
     - 1 each
     - 1.7 V to 1.9 V

The analog macro (cells/ottsar.spice) and the controller (rtl/sar_ctrl.sv) meet at ckb, dec,
up[8:0], dn[8:0], ring_en, track_req and code[3:0], which stay inside the IP.

Timing
------

A conversion starts on the rising edge of clk. The top-plate switches open first and fix the
charge on the top plates, the input and VCM switches then open, and drive sends the H plates to
vrefp and the L plates to vrefn. The delay line runs while ring_en and drive are high. ckb first
rises half a bit period after drive and is then high for about a third of each bit, from the fall
of the ring's output until a tap five stages behind it follows, so the high time follows the bit
period at every code. On each rising edge of ckb the comparator decides, and on each falling edge
the controller registers the decision and moves one group of each side (up or dn), so the DAC
settles during the longer low time. A stop by ring_en or drive while ckb is high lets the pulse
finish, and a stop while it is low gives no further pulse. After the tenth decision the controller lowers ring_en and
raises track_req, drive falls and the array tracks the input until the next rising edge of clk.
data and valid change on that edge. A conversion still running at the next edge is abandoned: its
data is flagged invalid and that period is spent tracking.

At power-up the controller converts once at code 0, then tries codes 8, 4, 2 and 1 in turn, one
trial conversion and one read period each. A code passes when the twelfth falling edge of ckb
comes before the next clk edge, and each bit is kept when its code passes, so the search ends with
the slowest code that fits. cal_done rises 9 conversions after reset, and valid only rises after it.

Electrical characteristics
--------------------------

Figures are over the three sign-off corners, tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, passives
high) and ff_hot (1.9 V, 85 C, passives low), with the reference and the 0.9 V input common mode
fixed, from the sign-off run of `.ci/run` on a clean clone of commit 9ae31d8 unless a line names
make sweep, whose records are in sweep/blocks.md and sweep/conversions.md. The view is the
transistors with the extracted DAC array (extracted), a block's schematic (schematic), or the model
with that corner's block parameters (model).

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 31

   * - parameter
     - min
     - typ
     - max
     - unit
     - view and condition
   * - resolution
     -
     - 10
     -
     - bit
     -
   * - conversion rate
     -
     - 5
     -
     - MS/s
     - one conversion per clk period
   * - full scale at the pins
     - 3.024
     - 3.024
     - 3.024
     - Vpp
     - extracted, fitted to the held levels; 3.0 x 512/508 by design
   * - margin of the full scale beyond +-1.5 V, worse end
     - 10.17
     - 10.48
     -
     - mV
     - extracted; the comparator's offset is held to the same 10 mV at tt
   * - DC error after offset and gain fit, 16 levels
     -
     - 0.29
     - 0.64
     - LSB
     - extracted
   * - DNL, 20 mismatch seeds
     -
     -
     - 0.198
     - LSB
     - model with extracted weights, tt
   * - INL, 20 mismatch seeds
     -
     -
     - 0.181
     - LSB
     - model with extracted weights, tt
   * - DNL / INL with each corner's timing, nominal weights
     -
     - 0.108 / 0.108
     - 0.135 / 0.137
     - LSB
     - model; max at ff_hot
   * - SNDR, -0.5 dBFS at 2.489 MHz
     - 59.26
     - 60.04
     - 60.36
     - dB
     - model; min at ff_hot, max at ss_cold
   * - SFDR, same tone
     - 83.49
     - 84.27
     - 84.27
     - dB
     - model
   * - ENOB, same tone
     - 9.55
     - 9.68
     - 9.74
     - bit
     - model
   * - SFDR of the held samples, 3.0 Vpp at 31/64 fs
     - 88.0
     - 91.2
     - 92.1
     - dB
     - extracted
   * - model against transistor codes, 16 levels
     -
     -
     - 1
     - LSB
     - model and extracted, every corner
   * - comparator noise at its input
     - 0.194
     - 0.221
     - 0.277
     - mV rms
     - schematic, .noise estimate; min at ss_cold, max at ff_hot
   * - comparator offset at the converter input, 20 mismatch seeds
     -
     - 3.5 (sigma)
     - 6.56
     - mV
     - schematic, tt only; larger at ff_hot, where the worst samples use up the full scale's margin
   * - comparator decision time at a 0.1 LSB input
     - 1.58
     - 2.06
     - 3.11
     - ns
     - schematic; from ckb rising to dec
   * - comparator energy per decision, 0.25 LSB / 100 mV
     - 291 / 287
     - 345 / 333
     - 456 / 401
     - fJ
     - schematic; min at ss_cold, max at ff_hot
   * - comparator kickback on the top plates at the latch edge
     - 0.23
     - 0.35
     - 0.61
     - LSB
     - schematic
   * - comparator recovery from a 0.375 V step
     - 0.53
     - 0.53
     - 0.62
     - ns
     - schematic; max at ss_cold and 85 C
   * - bit period at the chosen code, shortest high plus low
     - 16.17
     - 16.19
     - 16.25
     - ns
     - extracted; min at ss_cold, max at ff_hot
   * - ckb high / low at the chosen code, shortest
     - 5.79 / 10.09
     - 5.88 / 10.31
     -
     - ns
     - extracted
   * - ckb high time less decision and setup for dec
     - 1.47
     - 2.33
     -
     - ns
     - extracted, with the comparator's block run and the 1.5 ns setup budget
   * - worst group's step from its settled value at its latch edge
     -
     - 0.32
     - 10.4
     - LSB
     - extracted; above the 0.25 LSB row, listed as open
   * - conversions from reset to cal_done
     -
     - 9
     - 9
     -
     - extracted, every corner
   * - last decision to next sample
     - 36.6
     - 37.3
     -
     - ns
     - extracted; 37.6 ns with the code of the other end of supply and temperature (make sweep)
   * - power from supply and reference
     - 0.234
     - 0.294
     - 0.391
     - mW
     - extracted; ss_cold, tt, ff_hot
   * - DC current from the reference
     -
     - 0
     -
     - uA
     - by design: vcm comes from vdd and the bias reads vrefp on a gate
   * - largest bootstrap device voltage
     -
     - 1.860
     - 1.943
     - V
     - extracted, locked corners; above 1.95 V at 1.9 V crossings of each process with temperature,
       1.952 to 1.960 V at the three of make sweep (with the previous comparator)

Power
-----

The converter takes 0.294 mW at tt while converting (conversion bench, extracted), against
0.423 mW with the static preamplifier. The block benches of the same run give its parts.

.. list-table::
   :header-rows: 1
   :widths: 46 12 42

   * - part
     - uW
     - run
   * - bias, with the vcm divider on vdd
     - 134
     - delay_line bench, schematic
   * - comparator, 11 decisions a conversion at 5 MS/s
     - 19.0
     - comparator bench, schematic, 345 fJ a decision at a 0.25 LSB input
   * - delay line, running
     - 89
     - delay_line bench, schematic
   * - reference, DAC switching, driver, phases and bootstraps
     - 52
     - the rest of the total

The delay line's figure is for a ring that runs all the time, while in a conversion it runs for
about 80 % of each period, so the last line, taken by difference, is low by about 18 uW. The
controller is not in these figures, and the flow bench does not report its power. The comparator
takes 16.0 uW at ss_cold and 25.1 uW at ff_hot.

Input range and overrange
-------------------------

The full scale is 3.0 x 512/508 = 3.024 Vpp, because the H dummy unit and the H groups of one and two
units sample VCM rather than the input. With the comparator's nominal offset, a 3.0 Vpp input covers
every code with the reference at its nominal value and leaves about 12 mV at each end for the
comparator's offset, referred to the input. Over 20 mismatch seeds at tt the comparator's offset is
at most 6.56 mV at the input (1.45 mV sigma at the comparator, with an array gain of 0.417), and
the full scale clears 1.5 V by at least 10.17 mV at each end in the conversion bench. A project
row holds each to 10 mV. The offset row runs at tt only. At ff_hot the offset is larger, and on
its worst mismatch samples it uses up the margin, so a 3.0 Vpp input can reach code 0 or 1023
before its end there. Inputs beyond the full scale convert to code 0 or 1023 without wrapping, and
valid stays high (logic bench, case model_overrange; conversion bench, levels of +-1.6 V). Each
input pin must stay between 0.15 V and 1.65 V, where the bootstrapped switches keep every device
voltage within 1.95 V at the sign-off corners. At a 1.9 V supply several crossings of process and
temperature exceed it (see the limits of the evidence).

Using the model
---------------

model/ottsar_model.sv is a real-number model of the analog part around the unchanged controller,
for chip simulations in Icarus or any simulator that takes SystemVerilog reals. It has the ports
clk, rst_n, vinp, vinn (real), data, valid, code and cal_done, and reads its parameters from a text
file given by the plusarg ``+ottsar_model_parameters=FILE``, one ``name value`` a line. The benches
write that file from block runs at one corner (scripts/model_parameters.py), and the simulation stops
on a missing, repeated, unknown or garbled entry.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - parameter
     - unit
     - source at each corner
   * - ph8 to nl0, ph_dummy to nl_dummy
     - F
     - the 40 group capacitances to the top plates, AC runs on the extracted array
   * - parasitic_p, parasitic_n
     - F
     - the rest of each top plate's capacitance, same runs
   * - comparator_offset, comparator_noise
     - V
     - offset search and the .noise estimate of the comparator bench's deck
   * - comparator_recovery
     - s
     - recovery from a 0.375 V step, same deck
   * - comparator_decision
     - s
     - time from the rising edge of ckb to dec at a 0.1 LSB input, same deck
   * - ckb_high0 to ckb_high15, ckb_low0 to ckb_low15
     - s
     - the delay line's ckb high and low time at each code
   * - clk_to_drive, track_req_to_drive
     - s
     - the phases' delay from clk rising to drive rising and from track_req rising to drive
       falling, with the loads of the top level
   * - dac_tau8 to dac_tau0, sampling_offset
     - s, V
     - the time constant of a step of each group (bit 8 down to bit 0) of the extracted array with
       its driver, timed to 2 % of its own step, and the top-plate offset that sampling leaves
   * - temperature
     - C
     - the corner's, for the array's kT/C

The model samples both inputs at each rising edge of clk, draws kT/C on each top plate from its
whole capacitance, and conserves charge on the top plates as the controller moves up and dn, which
reach the DAC 2.3 ns after the controller sets them (the routed controller's slowest delay). Each
decision sees the DAC's step settled with the time constant of the group that moved, followed by
the preamplifier with its recovery, plus the comparator's offset and a seeded normal draw of its
noise, and reaches the controller's registers comparator_decision plus the 1.5 ns setup budget for
dec after the rising edge of ckb, so that a decision too late in the pulse leaves the previous one
registered. drive rises clk_to_drive after
the clk edge that starts a conversion and falls track_req_to_drive after track_req. The bit clock
first rises half a bit after drive and then gives the high and low time of the current code, so the
start-up search runs as in silicon. ``+ottsar_model_seed=N`` sets the noise
seed and ``+ottsar_model_noise=0`` turns every noise source off. The comparator noise is an estimate
from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient.

Limits of the evidence
----------------------

* Noise. The comparator's noise is an estimate from .noise at the operating point half-way
  through integration, frozen with sources, referred to the input over the integration window,
  plus the latch referred through the preamplifier's gain. The model's SNDR rests on it and on
  kT/C computed from the extracted capacitance.
* Offset. The comparator's offset comes from 20 mismatch seeds of its block deck at tt. At ff_hot
  it is larger (see the input range). Every other bench runs without mismatch, so the conversion
  figures carry no comparator offset.
* Settling. The worst group's step is further than 0.25 LSB from its settled value at its latch
  edge at every corner (listed as open in signoff/pending). The comparator also kicks the top
  plates while ckb is high, and about 1.9 mV of an 8 mV kick stays after ckb falls at tt. Both are in
  the DC error and the model agreement above, but no bench isolates the kick yet.
* Start-up. The preamplifier's output common mode has no DC path and takes some ten decisions to
  reach about 0.8 V after power-up. The warm-up conversion and the search cover them, and the
  comparator benches start from that state.
* Capacitor mismatch. DNL and INL come from the extracted weights drawn with the cap_mim_m3_1
  mismatch of the PDK's combined models, 0.47 %·um over the root of the unit area. The older
  ngspice model files of the PDK give 2.8 %·um, under which the 1.0 um unit would be too small (see
  the README's section on capacitor mismatch).
* Views. The DAC array is drawn and extracted with capacitance only. The bootstraps, phases,
  driver, comparator, delay line and bias are schematics with estimated junction areas, and the
  wire loads between blocks are estimates. The bootstrap's well junctions use copies of the PDK's
  diode models without their series resistance, with estimated areas.
* Controller. Its constraints describe ckb by its shortest high and low times at the chosen code
  (5.85 and 10.15 ns) and dec by the comparator's decision times (3.15 ns latest, 1.2 ns
  earliest). Its outputs take at most 2.3 ns from ckb, which the co-simulation and the model use,
  and dec must arrive 1.40 ns before ckb falls, inside the 1.5 ns that the co-simulation's dec
  bridge and the model add to every decision. Its clk-launched outputs take up to 3.7 ns at
  ss 1.6 V 100 C, which only delays the start of a conversion. These flow figures come from the
  run of commit 55f6f59. The flow's LVS does not run as installed, so the routed
  controller has no LVS.
* Crossings. At 1.9 V crossings of each process with temperature the bootstraps exceed the 1.95 V
  that the design holds its devices to, 1.952 to 1.960 V at the three of make sweep
  (sweep/blocks.md). The block benches of make sweep ran with the previous comparator and array.

Plots
-----

.. figure:: spectrum.png

   Output spectrum of the model at tt, 4096 points, -0.5 dBFS at 2.489 MHz (dynamic bench, sign-off
   run of commit 9ae31d8). The noise floor rests on the comparator's .noise estimate.

.. figure:: dnl_inl.png

   DNL and INL of the model with the extracted weights of mismatch seed 1 at tt (linearity bench,
   same run).

.. figure:: comparator.png

   Energy per decision and decision time of the comparator against its input difference at tt
   (comparator bench, schematic, same run).

.. figure:: bit_period.png

   Bit period of the delay line against its code at the three corners (block runs of the dynamic
   bench, schematic, same run).

.. figure:: dac_array_layout.png

   The drawn DAC array: 32 rows of 64 units in a ring of dummies, the bottom-plate switch banks of
   the P side below and of the N side above, and the top-plate switches at the upper left.
