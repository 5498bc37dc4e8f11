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
                                                   lsar_comp (drawn; TOP, REFN) ─► CMP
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
| lsar_comp | analog/lsar_comp.spice, layout/lsar_comp.py | StrongARM latch with a set-reset latch; drawn, and simulated from its extraction |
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

The sampling core lsar_sampler is simulated from its capacitance-only extraction in every bench that holds it: the converter benches, the comparator bench, the sampler bench, the model bench and the Ron x C bench. The comparator lsar_comp is simulated from its extraction in the converter benches (dc_levels, stress, power, powerdown, wake) and the comparator bench. The sampler and model benches are given the core's extraction alone and include the comparator's schematic, so the model's comparator offset and noise come from the schematic. The DAC, reset gates and reservoir are schematics with junction areas and estimated wire loads. All figures come from ngspice 45 with the SKY130 models at the specification's corners, typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 105 C). Unless a row says otherwise, the run is `signoff run` inside `bash .ci/run` on a fresh clone of commit fc76a43 with an empty HOME: signoff/lentil_sar.toml (18 of 18 rows, 4 of 4 faults), signoff/lentil_sar_comp.toml and signoff/lentil_sar_sampler.toml each ended SIGNOFF PASS, signoff/pending held only the project's own row on PD during a search, make test 230 passed, exit 0, 2790 s on 8 cores. The margin is the distance to the limit at the worst corner.

| Row | Limit | typical | slow_cold | fast_hot | Source | Margin | Status |
|---|---|---|---|---|---|---|---|
| conversion_typical, conversion (nine DC levels, worst error) | 1.5 LSB | 0 LSB | 0 LSB | 0 LSB | extracted core and comparator, schematic blocks | 1.5 LSB | met |
| sampler_thd (held-sample THD, 96.875 kHz) | -60 dBc | -84.05 dBc | -70.04 dBc | -92.29 dBc | extracted core, schematic DAC | 10.0 dB | met |
| model_thd_agreement (model against the held samples) | 3 dB | 1.43 dB | 0.99 dB | 1.56 dB | model and extracted core | 1.44 dB | met (1) |
| model_sndr (4096 points, 97.02 kHz) | 45 dB | 49.20 dB | 49.35 dB | 48.99 dB | model, parameters from the extracted core and schematic blocks and comparator | 3.99 dB | met |
| model_sndr_stretch | 48 dB | 49.20 dB | 49.35 dB | 48.99 dB | model | 0.99 dB | met (stretch) |
| thin_oxide_stress (worst 1.8 V device, from t = 0, conversions at 0 V, 1.2 V, 127.5 and 63.5 LSB) | 2.1 V | 1.882 V | 1.777 V | 2.065 V | extracted core and comparator, schematic blocks | 35 mV | met (2) |
| return_thin_oxide_stress (project row, worst 1.8 V device over one conversion ending at 95, 96, 111, 119, 123, 125, 126, 223, 239, 247, 251, 253 or 254, its return to 128 and the next tracking start) | 2.1 V | 1.882 V | 1.810 V | 2.066 V | extracted core and comparator, schematic blocks | 34 mV | met (3) |
| comparator_offset (ten seeds) | +-6 mV | -2.10 to 2.40 mV | -1.99 to 2.55 mV | -2.16 to 2.29 mV | extracted comparator | 3.45 mV | met (4) |
| analog_power (AVDD plus VREF) | 10 uW | 6.79 uW | | | extracted core and comparator, schematic blocks | 3.21 uW | met at typical |
| powerdown_current (AVDD plus VREF, 20 to 30 us after PD) | 0.5 uA | 0.52 nA | 0.35 nA | 7.9 nA | extracted core and comparator, schematic blocks | 492 nA | met |
| powerdown_current_stretch | 20 nA, typical | 0.52 nA | | | same | 19.5 nA | met (stretch) |
| wake (first code after wake against the settled code) | 1 LSB | 0 LSB | 0 LSB | 0 LSB | extracted core and comparator, schematic blocks | 1 LSB | met |
| logic_icarus, logic_verilator, logic_reset | 0 | 0, 0, 0 | | | RTL, 8319 checks in each simulator | | met, no corner |
| flow_routed | 0 | 0 | | | stock OpenROAD flow, sky130hd | | met, no corner |
| flow_slack_slow, flow_slack_fast (worst setup or hold, 5% derate) | 0 ns | 0.249 ns (slow), 0.170 ns (fast) | | | the flow's final layout, timed one corner at a time | 0.170 ns | met, no corner |
| reset_gate_spread (project row, review case S1) | 1.3 kohm | 0.089 kohm | 0.146 kohm | 0.074 kohm | schematic | 1.15 kohm | met |
| sampler_ron_c (signoff/lentil_sar_sampler.toml) | 2 ns | 0.51 ns | 1.09 ns | 0.39 ns | extracted core | 0.91 ns | met |
| comp_decision_time (signoff/lentil_sar_comp.toml, 1 mV at 0.74 V) | 50 ns | 22.26 ns | 34.58 ns | 16.54 ns | extracted comparator | 15.4 ns | met |

