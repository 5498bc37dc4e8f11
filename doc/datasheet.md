# lentil-sar datasheet

lentil-sar is an 8-bit, 200 kS/s charge-redistribution SAR ADC macro for SKY130. It converts a single-ended 0 to 1.2 V input against a 1.2 V reference, draws no static current in its analog path, and wakes from power-down within a microsecond. The input is sampled on the bottom plates of a binary MIM array through a segmented gate-bootstrapped switch, whose thick-oxide NMOS segments each have a clock-driven pfet_01v8 beside them for the high inputs. A StrongARM latch compares the top plate TOP with a matched replica plate REFN, and both are reset from a switched-capacitor common-mode reservoir.

The sampling core (bootstrapped switch, boost capacitor, pfet_01v8 segments and phase generator) is drawn, checked and simulated from its capacitance-only extraction. The comparator is drawn and simulated from its extraction in the converter benches and the comparator bench. The sampler and model benches use its schematic. The DAC, reset gates and reservoir are schematics with junction areas and estimated wire loads. The control logic is SystemVerilog, cosimulated in every converter bench and taken through the stock OpenROAD flow on sky130hd.

## Operation

A conversion takes twelve cycles of the 2.4 MHz clock.

| Cycle | Control | Analog |
|---|---|---|
| 0 to 2 | SAMPLE high | bottom plates track VIN through the bootstrapped switch, TOP and REFN held at VCM by the reset gates |
| 3 to 10 | one decision per cycle, MSB first | TOP and REFN float, the drivers set the trial code, the comparator fires while CLK is low |
| 11 | DATA and READY updated, code back to 128 in two steps | reservoir split and recharged from VREF, TOP and REFN held at VREF by the keepers |

The sampling instant is the fall of the reset gate line RG, about 1.5 ns after PHT falls at the start of cycle 3 and before PHS falls. RG is lifted to about 1.7 AVDD by a doubler that is recharged whenever PHT is low, so it is fresh at the start of every tracking phase whatever the idle time. START is synchronised by two flops, and conversions follow back to back while it is high. At the edge that ends the search the code becomes the result with bit 7 set, and at the falling edge of cycle 11 bits 6 to 0 return to 0, so each step only raises or only lowers plates. Between conversions, and in power-down, the macro holds the state of cycle 11 with the code at 128 and the reservoir split.

PD is asserted asynchronously and released through a two-flop synchroniser. In power-down the clocks stop, DATA is cleared and every switch control is forced to its park state. Nothing needs to settle after release, so the first conversion can start at the first START seen after the synchroniser. PD parks the code in one step. Asserted in the middle of a search, for example in cycle 10 of a conversion of code 127, it can put up to 2.149 V across the BOT7 switch fingers at fast_hot (a scratch run, see the DAC notes), so PD should be asserted between conversions.

![One conversion](conversion.png)

The plot shows one conversion of level 127 at typical from the dc_levels bench of the CI run (`make plots`): TOP steps with each trial code and ends within an LSB of REFN.

## Ports

| Port | Direction | Description |
|---|---|---|
| AVDD | supply | analog blocks, 1.62 to 1.98 V |
| DVDD | supply | control logic and its buffers, joined to AVDD outside the macro |
| VSS | ground | |
| VREF | input | 1.2 V reference, sets full scale |
| VIN | input | 0 to 1.2 V, with the leakage below |
| CLK | input | 2.4 MHz, duty cycle 40 to 60% |
| PD | input | power-down, active high, asynchronous |
| START | input | starts a conversion two clock edges after it is seen high, back to back while held |
| DATA[7:0] | output | last result, cleared in power-down |
| READY | output | high for the cycle in which DATA takes a new result |

VIN draws a small current of its own while tracking, and through the source resistance R_s it shifts the held value by R_s·I_in. The table gives the current at each corner and the largest R_s that keeps that shift within 0.5 LSB (2.34 mV).

| VIN leakage while tracking | typical | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| At 0 V | -0.19 | -0.13 | -17.2 | nA |
| At 1.2 V | 0.18 | 0.37 | 2.51 | nA |
| Largest magnitude, 0 to 1.2 V | 0.19 | 0.37 | 17.2 | nA |
| Largest R_s for 0.5 LSB from the leakage | 12 | 6.4 | 0.136 | Mohm |

A positive current flows into the macro. The figures come from the tracking sweep of sampler bench in the CI run on commit fc76a43 (extracted core, schematic DAC, reset gates and comparator), read 50 ns before SAMPLE falls at ten levels from 0 to 1.2 V. At fast_hot most of the current below 0.4 V comes from the boost charger (see the sampler notes). The leakage is not the only limit on R_s. Each sample also takes the array's charge from VIN, because the plates start every tracking phase at code 128. Through a bare resistor, R_s·C_in must settle within the 1.25 us of tracking, which allows about 55 kohm with C_in = 4.0 pF at slow_cold. Behind a capacitor much larger than the array, that charge averages to a current of f_s·C·(VIN − VREF/2), up to 0.38 uA for the 3.1 pF array at slow_cold, which allows about 6 kohm. These two figures are calculations from the sweep's C_in and unit capacitance, not simulations at those resistances.

