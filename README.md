# ottsar

ottsar is a 10-bit, 5 MS/s differential SAR ADC for image-sensor column readout in SKY130, built from
1.8 V devices only. It converts a 3.0 Vpp differential input (each pin 0.15 V to 1.65 V about 0.9 V)
against an outside reference of 0.75 V (VREFP 1.275 V, VREFN 0.525 V). Range scaling makes the wide
input possible: each side samples its input on the MSB half (H) of a split-MSB MIM array while the
other half (L) samples VCM, half the supply, so the top plates move by half the input and the DAC and
the comparator work within about VREFN to VREFP. One LSB is 2.93 mV at the input and 1.465 mV at the
comparator. A delay line paces the bit clock, and the controller chooses its delay code at power-up.

```
 vinp, vinn --100R--+------------------------------+
                    v                              v
              +-----------+ gate_p, gate_n  +-------------+ top_n -> inp +------------+ dec
              | bootstrap |---------------->|  dac_array  | top_p -> inn | comparator |-----+
              | x2 on vin |  gate_l,gate_cm |  H+L, P+N   |------------->| preamp,    |     |
              | x2 on vcm |---------------->|  switches   |              | StrongARM, |     v
              +-----------+ vrefp, vrefn -->|             |              | SR latch   | +----------+
                    ^        (100R each)    +-------------+              +------------+ | sar_ctrl |
                    |                              ^ 74 switch gates          ^ ckb     | (SV, co- |
 clk --100R--> +--------+ track_top, track  +------------+  up[8:0], dn[8:0]  |         | simulated|
               | phases |------------------>| dac_driver |<-------------------+---------|  on     |
               +--------+ drive             +------------+              +------------+  | Icarus) |
                    ^ track_req <---------------------------------------| delay_line |<-| ring_en, |
 bias: ibias to comparator and delay line, vcm to dac_array and bootstraps +------------+  | code[3:0]|
```

## Results

Every bench of `signoff/ottsar.toml` simulates the DAC array as extracted from its layout
(capacitance only), with the other blocks as schematics. The figures come from the sign-off run of
`.ci/run` on a clean clone (`signoff run signoff/ottsar.toml` in `make test`, commit ac2ed45,
2026-12-20), which ended SIGNOFF PASS for both configurations. The view of each row is given in its
text: transistors on the extracted array, a block's schematic, or the model. doc/datasheet.rst
gives the same figures as a reference manual.

| figure | tt | ss_cold | ff_hot | limit | state |
|---|---|---|---|---|---|
| DC error after offset and gain fit, 16 levels, transistors (LSB) | 0.52 | 0.55 | 0.47 | 1 at tt, 2 | met |
| full scale at the pins from the held levels, transistors (Vpp) | 3.006 | 3.006 | 3.006 | at least 3.0 | met |
| conversions from reset until the search ends, transistors | 9 | 9 | 9 | 12 | met |
| delay code chosen by the search | 9 | 6 | 10 | | |
| last decision to next sample, transistors (ns) | 37.1 | 36.8 | 36.1 | at least 10 | met |
| power from supply and reference, transistors (mW) | 0.423 | 0.333 | 0.552 | 0.6 at tt | met |
| largest code difference between model and transistors on the 16 levels (LSB) | 1 | 1 | 1 | 1 | met |
| top-plate difference over input after sampling, transistors | -0.444 | -0.455 | -0.430 | about -0.5 | range scaling |
| SFDR of the held samples, 3.0 Vpp at 31/64 fs, 36 ns of tracking, transistors (dB) | 89.5 | 92.7 | 87.5 | at least 66 | met |
| largest bootstrap device voltage, transistors (V) | 1.891 | 1.757 | 1.943 | 1.95 | met |
| largest forward bias of a bootstrap well junction, transistors (V) | 0.110 | -0.455 | 0.017 | 0.3 | met |
| comparator noise at its input, .noise estimate, schematic (mV rms) | 0.32 | 0.26 | 0.42 | 0.5 | met |
| comparator recovery from a 0.375 V step, schematic (ns) | 2.07 | 2.53 | 1.68 | 3 | met |
| comparator recovery at ss_cold and 85 C, schematic (ns) | | 2.73 | | 3 | met |
| T_bit at code 0 / code 15, schematic (ns) | 9.25 / 20.55 | 11.48 / 23.16 | 8.28 / 20.01 | at most 13 / at least 19 | met |
| DAC driver break-before-make gap / overlap at the end of a trial, extracted array (ns) | 0.097 / 0 | 0.126 / 0 | 0.083 / 0 | at least 0 / 0 | met |
| bit 8 step settled to 0.25 LSB, extracted array (ns) | 4.08 | 5.39 | 3.33 | | |
| SNDR, -0.5 dBFS at 2.489 MHz, model with block parameters (dB) | 59.0 | 59.7 | 57.7 | at least 56, stretch 59 | met, stretch missed at ff_hot |
| SFDR / ENOB, same runs, model | 82.7 dB / 9.51 | 83.1 dB / 9.62 | 82.2 dB / 9.29 | | |
| largest DNL / INL over 20 mismatch seeds, model with extracted weights (LSB) | 0.202 / 0.160 | | | 0.5 / 1 | met |
| logic bench failures / unknown outputs after reset, Icarus | 0 / 0 | | | 0 / 0 | met |
| controller after the stock flow: violations, setup and hold slack at slow and fast with 5 % derate | 0, 0.030 ns, 0.115 ns | | | 0, at least 0, at least 0 | met |

