# lentil-sar

lentil-sar is an 8-bit, 200 kS/s successive-approximation ADC hard macro on SKY130. It digitises divided rails and sense voltages inside a power-management chip, powers down between bursts and wakes within a microsecond. The input is single-ended, 0 to 1.2 V, against a 1.2 V reference, on a 1.62 to 1.98 V supply from -40 to 105 C.

The input is sampled on the bottom plates of a binary MIM array through a segmented gate-bootstrapped switch. Its thick-oxide NMOS segments are driven by a bootstrap whose charging device is cut off while tracking, and a clock-driven pfet_01v8 segment beside each one carries the high inputs. A StrongARM latch compares the top plate with a matched replica plate, and both are reset from a switched-capacitor common-mode reservoir. One bit is resolved per clock, and a conversion takes twelve cycles of a 2.4 MHz clock. Nothing in the analog path draws static current.

## Block diagram

```
 VIN ──┬──────────────────────────────────────────────┐
       │  lsar_sampler                                 │
       │   lsar_boost ── GATE ──► 9 thick NMOS segments ├─► BOT7..BOT0, BOTD
       │   lsar_phase ── PHS_B ─► 9 pfet_01v8 segments  │        │
       └───────────────────────────────────────────────┘        ▼
 VREF ─────────────────────────► lsar_dac: 257 Cu array, drivers ── TOP ──┐
                                 replica plate ───────────────────── REFN ┤
                                 both reset from VCM on PHT ◄── lsar_vcm   ▼
                                                          lsar_comp (TOP, REFN) ─► CMP
 CLK PD START ─► sky130_fd_sc_hd buffers ◄──► lsar_ctrl (SystemVerilog) ─► DATA[7:0] READY
```

| Block | File | Content |
|---|---|---|
| lsar_sampler | analog/lsar_sampler.spice | sampling core: bootstrap, phase generator, switch segments |
| lsar_boost | analog/lsar_boost.spice | gate bootstrap, every device on BOOT, GATE and the charger's gate is g5v0d10v5 |
| lsar_phase | analog/lsar_phase.spice | non-overlapping phases, comparator clock and reservoir controls |
| lsar_dac | analog/lsar_dac.spice | MIM array, tri-state drivers, replica plate, reset gates |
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

RESULTS_TABLE

## Sign-off

The project is judged by the machine's `signoff` command, which this project needs and does not contain. `signoff run signoff/lentil_sar.toml` runs every bench at the three corners of the specification and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed, with its reason, in signoff/pending.

## Use

Two commands do all the set-up on a fresh machine with the SKY130 PDK, ngspice, Icarus Verilog and `signoff` installed.

| Command | What it does |
|---|---|
| `make convert` | builds the control logic for cosimulation and converts the nine DC levels at the typical corner, printing each code and its error |
| `make test` | runs the known-answer tests of the measurement code |

Other targets are `make signoff` (the whole sign-off), `make gmid` (the gm/ID tables in gmid/, from the kit's models) and `make offset-seeds` (the nine levels at typical with the comparator bench's ten mismatch seeds, written to doc/offset_seeds.md).

The design notes are in doc/notes/, the review of the plan in doc/design_review.rst and the datasheet in doc/datasheet.md.
