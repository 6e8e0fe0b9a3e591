# ottsar

ottsar is a 10-bit, 5 MS/s differential SAR ADC for image-sensor column readout in SKY130, built from
1.8 V devices only. It converts a 3.0 Vpp differential input (each pin 0.15 V to 1.65 V about 0.9 V)
against an outside reference of 0.75 V (VREFP 1.275 V, VREFN 0.525 V). Range scaling makes the wide
input possible: each side samples its input on the MSB half (H) of a split-MSB MIM array while the
other half (L) samples VCM, half the supply, so the top plates move by half the input and the DAC and
the comparator work within about VREFN to VREFP. One LSB is 2.95 mV at the input (3.024 Vpp over
1024 codes) and about 1.25 mV at the comparator, since the top plates carry about 0.42 of the input.
The comparator benches count a round 1.465 mV, half of 2.93 mV. A delay line paces the bit clock, and the controller chooses its delay code at power-up.

```
 vinp, vinn --100R--+------------------------------+
                    v                              v
              +-----------+ gate_p, gate_n  +-------------+ top_n -> inp +------------+ dec
              | bootstrap |---------------->|  dac_array  | top_p -> inn | comparator |-----+
              | x2 on vin |  gate_l,gate_cm |  H+L, P+N   |------------->| FIA preamp,|     |
              | x2 on vcm |---------------->|  switches   |              | StrongARM, |     v
              +-----------+ vrefp, vrefn -->|             |              | SR latch   | +----------+
                    ^        (100R each)    +-------------+              +------------+ | sar_ctrl |
                    |                              ^ 74 switch gates          ^ ckb     | (SV, co- |
 clk --100R--> +--------+ track_top, track  +------------+  up[8:0], dn[8:0]  |         | simulated|
               | phases |------------------>| dac_driver |<-------------------+---------|  on     |
               +--------+ drive             +------------+              +------------+  | Icarus) |
                    ^ track_req <---------------------------------------| delay_line |<-| ring_en, |
 bias: ibias to the delay line, vcm to dac_array and bootstraps            +------------+  | code[3:0]|
```

## Results

The comparator is a floating-inverter preamplifier (FIA) ahead of a StrongARM latch and an SR latch,
after the FIA-based comparator of "An 11-bit Cryo-CMOS SAR ADC Using Energy-Scalable Comparator for
Image Sensors in Space Telescope" (title in translation, Section II). While ckb is low a 5 um x 5 um
MIM reservoir charges from vdd and vss and the preamplifier's outputs are reset. On ckb rising the
reservoir floats and powers an LVT inverter pair on inp and inn, whose outputs integrate the
difference, and the StrongARM fires about 1 ns later from a delayed copy of ckb. The comparator has
no static current and no bias pin. The input-difference tracking trigger of Section III was not
built: the latch already fires at a fixed delay well inside the pulse, and the energy per decision
moves by less than 10 % between a 0.25 LSB and a 100 mV input. ckb is high for about a third of
each bit, from the NOR of two ring taps five stages apart, so that the DAC settles during the
longer low time.

Every bench of `signoff/ottsar.toml` simulates the DAC array as extracted from its layout
(capacitance only), with the other blocks as schematics. The figures come from the sign-off run of
`.ci/run` on a clean clone (`signoff run signoff/ottsar.toml` in `make test`, commit 9ae31d8,
2026-12-20), except the controller's flow row, which comes from the run of commit 55f6f59
(2026-12-21) on the present constraints. That later run's report holds the same figure for every
other row. In it signoff/ottsar.toml ended SIGNOFF OPEN, with the settling row and the comparator
fault failing, both listed in signoff/pending, and signoff/dac_array.toml SIGNOFF PASS. The view of
each row is given in its text: transistors on the extracted array, a block's schematic, or the
model. doc/datasheet.rst gives the same figures as a reference manual.

