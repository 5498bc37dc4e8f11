# lentil-sar datasheet

lentil-sar is an 8-bit, 200 kS/s charge-redistribution SAR ADC macro for SKY130. It converts a single-ended 0 to 1.2 V input against a 1.2 V reference, draws no static current in its analog path, and wakes from power-down within a microsecond.

## Operation

A conversion takes twelve cycles of the 2.4 MHz clock.

| Cycle | Control | Analog |
|---|---|---|
| 0 to 2 | SAMPLE high | bottom plates track VIN through the bootstrapped switch, TOP and REFN held at VCM |
| 3 to 10 | one decision per cycle, MSB first | TOP and REFN float, the drivers set the trial code, the comparator fires while CLK is low |
| 11 | DATA and READY updated, code 128 | reservoir split and recharged from VREF, TOP and REFN tied to C_A at VREF |

The sampling instant is the fall of PHT at the start of cycle 3. START is synchronised by two flops, and conversions follow back to back while it is high. Between conversions, and in power-down, the macro holds the state of cycle 11, so the reservoir is recharged and TOP and REFN sit at VREF whatever the idle time.

PD is asserted asynchronously and released through a two-flop synchroniser. In power-down the clocks stop, DATA is cleared and every switch control is forced to its park state. Nothing needs to settle after release, so the first conversion can start at the first START seen after the synchroniser.

## Characteristics

Schematic figures from `signoff run signoff/lentil_sar.toml` in the CI run (`bash .ci/run` on a fresh clone) at the three corners (typical: tt, 1.8 V, 27 C; slow_cold: ss, 1.62 V, -40 C; fast_hot: ff, 1.98 V, 105 C). No layout has been drawn or extracted yet.

| Parameter | Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Resolution | | | 8 | | bit |
| Conversion rate | 2.4 MHz clock | | 200 | | kS/s |
| DC error, nine levels | every corner, untrimmed | | 0 | 0 | LSB |
| Held-sample THD, 96.875 kHz full scale | sampling core and DAC | | -84.2 | -73.6 | dBc |
| Comparator offset, ten seeds | with the DAC on TOP and the replica on REFN | -1.46 | | 2.23 | mV |
| Analog power, AVDD plus VREF | 200 kS/s | 5.58 | 5.72 | 6.11 | uW |
| Power-down current, AVDD plus VREF | | 2.9 | 3.0 | 6.1 | nA |
| First conversion 1 us after wake | against the settled code | | 0 | 0 | LSB |
| Largest voltage on a 1.8 V device | | | 1.98 | 2.09 | V |

The THD and offset limits are the specification's -60 dBc and +-6 mV, and the DC error limit is 1.5 LSB. Minimum and maximum are over the three corners, and over the ten mismatch seeds for the offset.

## What was run

- Every row in the table above at all three corners, on the schematic, in the whole sign-off run. The power row is specified at typical, and its other corners come from `signoff sim` of the same bench.
- The gm/ID tables in gmid/ come from `make gmid`.
- The nine levels at typical with the comparator bench's ten mismatch seeds (`make offset-seeds`): all 90 conversions within 1 LSB, recorded in doc/runs/offset_seeds.log.
- Not run yet: the crossing corners (ss at -40 C and ff at 105 C with AVDD at 1.62 V), the numerical model, the logic's own benches and flow, and any extracted layout.