(1) Open at fast_hot (4.13 dB) in the CI run on 551343e. The held record's HD2 at fast_hot is mostly static: at 105 C the input draws -17 nA at 0 V and 1 to 2 nA above 0.4 V, which moves the held value by R_s·I_in through the bench's 1 kohm. The model's held value now subtracts that term, with I_in read from the tracking sweep's settled frames, and each plate's ramp lag is referred to the settled reading at its own level with the Ron test currents off. The devices behind the leakage are named in the sampler notes.

(2) The aim of 2.05 V or less is not met at fast_hot, where the comparator (x5) reads 2.065 V, and at ss, -40 C, 1.98 V, where the comparator reads up to 2.084 V (make stress-codes below). The earlier causes at fast_hot are gone: the return to 128 from mid-scale codes (2.213 V before, now a two-step park and keepers on the plates), the hold-edge dip of the plates (xmpu7 2.087 V before, 2.031 V with the slower gate line and the gate-low detector) and the cmp_en_b dip (2.069 V before, 2.035 V with the slower CMP_EN edge). The attempts are in the DAC, sampler and logic notes and in doc/design_review.rst. PD asserted in the middle of a search still parks the code in one step and read 2.149 V at fast_hot in a scratch run. No bench of the sign-off runs that case, and it is listed in signoff/pending.

(3) Each of these codes holds one plate low in the second park step while the lower bits fall. Before the keepers of bits 4 to 0, the return from code 119 took BOT3 to -0.130 V and read 2.1095 V at fast_hot (DAC notes). The worst device is now the comparator at typical and fast_hot and its unused output buffer at slow_cold.

(4) The comparator is unchanged since the CI run on 559b61d, which read -1.00 to 2.26, -0.85 to 2.44 and -1.11 to 2.14 mV. The bench holds the DAC, which gained the keepers of bits 4 to 0 (45 MOSFETs, 5 MIMs and 5 resistors, each drawing its own mismatch in a seeded run), and the ranges moved. Which draws moved them was not traced.

The model's comparator noise is an estimate from `.noise` (ngspice has no periodic noise analysis): 0.51, 0.46 and 0.60 mV rms at TOP at the three corners. The model's error budget at each corner is in doc/datasheet.md.

The stress bench judges every instant from t = 0. The converter benches start in the power-down state, which the logic takes at once, because the cosimulation wrapper sends the outputs that are high in power-down inverted and the bench inverts them back. Its conversions sample 0 V, full scale, 127.5 LSB and 63.5 LSB, in that order, and power-down cuts into the fifth. The power-down bench converts full scale once, asserts PD at 7 us and reads the current 20 to 30 us after it, once the keepers have brought TOP and REFN to VREF. In the window 1 to 3 us after PD it prints 3.4, 233.9 and 11.2 nA, the keepers' charging current at slow_cold.

