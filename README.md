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
(capacitance only), with the other blocks as schematics. Unless a row says otherwise, the figures below
come from the sign-off run of `.ci/run` on a clean clone (`signoff run signoff/ottsar.toml` in `make
test`, commit 941b8a6, 2026-12-20), which still simulated the schematic array with estimated wire loads.
The figures of the drawn array since then are given after the table. Rows marked unmet stand in
`signoff/pending` with their reasons.

| figure | tt | ss_cold | ff_hot | limit | state |
|---|---|---|---|---|---|
| DC error after offset and gain fit, 16 levels (LSB) | 0.45 | 0.45 | 0.45 | 1 at tt, 2 | met |
| full scale at the pins from the fitted gain (Vpp) | 3.004 | 3.004 | 3.004 | at least 3.0 | met |
| conversions from reset until the search ends | 9 | 9 | 9 | 12 | met |
| delay code chosen by the search | 9 | 6 | 10 | | |
| last decision to next sample (ns) | 37.5 | 37.0 | 37.1 | at least 10 | met |
| power from supply and reference (mW) | 0.406 | 0.317 | 0.526 | 0.6 at tt | met |
| top-plate difference over input after sampling | -0.473 | -0.479 | -0.465 | about -0.5 | range scaling |
| SFDR of the held samples, 3.0 Vpp at 31/64 fs, 36 ns of tracking (dB) | 106.2 | 105.0 | 104.2 | at least 66 | met |
| largest bootstrap device voltage (V) | 1.852 | 1.757 | 1.949 | 1.95 | met |
| largest forward bias of a bootstrap well junction (V) | -0.381 | -0.456 | 0.016 | 0.3 | met |
| comparator noise at its input, .noise estimate (mV rms) | 0.32 | 0.26 | 0.42 | 0.5 | met |
| comparator recovery from a 0.375 V step (ns) | 2.07 | 2.53 | 1.68 | 3 | met |
| comparator recovery at ss_cold and 85 C (ns) | | 2.73 | | 3 | met |
| T_bit at code 0 / code 15 (ns) | 9.25 / 20.55 | 11.48 / 23.16 | 8.28 / 20.01 | at most 13 / at least 19 | met |
| DAC driver break-before-make gap / overlap at the end of a trial (ns) | 0.088 / 0 | 0.114 / 0 | 0.070 / 0 | at least 0 / 0 | met |
| largest DNL / INL over 20 mismatch seeds, model core on schematic weights (LSB) | 0.145 / 0.095 | | | 0.5 / 1 | met |
| SNDR, model agreement, logic bench, flow | | | | | not built |

The first-state reading of the sampling network, taken 2.5 ns after drive with the array at its first
test state, gives 61.4, 69.6 and 59.1 dB. It is printed as a diagnostic (sfdr_first_state_db), because
the conversion decides near balance, where the nonlinear charge of the comparator's input pair and the
top-plate switch junctions has returned (doc/failures.rst, SFDR of the held samples).

The drawn array is signed off on its own by `signoff run signoff/dac_array.toml`: DRC clean in the
KLayout deck and in Magic's full rules, LVS matched, and a largest systematic bit-weight error of 0.019
to 0.032 LSB over the three corners (extracted, capacitance only; limit 0.06). Its area is 65,426 um2.
Whole rows hold the 256- and 128-unit groups, and one row pair of each half holds the smaller groups,
so that a row carries one bottom-plate track rather than one for every group. Each half then carries
1.45 pF of bottom-plate wiring. On the extracted array a bit 8 step settles to 0.25 LSB in 4.07, 5.33
and 3.27 ns at tt, ss_cold and ff_hot, and the conversion bench converted every level on an exact line
at every corner (`signoff sim` of the dac_driver_step and conversion benches, extracted,
doc/failures.rst). The H dummy samples vcm, so the input sees 511 units against the 512 that the DAC
steps span, and the full scale is 3.006 Vpp by design.

The conversion bench shows range scaling at work: at each sampling edge the H bottom plate sits within
0.01 mV of vinp and the L bottom plate within 0.001 mV of vcm, and after drive the top-plate difference
is about -0.47 times the input, which is -1/2 less the top-plate parasitic. The full scale is fitted
to each level's held value, its final code less the residue over the array gain, because sixteen
integer codes fix the gain only to about 0.15 % (fs_range_codes_vpp prints that coarser figure).

`make sweep` ran outside CI. At the six crossings of sweep/blocks.md every block bench met its rows
except comparator recovery, which took 3.12 ns at ss 1.7 V 85 C and 3.22 ns at ff 1.9 V 85 C with
the passives high. A smaller band capacitor brought them to 2.73 and 2.81 ns (`signoff sim` of the
comparator bench on sweep/crossings.toml), and the row comparator_recovery_hot keeps the first case. The sampling bench was not run at the
crossings there. The delay searches at tt 1.9 V 85 C and tt 1.7 V -20 C both chose code 8, so each
end converts with the other's code, with 38.0 ns from the last decision to the next sample
(sweep/conversions.md). The sampling bench tracks for 36 ns accordingly.

## Capacitor mismatch

The DNL and INL figures rest on the cap_mim_m3_1 mismatch of the PDK's combined models
($PDK_ROOT/sky130A/libs.tech/combined), which signoff simulates: 0.47 %·um over the root of the unit
area. The linearity bench measures a unit spread of 0.31 % to 0.51 % over its 20 seeds, against 0.41 %
expected for the 1.0 um unit, whose edge grows by 0.15 um in the model. The older model files under
libs.tech/ngspice give 2.8 %·um. Scaling the measured weight errors of the same 20 seeds by 2.8/0.47 in
the model core (`benches/linearity.py --parameters FILE --mismatch-scale 5.96`) gives DNL from 0.19 to
0.86 LSB, above 0.5 LSB on 8 of the 20 draws, and INL from 0.27 to 0.56 LSB. That is an estimate from
schematic weights, not a simulation with the older models. Under the older figure the array would need
units of about 3.3 um.

## Use

The project needs the `signoff` command of this machine, which runs every bench at the corners of the
specification and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

It also needs ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog 13, Magic,
Netgen and KLayout, Python 3 with NumPy and pytest, and the sky130A PDK under `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make` | builds the controller and the array layout, converts the 16 DC levels at tt, then prints the codes |
| `make layout` | draws the DAC array in Magic into build/layout/dac_array.gds |
| `make model` | compiles the model core with its linearity testbench |
| `make test` | what CI runs: unit tests, the controller testbench, `signoff run` on every configuration in `signoff/`, then the pending list |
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
| model/ | the real-number model around the unchanged controller (converter core so far) |
| benches/ | ngspice decks, the conversion and linearity command benches, and the co-simulation include |
| scripts/ | measurement code (raw-file reader, fit and edge figures, FFT, device stress, weights), deck generators, make sweep, the layout picture |
| tests/ | pytest tests of the measurement code, the controller testbench, faults/ for the planted faults |
| signoff/ | the locked limits, the configurations `ottsar.toml` and `dac_array.toml`, and `pending` |
| sweep/ | the crossings configuration and the records that make sweep writes |
| doc/ | design review, design failures, the layout picture |