| figure | tt | ss_cold | ff_hot | limit | state |
|---|---|---|---|---|---|
| DC error after offset and gain fit, 16 levels, transistors (LSB) | 0.29 | 0.64 | 0.29 | 1 at tt, 2 | met |
| full scale at the pins from the held levels, transistors (Vpp) | 3.024 | 3.024 | 3.024 | at least 3.0 | met |
| margin of the full scale beyond +-1.5 V at the worse end, transistors (mV) | 10.48 | 10.74 | 10.17 | at least 10 | met |
| codes of +1.6 V / -1.6 V, beyond the full scale, transistors | 1023 / 0 | 1023 / 0 | 1023 / 0 | 1023 / 0 | met |
| conversions from reset until the search ends, transistors | 9 | 9 | 9 | 12 | met |
| delay code chosen by the search | 9 | 6 | 10 | | |
| last decision to next sample, transistors (ns) | 37.3 | 36.6 | 36.8 | at least 10 | met |
| shortest ckb high / low time in the conversions, transistors (ns) | 5.88 / 10.31 | 6.08 / 10.09 | 5.79 / 10.45 | | |
| ckb high less the decision at 0.1 LSB and the 1.5 ns setup for dec, transistors and comparator block run (ns) | 2.33 | 1.47 | 2.71 | at least 0 | met |
| worst group's step from its settled value at its latch edge, transistors (LSB) | 0.32 (bit 8) | 10.4 (group 3) | 1.27 (group 6) | 0.25 | open |
| power from supply and reference, transistors (mW) | 0.294 | 0.234 | 0.391 | 0.6 at tt | met |
| largest code difference between model and transistors on the 16 levels (LSB) | 1 | 1 | 0 | 1 | met |
| top-plate difference over input after sampling, transistors | -0.424 | -0.438 | -0.408 | about -0.5 | range scaling |
| SFDR of the held samples, 3.0 Vpp at 31/64 fs, 36 ns of tracking, transistors (dB) | 91.2 | 92.1 | 88.0 | at least 66 | met |
| largest bootstrap device voltage, transistors (V) | 1.860 | 1.757 | 1.943 | 1.95 | met |
| largest forward bias of a bootstrap well junction, transistors (V) | -0.380 | -0.457 | 0.017 | 0.3 | met |
| comparator noise at its input, .noise estimate, schematic (mV rms) | 0.221 | 0.194 | 0.277 | 0.5 | met |
| comparator offset at the converter input, worst of 20 mismatch seeds, schematic (mV) | 6.56 | | | 10 | met at tt; at ff_hot the worst samples use up the margin |
| comparator decision time at a 0.1 LSB input, schematic (ns) | 2.06 | 3.11 | 1.58 | | |
| comparator energy per decision at 0.25 LSB / 100 mV, schematic (fJ) | 345 / 333 | 291 / 287 | 456 / 401 | | |
| comparator power at 5 MS/s, 11 decisions a conversion, schematic (uW) | 19.0 | 16.0 | 25.1 | | |
| comparator kickback on the top plates at the latch edge, schematic (LSB) | 0.35 | 0.23 | 0.61 | | |
| comparator recovery from a 0.375 V step, schematic (ns) | 0.53 | 0.56 | 0.56 | 3 | met |
| comparator recovery at ss_cold and 85 C, schematic (ns) | | 0.62 | | 3 | met |
| T_bit at code 0 / code 15, schematic (ns) | 9.49 / 20.78 | 11.76 / 23.43 | 8.49 / 20.21 | at most 13 / at least 19 | met |
| DAC driver break-before-make gap / overlap at the end of a trial, extracted array (ns) | 0.097 / 0 | 0.126 / 0 | 0.083 / 0 | at least 0 / 0 | met |
| SNDR, -0.5 dBFS at 2.489 MHz, model with block parameters (dB) | 60.04 | 60.36 | 59.26 | at least 56, stretch 59 | met, stretch met |
| SFDR / ENOB, same runs, model | 84.3 dB / 9.68 | 83.5 dB / 9.74 | 83.7 dB / 9.55 | | |
| DNL / INL with the corner's timing and nominal extracted weights, noise off, model (LSB) | 0.108 / 0.108 | 0.097 / 0.113 | 0.135 / 0.137 | 0.25 / 0.25 | met |
| largest DNL / INL over 20 mismatch seeds, model with extracted weights (LSB) | 0.198 / 0.181 | | | 0.5 / 1 | met |
| logic bench failures / unknown outputs after reset, Icarus | 0 / 0 | | | 0 / 0 | met |
| controller after the stock flow: violations, setup and hold slack, setup for dec, at slow and fast with 5 % derate | 0, 0.063 ns, 0.118 ns, 1.40 ns | | | 0, at least 0, at least 0, at most 1.5 ns | met |

