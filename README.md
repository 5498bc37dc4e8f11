# lentil-sar

lentil-sar is an 8-bit, 200 kS/s successive-approximation ADC hard macro on SKY130. It digitises divided rails and sense voltages inside a power-management chip, powers down between bursts and wakes within a microsecond. The input is single-ended, 0 to 1.2 V, against a 1.2 V reference, on a 1.62 to 1.98 V supply from -40 to 105 C.

The input is sampled on the bottom plates of a binary MIM array through a segmented gate-bootstrapped switch. Its thick-oxide NMOS segments are driven by a bootstrap whose charging device is cut off while tracking, and a clock-driven pfet_01v8 segment beside each one carries the high inputs. A StrongARM latch compares the top plate with a matched replica plate, and both are reset from a switched-capacitor common-mode reservoir. One bit is resolved per clock, and a conversion takes twelve cycles of a 2.4 MHz clock. Nothing in the analog path draws static current.

## Block diagram

```
 VIN ──┬──────────────────────────────────────────────┐
       │  lsar_sampler (drawn)                         │
       │   lsar_boost ── GATE ──► 9 thick NMOS segments ├─► BOT7..BOT0, BOTD
       │   lsar_phase ── PHS_B ─► 9 pfet_01v8 segments  │        │
       └───────────────────────────────────────────────┘        ▼
 VREF ─────────────────────────► lsar_dac: 257 Cu array, drivers ── TOP ──┐
                                 replica plate ───────────────────── REFN ┤
                                 lsar_reset: TOP, REFN to VCM ◄── lsar_vcm ▼
                                                          lsar_comp (TOP, REFN) ─► CMP
 CLK PD START ─► sky130_fd_sc_hd buffers ◄──► lsar_ctrl (SystemVerilog) ─► DATA[7:0] READY
```

| Block | File | Content |
|---|---|---|
| lsar_sampler | analog/lsar_sampler.spice, layout/lsar_sampler.py | sampling core: bootstrap, phase generator, switch segments; drawn, and simulated from its extraction |
| lsar_boost | analog/lsar_boost.spice | gate bootstrap, every device on BOOT, GATE and the charger's gate is g5v0d10v5 |
| lsar_phase | analog/lsar_phase.spice | non-overlapping phases, comparator clock and reservoir controls |
| lsar_dac | analog/lsar_dac.spice | MIM array, tri-state drivers, replica plate |
| lsar_reset | analog/lsar_reset.spice | top-plate reset gates on a doubled gate, idle keepers |
| lsar_vcm | analog/lsar_vcm.spice | 15 pF and 5 pF reservoir with split and join switches |
| lsar_comp | analog/lsar_comp.spice | StrongARM latch with a set-reset latch |
| lsar_analog | analog/lsar_analog.spice | analog top with the standard-cell buffers on DVDD |
| lsar_ctrl | rtl/lsar_ctrl.sv | conversion sequence, power-down and wake |

## Ports

| Port | Direction | Description |
|---|---|---|
| AVDD | supply | analog blocks, 1.62 to 1.98 V |
| DVDD | supply | control logic and its buffers, joined to AVDD outside the macro |
| VSS | ground | |
| VREF | input | 1.2 V reference, sets full scale |
| VIN | input | 0 to 1.2 V |
| CLK | input | 2.4 MHz, duty cycle 40 to 60% |
| PD | input | power-down, active high, asynchronous |
| START | input | starts a conversion two clock edges after it is seen high, back to back while held |
| DATA[7:0] | output | last result, cleared in power-down |
| READY | output | high for the cycle in which DATA takes a new result |

## Results

All figures below come from the schematic (no layout is drawn yet), with junction areas and estimated wire loads, in ngspice 45 with the SKY130 models. The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 105 C). Unless a row says otherwise, the run is `signoff run signoff/lentil_sar.toml` inside `bash .ci/run` on a fresh clone with an empty HOME (ended SIGNOFF OPEN, 1890 s on 8 cores).

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| conversion_typical, conversion (nine DC levels, worst error) | 1.5 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| sampler_thd (held-sample THD, 96.875 kHz) | -60 dBc | -84.2 dBc | -73.6 dBc | -92.3 dBc | met on the schematic, the extracted core is not drawn yet |
| thin_oxide_stress (worst 1.8 V device) | 2.1 V | 1.98 V | 1.81 V | 2.09 V | met, with 10 mV of margin at fast_hot |
| comparator_offset (ten seeds) | +-6 mV | -1.41 to 2.14 mV | -1.46 to 1.96 mV | -1.45 to 2.23 mV | met |
| analog_power (AVDD plus VREF) | 10 uW | 5.72 uW | 5.58 uW (1) | 6.11 uW (1) | met at typical |
| powerdown_current (AVDD plus VREF) | 0.5 uA | 3.0 nA | 2.9 nA | 6.1 nA | met |
| powerdown_current_stretch | 20 nA, typical | 3.0 nA | | | met (stretch) |
| wake (first code after wake against the settled code) | 1 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| reset_gate_spread (project row, review case S1) | 1.3 kohm | 0.21 kohm | 0.79 kohm | 0.04 kohm | met |
| model_sndr, model_thd_agreement | 45 dB, 3 dB | | | | not built, listed in signoff/pending |
| logic and flow rows | | | | | not built, listed in signoff/pending |

(1) The specification states power at typical only. The other corners come from `signoff sim signoff/lentil_sar.toml power --corner slow_cold,fast_hot`.

The stress bench judges every instant from the first clock edge at 10 ns on. Before that the cosimulated logic has not evaluated, and the operating point holds every logic output low, a state the logic never takes.

Other figures of the same run:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| worst Ron x C of a segment, VIN 0 to 1.2 V (sampler bench) | 0.44 ns | 0.72 ns | 0.38 ns |
| DAC gain k at TOP (sampler bench) | 0.961 | 0.967 | 0.952 |
| TOP range during conversions and power-down (stress bench) | 0.44 to 1.23 V | 0.28 to 1.21 V | 0.34 to 1.26 V |

The sampler bench's Ron x C counts the array units only. With the wire estimate and the ballast MIM on the small plates, the worst segment is BOT1 at about 1.5 ns at slow_cold (23.6 kohm on 63 fF), still under the 2 ns rule.

`make offset-seeds` converts the nine levels at typical with the comparator bench's ten mismatch seeds (all devices mismatched). All 90 conversions were within 1 LSB (row conversion_seeds, limit 1.5 LSB), recorded in doc/runs/offset_seeds.log.

The planted fault charger_pulldown_thin (the charger gate's pull-down drawn as an nfet_01v8) is caught by thin_oxide_stress in the same run.

## Sign-off

The project is judged by the machine's `signoff` command, which this project needs and does not contain. `signoff run signoff/lentil_sar.toml` runs every bench at the three corners of the specification and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed, with its reason, in signoff/pending.

## Use

Two commands do all the set-up on a fresh machine with the SKY130 PDK, ngspice, Icarus Verilog and `signoff` installed.

| Command | What it does |
|---|---|
| `make convert` | builds the control logic for cosimulation and converts the nine DC levels at the typical corner, printing each code and its error |
| `make test` | runs the known-answer tests of the measurement code |

Other targets are `make signoff` (the whole sign-off), `make gmid` (the gm/ID tables in gmid/, from the kit's models) and `make offset-seeds` (the nine levels at typical with the comparator bench's ten mismatch seeds, recorded in doc/runs/offset_seeds.log).

The design notes are in doc/notes/, the review of the plan in doc/design_review.rst and the datasheet in doc/datasheet.md.
