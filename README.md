# ottsar

ottsar is a 10-bit, 5 MS/s differential SAR ADC for image-sensor column readout in SKY130, built from
1.8 V devices only. It converts a 3.0 Vpp differential input (each pin 0.15 V to 1.65 V about 0.9 V)
against an outside reference of 0.75 V (VREFP 1.275 V, VREFN 0.525 V). Range scaling makes the wide
input possible: each side samples its input on the MSB half (H) of a split-MSB MIM array while the
other half (L) samples VCM, so the top plates move by half the input and every node of the DAC and the
comparator stays between VREFN and VREFP. One LSB is 2.93 mV at the input and 1.465 mV at the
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

The figures below come from a sign-off run of the whole configuration, `signoff run
signoff/ottsar.toml`, and the T_bit figures from `signoff sim` runs of its delay_line bench. All are
schematic runs with estimated wire loads and nominal devices (no layout is extracted yet). Rows marked unmet stand in `signoff/pending` with their reasons.

| figure | tt | ss_cold | ff_hot | limit | state |
|---|---|---|---|---|---|
| DC error after offset and gain fit, 16 levels (LSB) | 0.42 | 0.49 | 0.42 | 1 at tt, 2 | met |
| conversions from reset until the search ends | 9 | 9 | 9 | 12 | met |
| last decision to next sample (ns) | 35.2 | 34.4 | 34.8 | at least 10 | met |
| power from supply and reference (mW) | 0.364 | 0.298 | 0.463 | 0.6 at tt | met |
| top-plate difference over input after sampling | -0.473 | -0.479 | -0.465 | about -0.5 | range scaling |
| SFDR of the sampling network, 3.0 Vpp at 31/64 fs (dB) | 60.35 | 69.04 | 57.95 | at least 66 | unmet |
| largest bootstrap device voltage (V) | 1.865 | 1.769 | 1.958 | 1.95 | unmet at ff_hot |
| comparator noise at its input, .noise estimate (mV rms) | 0.31 | 0.24 | 0.40 | 0.5 | met |
| comparator recovery from a 0.375 V step (ns) | 2.35 | 2.88 | 1.89 | 3 | met |
| T_bit at code 0 / code 15 (ns) | 9.8 / 21.8 | 11.6 / 23.5 | 8.9 / 21.4 | at most 13 / at least 19 | met |
| linearity, SNDR, model agreement, logic, flow | | | | | not built |

The conversion bench shows range scaling at work: at each sampling edge the H bottom plate sits within
0.01 mV of vinp and the L bottom plate within 0.001 mV of vcm, and after drive the top-plate difference
is -0.47 times the input, which is -1/2 less the top-plate parasitic.

## Use

The project needs the `signoff` command of this machine, which runs every bench at the corners of the
specification and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

It also needs ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog 13, Python 3
with NumPy and pytest, and the sky130A PDK under `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make` | builds the controller and converts the 16 DC levels at tt, then prints the codes |
| `make test` | what CI runs: unit tests, the controller testbench, `signoff run` on every configuration in `signoff/`, then the pending list |

`.ci/run` installs what is missing and calls `make test`.

## Layout of the tree

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `ottsar.spice` (wiring and estimated wire loads) |
| rtl/ | the controller `sar_ctrl.sv` and its co-simulation wrapper |
| benches/ | ngspice decks, the conversion command bench, and the co-simulation include |
| scripts/ | measurement code: raw-file reader, fit and edge figures, FFT and device stress |
| tests/ | pytest tests of the measurement code, the controller testbench, cases/ for decks |
| signoff/ | the locked limits, the configuration `ottsar.toml`, and `pending` |
| doc/ | design review, design failures |