The DAC array is signed off on its own by `signoff run signoff/dac_array.toml` in the same run: DRC
clean in the KLayout deck and in Magic's full rules, LVS matched, and a largest systematic bit-weight
error of 0.019 to 0.032 LSB over the three corners (extracted, capacitance only; limit 0.06). Its area is
65,426 um2. Whole rows hold the 256- and 128-unit groups, and one row pair of each half holds the
smaller groups, so that a row carries one bottom-plate track rather than one for every group. Each
half then carries 1.45 pF of bottom-plate wiring. The H dummy and the H groups of one and two units
sample vcm, so the input sees 508 units against the 512 that the DAC steps span, and the full scale
is 3.0 x 512/508 = 3.024 Vpp by design, about 12 mV beyond 1.5 V at each end. The comparator's
offset over 20 mismatch seeds, referred to the input, and the full scale's margin at each end are
held to the same 10 mV by two rows, the offset at tt only; at ff_hot its worst samples use up the
margin. Of the planted faults in tests/faults/, that run caught the
layout faults by LVS and dnl, the delay-line trim fault by delay_monotonic and the controller fault
by logic_bench. The comparator fault, a reservoir drawn at a fifth of its area, took the model's
SNDR to 55.84 dB at tt and 51.85 dB at ff_hot, but at ss_cold the starved comparator decides a
0.25 LSB input the wrong way, its bench cannot time its noise windows and sndr has no value there,
so it did not count as caught. It stands in signoff/pending until a milder slip is chosen
(doc/failures.rst, planted fault at ss_cold).

One row is open. The settling row holds every group's step to 0.25 LSB of its settled value at the
latch edge that decides on it, the settled value extrapolated from the three samples 1 ns apart
before that edge. Bit 8 meets it at ss_cold, where the design review found it 0.41 LSB short with
the old half-bit pulse (R4-1), but at ss_cold the 8-unit group's step turns back by about 1.6 mV some 4.5 ns after it
starts and is still moving at its latch edge, and at ff_hot and tt the larger groups read above the
row. Its switches and driver are the next place to work (doc/failures.rst, settling of every
group). The FIA also kicks the top plates by about 8 mV while ckb is high and leaves about 1.9 mV
of it after ckb falls, which the DC error and the model agreement below include but no bench yet
isolates.

The first-state reading of the sampling network, taken 2.5 ns after drive with the array at its first
test state, is printed as a diagnostic (sfdr_first_state_db), because the conversion decides near
balance, where the nonlinear charge of the comparator's input pair and the top-plate switch junctions
has returned, and because the array has not yet settled from the input at that instant
(doc/failures.rst, SFDR of the held samples). The conversion bench shows range scaling at work: at
each sampling edge the H bottom plate sits within a few uV of vinp and the L bottom plate of vcm,
and after drive the top-plate difference is about -0.42 times the input, which is -1/2 less the
top-plate parasitic of the extracted array and the comparator's input capacitance. The full scale
is fitted to each level's held value, its final code less the residue over the array gain, because
sixteen integer codes fix the gain only to about 0.15 % (fs_range_codes_vpp prints that coarser
figure). Two levels at +-1.6 V, beyond the full scale, convert to 1023 and 0 and stay out of the
fits.

`.ci/run` on a clean clone of commit 55f6f59, with nothing beside it and an empty HOME, exited 0
after 57.4 minutes of wall time on 8 cores that no other run shared. Under `/usr/bin/time -v` it
took 364 CPU-minutes (360.1 user and 4.0 system), and its conversion bench took 48 to 50 minutes of
wall time a corner. A 2-core machine would need at least 182 minutes, beyond the 120 minutes that CI
allows, so the run time stands in signoff/pending. Its flow bench, on constraints that give dec
3.15 ns to cover the 3.11 ns decision at ss_cold, gave the flow row of the table and up to 3.66 ns
from clk to an output.

