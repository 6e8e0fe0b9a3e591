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

The design has no feedback amplifier and no self-biased block. The comparator's preamplifier is an
open-loop stage, and every bias current is mirrored from a branch set by the outside reference.

Block diagram
-------------

.. code-block:: text

    vinp, vinn --100R--+------------------------------+
                       v                              v
                 +-----------+ gate_p, gate_n  +-------------+ top_n, top_p +------------+ dec
                 | bootstrap |---------------->|  dac_array  |------------->| comparator |----+
                 | x2 on vin |  gate_l,gate_cm |  H+L, P+N   |              | preamp,    |    |
                 | x2 on vcm |---------------->|  switches   |              | StrongARM, |    v
                 +-----------+ vrefp, vrefn -->|             |              | SR latch   | +----------+
                       ^        (100R each)    +-------------+              +------------+ | sar_ctrl |
                       |                              ^ 74 switch gates          ^ ckb     | (System- |
    clk --100R--> +--------+ track_top, track  +------------+  up[8:0], dn[8:0]  |         | Verilog) |
                  | phases |------------------>| dac_driver |<-------------------+---------|          |
                  +--------+ drive             +------------+              +------------+ |          |
                       ^ track_req <---------------------------------------| delay_line |<-| ring_en, |
    bias: ibias to comparator and delay line, vcm to dac_array and bootstraps +------------+  | code[3:0]|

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
fixed, from the sign-off run of commit ac2ed45 unless a line names make sweep, whose six crossings
and two supply and temperature ends are in sweep/blocks.md and sweep/conversions.md. The view is
the transistors with the extracted DAC array (extracted), a block's schematic (schematic), or the
model with that corner's block parameters (model).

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
     - 3.006
     - 3.006
     - 3.006
     - Vpp
     - extracted, fitted to the held levels
   * - DC error after offset and gain fit, 16 levels
     -
     - 0.52
     - 0.59
     - LSB
     - extracted; max at tt 1.7 V -20 C (make sweep)
   * - DNL, 20 mismatch seeds
     -
     -
     - 0.20
     - LSB
     - model with extracted weights, tt
   * - INL, 20 mismatch seeds
     -
     -
     - 0.16
     - LSB
     - model with extracted weights, tt
   * - SNDR, -0.5 dBFS at 2.489 MHz
     - 57.7
     - 59.0
     - 59.7
     - dB
     - model; min at ff_hot, max at ss_cold
   * - SFDR, same tone
     - 82.2
     - 82.7
     - 83.1
     - dB
     - model
   * - ENOB, same tone
     - 9.29
     - 9.51
     - 9.62
     - bit
     - model
   * - SFDR of the held samples, 3.0 Vpp at 31/64 fs
     - 87.5
     - 89.5
     - 92.9
     - dB
     - extracted; min at ff_hot, max at ff 1.9 V 85 C passives high (make sweep)
   * - model against transistor codes, 16 levels
     -
     -
     - 1
     - LSB
     - model and extracted, every corner
   * - comparator noise at its input
     - 0.25
     - 0.32
     - 0.43
     - mV rms
     - schematic, .noise estimate; extremes at crossings (make sweep)
   * - comparator recovery from a 0.375 V step
     - 1.54
     - 2.07
     - 2.81
     - ns
     - schematic; extremes at crossings (make sweep)
   * - bit period at the chosen code
     - 15.6
     - 16.0
     - 16.2
     - ns
     - co-simulated search, corners and crossings
   * - conversions from reset to cal_done
     -
     - 9
     - 9
     -
     - extracted, every corner and crossing
   * - last decision to next sample
     - 36.1
     - 37.1
     -
     - ns
     - extracted; min at ff_hot
   * - power from supply and reference
     - 0.333
     - 0.423
     - 0.552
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
     - 1.891
     - 1.943
     - V
     - extracted, locked corners; 1.952 to 1.960 V at three 1.9 V crossings (make sweep)

Power
-----

The converter takes 0.423 mW at tt while converting (conversion bench, extracted). The block
benches of the same run give its parts.

.. list-table::
   :header-rows: 1
   :widths: 46 12 42

   * - part
     - uW
     - run
   * - bias, with the vcm divider on vdd
     - 153
     - delay_line bench, schematic
   * - comparator, clocked
     - 124
     - comparator bench, schematic
   * - delay line, running
     - 89
     - delay_line bench, schematic
   * - reference, DAC switching at 5 MS/s
     - 18
     - sampling bench, extracted
   * - DAC driver, phases and bootstraps
     - 39
     - the rest of the total

The delay line's figure is for a ring that runs all the time, while in a conversion it runs for about
80 % of each period, so the last line, taken by difference, is low by about 18 uW. The controller is
not in these figures, and the flow bench does not report its power.

Input range and overrange
-------------------------

The full scale is 3.0 x 512/508 = 3.024 Vpp, because the H dummy unit and the H groups of one and two
units sample VCM rather than the input. A 3.0 Vpp input therefore covers every code with the
reference at its nominal value and leaves about 12 mV at each end for the comparator's offset,
referred to the input. Inputs beyond the full scale convert to code 0 or 1023 without wrapping,
and valid stays high (logic bench, case model_overrange). Each input pin must stay between 0.15 V
and 1.65 V, where the bootstrapped switches keep every device voltage within 1.95 V.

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

* Noise. The comparator's noise is an estimate from .noise of the preamplifier over its bandwidth
  and of the latch over its integration window, referred through the preamplifier's gain. The
  model's SNDR rests on it and on kT/C computed from the extracted capacitance.
* Capacitor mismatch. DNL and INL come from the extracted weights drawn with the cap_mim_m3_1
  mismatch of the PDK's combined models, 0.47 %·um over the root of the unit area. The older
  ngspice model files of the PDK give 2.8 %·um, under which the 1.0 um unit would be too small (see
  the README's section on capacitor mismatch).
* Views. The DAC array is drawn and extracted with capacitance only. The bootstraps, phases,
  driver, comparator, delay line and bias are schematics with estimated junction areas, and the
  wire loads between blocks are estimates. The bootstrap's well junctions use copies of the PDK's
  diode models without their series resistance, with estimated areas.
* Controller. Its output delay in the co-simulation and the model is the slowest from ckb in the
  routed flow at ss 1.6 V 100 C. Its clk-launched outputs take up to 3.4 ns there, which only
  delays the start of a conversion. The flow's LVS does not run as installed, so the routed
  controller has no LVS.
* Crossings. At three 1.9 V crossings of process, temperature and passives the bootstraps reach
  1.952 to 1.960 V, above the 1.95 V that the design holds its devices to (sweep/blocks.md).

Plots
-----

.. figure:: spectrum.png

   Output spectrum of the model at tt, 4096 points, -0.5 dBFS at 2.489 MHz (dynamic bench, sign-off
   run of commit ac2ed45). The noise floor rests on the comparator's .noise estimate.

.. figure:: dnl_inl.png

   DNL and INL of the model with the extracted weights of mismatch seed 1 at tt (linearity bench,
   same run).

.. figure:: bit_period.png

   Bit period of the delay line against its code at the three corners (block runs of the dynamic
   bench, schematic, same run).

.. figure:: dac_array_layout.png

   The drawn DAC array: 32 rows of 64 units in a ring of dummies, the bottom-plate switch banks of
   the P side below and of the N side above, and the top-plate switches at the upper left.
