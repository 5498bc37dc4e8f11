# lentil-sar datasheet

lentil-sar is an 8-bit, 200 kS/s charge-redistribution SAR ADC macro for SKY130. It converts a single-ended 0 to 1.2 V input against a 1.2 V reference, draws no static current in its analog path, and wakes from power-down within a microsecond. Its sampling core (bootstrapped switch, boost capacitor, pfet_01v8 segments and phase generator) is drawn, checked and simulated from its capacitance-only extraction. The other blocks are schematics with junction areas and estimated wire loads.

## Operation

A conversion takes twelve cycles of the 2.4 MHz clock.

| Cycle | Control | Analog |
|---|---|---|
| 0 to 2 | SAMPLE high | bottom plates track VIN through the bootstrapped switch, TOP and REFN held at VCM by the reset gates |
| 3 to 10 | one decision per cycle, MSB first | TOP and REFN float, the drivers set the trial code, the comparator fires while CLK is low |
| 11 | DATA and READY updated, code 128 | reservoir split and recharged from VREF, TOP and REFN held at VREF by the keepers |

The sampling instant is the fall of the reset gate line RG, about 1.5 ns after PHT falls at the start of cycle 3 and before PHS falls. RG is lifted to about 1.7 AVDD by a doubler that is recharged whenever PHT is low, so it is fresh at the start of every tracking phase whatever the idle time. START is synchronised by two flops, and conversions follow back to back while it is high. Between conversions, and in power-down, the macro holds the state of cycle 11.

PD is asserted asynchronously and released through a two-flop synchroniser. In power-down the clocks stop, DATA is cleared and every switch control is forced to its park state. Nothing needs to settle after release, so the first conversion can start at the first START seen after the synchroniser.

## Characteristics

Figures from `signoff run signoff/lentil_sar.toml` and `signoff run signoff/lentil_sar_sampler.toml` in the CI run on commit e4659a3 (`bash .ci/run` on a fresh clone), at typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 105 C). The sampling core is its capacitance-only extraction and the other blocks are schematics.

| Parameter | Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Resolution | | | 8 | | bit |
| Conversion rate | 2.4 MHz clock | | 200 | | kS/s |
| DC error, nine levels | every corner, untrimmed | | 0 | 0 | LSB |
| Held-sample THD, 96.875 kHz full scale | extracted core with the DAC | | -84.0 | -70.5 | dBc |
| Worst Ron x C of a segment | VIN 0 to 1.2 V, extracted core | | 0.50 | 1.03 | ns |
| Comparator offset, ten seeds | with the DAC on TOP and the replica on REFN | -0.95 | | 3.58 | mV |
| Analog power, AVDD plus VREF | 200 kS/s, typical | | 6.07 | | uW |
| Power-down current, AVDD plus VREF | 1 to 3 us after PD | 2.7 | 2.7 | 224 | nA |
| First conversion 1 us after wake | against the settled code | | 0 | 0 | LSB |
| Largest voltage on a 1.8 V device | conversions of 0 V and 1.2 V, power-down and wake | | 1.90 | 2.09 | V |
| Top-plate reset gate | 0.75 to 1.05 V, slow_cold | 0.378 | | 0.524 | kohm |

The THD and offset limits are the specification's -60 dBc and +-6 mV, and the DC error limit is 1.5 LSB. Minimum and maximum are over the three corners, and over the ten mismatch seeds for the offset. The power-down maximum is at slow_cold, where the keepers are still lifting TOP and REFN to VREF in the bench's window; 35 to 40 us after PD the same deck draws 0.21 nA there.

## Layout

![lsar_sampler](layout_lsar_sampler.png)

The drawn core is 147 x 72 um (10 617 um2 in signoff's count) and is written by `make gds` (layout/lsar_sampler.py with gdstk). The switch group sits above the phase-generator row. The nine thick segments and nine pfet_01v8 segments are built from one unit finger each (0.625/0.5 and 0.5/0.15), 32 to 1 and 16 to 1 fingers, in one orientation. C3 sits under the boost devices with BOOT on a short met4 stack, and the BOOT pfets share their own n-well. The phase generator is one row of gates under a row of its MIM loads. The extraction adds 497 fF of wiring, 41 fF of it on GATE against the 8 fF estimate of the schematic.

## What was run

- Every row above at the three corners, in the CI run: the converter benches and the sampler bench with the extracted core, DRC, LVS and extraction of the core in both of the kit's decks, and the two planted faults that the CI run judges (reset_charger_pulldown_thin, caught by thin_oxide_stress, and layout_boot_tap_avdd, caught by LVS).
- `make crossings` on commit af277b8 at the four crossings (doc/runs/crossings.log). Every row was met there with the stress bench as it then was. Rerun with the corrected stress bench and the upper-plate ballast, stress reads 2.114 V at ss, -40 C, 1.98 V (doc/runs/crossings_stress.log), which is over the 2.1 V limit and listed as open.
- `make offset-seeds` on commit af277b8, before the upper-plate ballast: 270 conversions (nine levels, ten seeds, three corners), every code exact (doc/runs/offset_seeds.log).
- The gm/ID tables in gmid/ come from `make gmid`.
- Not run: the numerical model (so no SNDR and no model-to-transistor comparison yet, and no .noise estimate of the comparator), the logic's own benches and its flow, antenna checks of the drawn core, and any extraction of the blocks other than the sampling core.