## Characteristics

Unless a line says otherwise, every figure comes from `signoff run signoff/lentil_sar.toml`, `signoff run signoff/lentil_sar_comp.toml` and `signoff run signoff/lentil_sar_sampler.toml` in one CI run (`bash .ci/run` on a fresh clone of commit fc76a43 with an empty HOME), at typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 105 C). The Source column says what was simulated: "extracted" is the drawn core and comparator from their extractions with the other blocks as schematics, "schematic" is schematics only, "model" is the numerical model with its parameters from simulations of the extracted core and the schematic blocks, the comparator included, at that corner.

| Parameter | Condition | typical | slow_cold | fast_hot | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Resolution | | 8 | 8 | 8 | | bit | |
| Conversion rate | 2.4 MHz clock | 200 | 200 | 200 | | kS/s | |
| DC error, nine levels | untrimmed | 0 | 0 | 0 | 1.5 | LSB | extracted |
| SNDR, 97.02 kHz full scale | 4096 points | 49.20 | 49.35 | 48.99 | at least 45 (48 stretch) | dB | model |
| Held-sample THD, 96.875 kHz full scale | 64 samples through the DAC | -84.05 | -70.04 | -92.29 | -60 | dBc | extracted |
| Model THD against the held samples | same record | 1.43 | 0.99 | 1.56 | 3 | dB | model and extracted |
| Worst Ron x C of a segment | VIN 0 to 1.2 V | 0.51 | 1.09 | 0.39 | 2 | ns | extracted, sampler configuration |
| Comparator decision time | 1 mV at 0.74 V, worse sign | 22.26 | 34.58 | 16.54 | 50 | ns | extracted, comparator configuration |
| Comparator offset, ten seeds | DAC on TOP, replica on REFN | -2.10 to 2.40 | -1.99 to 2.55 | -2.16 to 2.29 | +-6 | mV | extracted |
| Comparator noise, .noise estimate | evaluation state, input-referred at TOP | 0.51 | 0.46 | 0.60 | | mV rms | schematic, estimate |
| Analog power, AVDD plus VREF | 200 kS/s | 6.79 | | | 10 | uW | extracted |
| Power-down current, AVDD plus VREF | 20 to 30 us after PD | 0.52 | 0.35 | 7.9 | 500 (20 stretch) | nA | extracted |
| First conversion 1 us after wake | against the settled code | 0 | 0 | 0 | 1 | LSB | extracted |
| Largest voltage on a 1.8 V device | conversions of 0 V, 1.2 V, 127.5 and 63.5 LSB, power-down and wake | 1.882 | 1.777 | 2.065 | 2.1 | V | extracted |
| Largest voltage on a 1.8 V device | one conversion ending at each of 13 codes that hold lower plates low in the second park step, its return to 128 and the next tracking start | 1.882 | 1.810 | 2.066 | 2.1 | V | extracted |
| TOP range | stress bench | 0.43 to 1.49 | 0.34 to 1.48 | 0.42 to 1.50 | | V | extracted |
| Top-plate reset gate spread | 0.75 to 1.05 V | 0.089 | 0.146 | 0.074 | 1.3 | kohm | schematic |
| DAC gain k at TOP | sampler bench | 0.964 | 0.970 | 0.956 | | | extracted |

The model's held value carries the input leakage through the source, R_s·I_in(VIN), beside tau(VIN)·dVIN/dt, and the plate lags are read against the settled level with the Ron test currents off (model notes). The gap at fast_hot was 4.13 dB in the CI run on 551343e.

In the window 1 to 3 us after PD the power-down bench reads 3.4, 233.9 and 11.2 nA. At slow_cold that is the keepers still lifting TOP and REFN to VREF, so the row reads the settled window.

The comparator noise is an estimate. ngspice has no periodic noise analysis, so the model bench takes the input-referred density of the comparator in its evaluation state from `.noise` and integrates it over the time the input pair integrates before the latch takes over. The offset and noise at TOP are divided by k to refer them to the input.

## Model SNDR and error budget

The model converts a 4096-point coherent sine at 97.02 kHz and takes the SNDR from an FFT. Each term below is that effect alone as an rms error at the input, with DC and the signal bin left out. The quantisation term uses the bit weights simulated at the corner, so it carries their error as well. Figures from the model bench in the CI run on commit fc76a43.

| Term | typical | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| Quantisation with the simulated weights | 1347 | 1344 | 1344 | uV rms |
| Comparator noise (.noise estimate) | 528 | 473 | 628 | uV rms |
| Capacitor mismatch, kit's MIM figure (1.35 % a unit), seed 1 | 319 | 319 | 320 | uV rms |
| Sampler distortion, tau(VIN) | 23 | 119 | 8 | uV rms |
| Input leakage through the 1 kohm source | 0.01 | 0.04 | 3.8 | uV rms |
| Hold droop | 26 | 22 | 56 | uV rms |
| kT/C of the array | 40 | 32 | 49 | uV rms |
| SNDR with every effect | 49.20 | 49.35 | 48.99 | dB |