The DAC array is signed off on its own by `signoff run signoff/dac_array.toml` in the same run: DRC
clean in the KLayout deck and in Magic's full rules, LVS matched, and a largest systematic bit-weight
error of 0.019 to 0.032 LSB over the three corners (extracted, capacitance only; limit 0.06). Its area
is 65,426 um2. Whole rows hold the 256- and 128-unit groups, and one row pair of each half holds the
smaller groups, so that a row carries one bottom-plate track rather than one for every group. Each
half then carries 1.45 pF of bottom-plate wiring. The five planted faults in tests/faults/ were
caught in that run, by LVS, delay_monotonic, dnl, logic_bench and sndr.

The H dummy and the H groups of one and two units now sample vcm, so the input sees 508 units
against the 512 that the DAC steps span, and the full scale is 3.0 x 512/508 = 3.024 Vpp by design,
about 12 mV beyond 1.5 V at each end for the comparator's offset. The table above comes from the
array of commit ac2ed45, in which only the H dummy sampled vcm (3.0 x 512/511 Vpp, hence 3.006).

The first-state reading of the sampling network, taken 2.5 ns after drive with the array at its first
test state, gives 59.1, 38.9 and 60.1 dB. It is printed as a diagnostic (sfdr_first_state_db), because
the conversion decides near balance, where the nonlinear charge of the comparator's input pair and the
top-plate switch junctions has returned, and because the array has not yet settled from the input at
that instant (doc/failures.rst, SFDR of the held samples). The conversion bench shows range scaling
at work: at each sampling edge the H bottom plate sits within 0.003 mV of vinp and the L bottom plate
within 0.006 mV of vcm, and after drive the top-plate difference is about -0.44 times the input, which
is -1/2 less the top-plate parasitic of the extracted array. The full scale is fitted to each level's
held value, its final code less the residue over the array gain, because sixteen integer codes fix the
gain only to about 0.15 % (fs_range_codes_vpp prints that coarser figure).

CI on 8 cores took 26 minutes of wall time and 141 CPU-minutes for `.ci/run` on a clean clone with an
empty HOME (commit ac2ed45). The conversion bench takes about 22 CPU-minutes a corner and the
sampling bench about 16, so a 2-core machine would take over an hour.

`make sweep` ran outside CI on the drawn array. At the six crossings of sweep/blocks.md (commit
c784fec) every block bench met its rows except bootstrap_stress at three crossings with a 1.9 V
supply, 1.952 to 1.960 V against 1.95 V, which stands listed in `signoff/pending` after three
recorded attempts (doc/failures.rst). The delay searches at tt 1.9 V 85 C and tt 1.7 V -20 C both
chose code 8, so each end converts with the other's code, with DC errors of 0.51 and 0.59 LSB and at
least 37.4 ns from the last decision to the next sample (sweep/conversions.md, commit 0ed2ff4).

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