The analog configurations judge each drawn cell alone: zero DRC errors in Magic's and KLayout's decks, an LVS match, the capacitance-only extraction and the cell's own row. signoff/lentil_sar_sampler.toml has sampler_ron_c and signoff/lentil_sar_comp.toml has comp_decision_time. Both ended SIGNOFF PASS in the same CI run.

Planted faults, each a patch in tests/faults/ that the sign-off applies to a copy, all caught in the same CI run:

| Fault | Slip | Caught by |
|---|---|---|
| charger_pulldown_thin | the charger gate's pull-down in lsar_boost drawn and netlisted as nfet_01v8 | thin_oxide_stress |
| reset_charger_pulldown_thin | the reset doubler's charger pull-down drawn as nfet_01v8 | thin_oxide_stress |
| dac_bit6_short | the bit 6 block of the array drawn with 32 units | model_sndr (the model bench's simulated bit weights) |
| logic_split_idle | the reservoir left joined in idle | logic_icarus |
| layout_boot_tap_avdd (sampler configuration) | the BOOT well tap dropped to the AVDD track | LVS |
| layout_comp_tail_via_open (comparator configuration) | the vias under the bleed devices' tail drops left out | LVS |

Other figures of the same run:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| DAC gain k at TOP (sampler bench) | 0.964 | 0.970 | 0.956 |
| TOP range during conversions and power-down (stress bench) | 0.43 to 1.49 V | 0.34 to 1.48 V | 0.42 to 1.50 V |
| Signed model gap and HD2 (sampler bench, model against held) | -1.43 dB, -85.9 against -84.5 dBc | -0.99 dB, -71.25 against -70.2 dBc | -1.56 dB, -96.5 against -94.5 dBc |
| Input current at 0 V while tracking (sampler bench sweep) | -0.19 nA | -0.13 nA | -17.2 nA |

Runs outside CI, each recorded with what generated it:

- `make linearity` on commit fd519e4 (doc/runs/linearity.log, doc/linearity_worst_seed.png, doc/spectrum_long.png): the model at fast_hot with its parameters simulated there. Over 200 capacitor seeds the largest INL is 0.52 LSB and the largest DNL 0.91 LSB, with no missing code. A 65536-point spectrum gives 48.5 dB SNDR and 64.3 dB SFDR.
- `make crossings` runs each block's shortest bench once at the crossings of the specification's ranges (ss, -40 C, 1.98 V; ff, 105 C, 1.62 V; ss, -40 C, 1.62 V with resistors and capacitors low; ff, 105 C, 1.98 V with them high) through scripts/crossings.toml, whose rows carry the specification's limits. Its benches were run one by one on commit 551343e with the drawn comparator (doc/runs/crossings_stress.log and doc/runs/crossings.log), and every row was met: stress at most 2.083 V (ss, -40 C, 1.98 V, the comparator's lpb buffer; 2.076 V at ff, 105 C, 1.98 V with passives high), 0 LSB for levels 3, 127 and 252 and for the wake, comparator offset -0.004 to 0.55 mV without mismatch, reset gate spread at most 0.194 kohm and Ron x C at most 1.57 ns. signoff sim prints "on the schematic" in these logs, but lsar_sampler and lsar_comp are the extractions. Its stress bench, now with the mid-scale conversions, was rerun at the four crossings on commit 559b61d, before the keepers of bits 4 to 0 (doc/runs/crossings_stress_midscale.log): 2.084 V at ss, -40 C, 1.98 V (comparator), 1.723 V at ff, 105 C, 1.62 V, 1.789 V at ss, -40 C, 1.62 V with passives low and 2.062 V at ff, 105 C, 1.98 V with passives high (the unused comparator output buffer xbcmpn). The other crossing benches of `make crossings` were not rerun on the present design.
- `make stress-codes` runs the stress script on one conversion ending at each of the codes 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127 and 128, at the codes with one of bits 5 to 0 clear and the rest of bits 6 to 0 set (95, 111, 119, 123, 125, 126, 223, 239, 247, 251, 253, 254) and at code 96 (0110 0000), with its return to 128 and the next tracking start, at the three corners and the four crossings (scripts/stress_codes.toml). On commit c778639 its 189 runs read 1.685 to 2.084 V (doc/runs/stress_codes.log). The worst per corner is 1.882 V at typical, 1.8125 V at slow_cold, 2.067 V at fast_hot, 2.084 V at ss, -40 C, 1.98 V, 1.728 V at ff, 105 C, 1.62 V, 1.821 V at ss, -40 C, 1.62 V with passives low and 2.061 V at ff, 105 C, 1.98 V with passives high, set by the comparator and its output buffers at the high-supply corners. Before the keepers of bits 4 to 0, the returns from codes 119 and 247 read 2.1095 and 2.1093 V at fast_hot and 2.1336 and 2.1331 V at ss, -40 C, 1.98 V (scratch `signoff sim scripts/stress_codes.toml` runs on 9a8598d, DAC notes).
- `make offset-seeds` converted the nine levels at each of the three corners with the comparator bench's ten mismatch seeds (270 conversions, every device mismatched) on commit af277b8, before the upper-plate ballast was added and before the comparator was drawn. All 270 codes were exact (doc/runs/offset_seeds.log). It has not been rerun on the present design. The comparator is still to be changed (its replica drive and layout), and the run is meant for the comparator's last change.
- The plots in doc/ come from scripts/plots.py (the recipe of `make plots`) run on the folders of the CI run on fc76a43 (the sampler bench at slow_cold, the model at fast_hot, dc_levels at typical and level 127), and doc/layout.png from the GDS by `make doc/layout.png`. The linearity plots come from `make linearity` on fd519e4.