![Model spectrum](spectrum_model.png)

The model's spectrum at fast_hot, its lowest-SNDR corner, from the model bench of the CI run (`make plots`).

tau(VIN) is 4.74 to 5.02 ns at typical, 5.72 to 7.14 ns at slow_cold and 4.03 to 4.13 ns at fast_hot (model bench of the same run). In a model bench run at typical made while the bench was written, which printed the terms apart, about 3.4 ns of it was the 1 kohm bench source charging the array, C3's bottom plate and the switch junctions, about 1.0 ns the top-plate reset gate carrying the array's current, and the segments added 0.35 to 0.5 ns. Only its change with VIN makes distortion.

![Held-sample spectrum](spectrum_sampler.png)

The held-sample spectrum of the extracted core at slow_cold, the worst corner for THD, with the model's prediction for the same 64 instants (`make plots`, from the sampler bench of the CI run). The model reads 0.99 dB quieter than the transistors here, 1.43 dB at typical and 1.56 dB at fast_hot (CI run on fc76a43). The plot itself comes from the CI run named in the README.

## Linearity and long spectrum

`make linearity` runs the model at fast_hot, its lowest-SNDR corner, with parameters simulated there (doc/runs/linearity.log). Over 200 capacitor seeds on a slow ramp of 256 points a code, the largest INL is 0.26 LSB for the median seed and 0.52 LSB for the worst, the largest DNL 0.34 and 0.91 LSB, with no missing code. A 65536-point spectrum gives an SNDR of 48.5 dB, an SFDR of 64.3 dB and an ENOB of 7.77 bits.

![Worst seed](linearity_worst_seed.png)

![Long spectrum](spectrum_long.png)

## Control logic

The self-checking testbench converts every code from 0 to 255 with single START pulses and again back to back, asserts PD in each of the twelve cycles and checks the park state and the next conversion, and checks idle with the reservoir split and the code at 128. In the CI run on commit fc76a43 it made 8319 checks with no failure in Icarus and in Verilator, cycle 11 included after its falling edge, and the reset test in Icarus found no unknown output after PD. In the same run, through the stock OpenROAD flow on sky130hd at 2.4 MHz with a 5% derate the logic is 164 standard cells in an 80 x 80 um die, routed with no violation. The worst slack is 0.249 ns at the slow corner (ss, -40 C, 1.60 V Liberty) and 0.170 ns at the fast corner (ff, 100 C, 1.95 V), both hold checks.

## Layout

![lsar_sampler and lsar_comp](layout.png)

The drawn core is 145 x 73 um and the comparator 48.7 x 26.9 um, both written by `make gds` (layout/lsar_sampler.py and layout/lsar_comp.py with gdstk). The switch group sits above the phase-generator row. The nine thick segments and nine pfet_01v8 segments are built from one unit finger each (0.625/0.5 and 0.5/0.15), 32 to 1 and 16 to 1 fingers, in one orientation. C3 sits under the boost devices with BOOT on a short met4 stack, and the BOOT pfets share their own n-well. The phase generator is one row of gates under a row of its MIM loads. The comparator's input pair is one diffusion of ten fingers in the order D A A B B B B A A D, under a latch row mirrored about its axis, with the clock nets kept to the latch row and the MIM row above it.

## What was run

- Every row above at the three corners in the CI run on commit fc76a43: the converter benches and the comparator bench with the extracted core and comparator, the sampler bench and the model bench with the extracted core and the schematic comparator, the logic bench, the flow, DRC, LVS and extraction of both drawn cells in both of the kit's decks, and the six planted faults.
- `make linearity` at fast_hot on commit fd519e4, and again once its plot titles named the corner, with the same figures (doc/runs/linearity.log). It has not been rerun since the model's plate term was added.
- The crossing benches on commit 551343e (doc/runs/crossings_stress.log, doc/runs/crossings.log): stress at most 2.083 V, and every other crossing row met. Of these only the stress bench was rerun, with the mid-scale conversions, on commit 559b61d before the keepers of bits 4 to 0 (doc/runs/crossings_stress_midscale.log): at most 2.084 V, set by the comparator at ss, -40 C, 1.98 V.
- `make stress-codes` on commit c778639 (doc/runs/stress_codes.log): conversions ending at the codes 2^k - 1 and 2^k, k = 1 to 7, and at the 13 codes that hold lower plates low in the second park step, at the three corners and the four crossings, 189 runs from 1.685 to 2.084 V.
- `make offset-seeds` on commit af277b8 (doc/runs/offset_seeds.log): 270 conversions, every code exact. Not rerun on the drawn comparator, nor on the present DAC and logic.
- Not run: any extraction of the DAC, reset gates and reservoir, antenna checks of the drawn cells, and a clock duty cycle other than 50% in the logic bench.