`make sweep` ran its block benches outside CI on the array drawn before the vcm groups, with the
comparator's static preamplifier. At the six crossings of sweep/blocks.md (commit c784fec) every
block bench met its rows except bootstrap_stress at three crossings with a 1.9 V supply, 1.952 to
1.960 V against 1.95 V, which stands listed in `signoff/pending` after three recorded attempts
(doc/failures.rst). The conversions of sweep/conversions.md were run again on this design (commit
135697f): the delay searches at tt 1.9 V 85 C and tt 1.7 V -20 C both chose code 8, so each end
converts with the other's code, with DC errors of 0.29 LSB and at least 37.6 ns from the last
decision to the next sample. The sampling bench tracks for 36 ns, inside both that and the 36.56 ns
of the locked corners. That record's settle_error_lsb comes from the first version of the settling
figure, which read the settled value after the comparator's kickback.

## Capacitor mismatch

The DNL and INL figures rest on the cap_mim_m3_1 mismatch of the PDK's combined models
($PDK_ROOT/sky130A/libs.tech/combined), which signoff simulates: 0.47 %·um over the root of the unit
area. On the extracted array the linearity bench reads a unit spread of 0.44 % to 0.66 % over its 20
seeds, against 0.41 % expected for the 1.0 um unit, whose edge grows by 0.15 um in the model, because
the group errors also hold the array's systematic weight errors. The older model files under
libs.tech/ngspice give 2.8 %·um. Scaling the group errors of the same 20 seeds by 2.8/0.47 in the
model (`benches/linearity.py --parameters FILE --mismatch-scale 5.96`, on the parameter files of the
sign-off run) gives DNL from 0.40 to 1.00 LSB, above 0.5 LSB on 17 of the 20 draws, and INL from 0.37
to 0.95 LSB. That is an estimate that also scales the systematic part, not a simulation with the older
models. Under the older figure the array would need units of about 3.3 um.

## Use

The project needs the `signoff` command of this machine, which runs every bench at the corners of the
specification and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

It also needs ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog 13, Magic,
Netgen and KLayout, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (Yosys with read_slang),
Python 3 with NumPy and pytest, and the sky130A PDK under `$PDK_ROOT`. `make plots` also needs
matplotlib (requirements-doc.txt).

| command | what it does |
|---|---|
| `make` | builds the controller and the array layout, converts the 16 DC levels at tt, then prints the codes |
| `make layout` | draws the DAC array in Magic into build/layout/dac_array.gds |
| `make model` | compiles the model with its linearity testbench |
| `make test` | what CI runs: unit tests, the controller testbench, `signoff run` on every configuration in `signoff/`, then the pending list |
| `make plots` | outside CI: the datasheet's plots in doc/ from the run folders of the last `make test` |
| `make sweep` | outside CI: the block benches at six crossings of process, supply, temperature and passives, and the delay search at the two ends of supply and temperature, written to sweep/blocks.md and sweep/conversions.md |

`.ci/run` installs what is missing and calls `make test`. `signoff run signoff/dac_array.toml` signs
the drawn array off as an analog block: DRC, LVS and the largest bit-weight error of the extracted
array. signoff/ottsar.toml simulates that extracted array in every bench.

## Layout of the tree

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `ottsar.spice` (wiring, with estimated loads on the timing nets) |
| layout/ | the Magic script that draws the DAC array, and its make rules |
| rtl/ | the controller `sar_ctrl.sv` and its co-simulation wrapper |
| model/ | the real-number model around the unchanged controller |
| flow/ | the stock OpenROAD flow's configuration and constraints for the controller, and its command bench |
| benches/ | ngspice decks, the command benches (conversion, linearity, dynamic, logic) and their testbenches, and the co-simulation include |
| scripts/ | measurement code (raw-file reader, fit and edge figures, FFT, device stress, weights), block runs and model parameters, deck generators, make sweep, the plots |
| tests/ | pytest tests of the measurement code, the controller testbench, faults/ for the planted faults |
| signoff/ | the locked limits, the configurations `ottsar.toml` and `dac_array.toml`, and `pending` |
| sweep/ | the crossings configuration and the records that make sweep writes |
| doc/ | the datasheet, design review, design failures, and the plots |