## Sign-off

The project is judged by the machine's `signoff` command, which this project needs and does not contain. `signoff run signoff/lentil_sar.toml` runs every bench at the three corners of the specification and holds each figure to its limit, and `signoff run signoff/lentil_sar_sampler.toml` and `signoff run signoff/lentil_sar_comp.toml` judge the drawn sampling core and the drawn comparator (DRC in Magic and KLayout, LVS, extraction and a row of each cell's own). Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed, with its reason, in signoff/pending.

## Use

Two commands do all the set-up on a fresh machine with the SKY130 PDK, ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD-flow-scripts (in $FLOW_HOME), Magic, netgen, KLayout and `signoff` installed (gdstk and the Python packages come from PyPI into build/venv).

| Command | What it does |
|---|---|
| `make convert` | builds the control logic for cosimulation and converts the nine DC levels at the typical corner, printing each code and its error |
| `make test` | runs the known-answer tests of the model, the measurement code and the bench scripts |

Other targets:

| Command | What it does |
|---|---|
| `make signoff` | the whole sign-off of signoff/lentil_sar.toml |
| `make gds` | the drawn cells, build/gds/lsar_sampler.gds and build/gds/lsar_comp.gds |
| `make flow` | the control logic through the stock OpenROAD flow on sky130hd, in build/flow |
| `make plots` | the datasheet's plots in doc/, from bench runs kept in build/plots (the sampler bench at slow_cold, the model at fast_hot, one conversion at typical) and from the GDS |
| `make linearity` | the model's long records at fast_hot (ramp INL and DNL over 200 capacitor seeds, a 65536-point spectrum), recorded in doc/runs/linearity.log with two plots in doc/ |
| `make offset-seeds` | the nine levels at the three corners with the comparator bench's ten mismatch seeds, recorded in doc/runs/offset_seeds.log |
| `make crossings` | each block's shortest bench at the four crossings, recorded in doc/runs/crossings.log |
| `make stress-codes` | the stress script on conversions ending at the codes 2^k - 1 and 2^k (k = 1 to 7) and at the codes that hold lower plates low in the second park step, at the three corners and the four crossings, recorded in doc/runs/stress_codes.log |
| `make gmid` | the gm/ID tables in gmid/, from the kit's models |

The design notes are in doc/notes/ (sampler, DAC and reservoir, comparator, comparator layout, reset, layout, model, logic), the review of the plan and of the first converter in doc/design_review.rst, the datasheet in doc/datasheet.md and a plot of the two drawn cells in doc/layout.png.
