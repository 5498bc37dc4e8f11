# Comparator

lsar_comp is a StrongARM latch followed by a NAND set-reset latch. While CKC is low, four pfet_01v8 switches hold the input-pair drains (fp, fn) and the latch nodes (lp, ln) at AVDD and the tail is off. When CKC rises the tail turns on, the input pair discharges fp and fn, and the cross-coupled pair regenerates once the latch NMOS turn on. The side of the larger input falls, so lp falls when INP is above INN and sets OUTP. Both latch nodes return high in reset and the set-reset latch holds the decision until the next evaluation. No current flows after a decision or in reset, apart from the tail node charging through the input pair (about 20 nA at the end of a 208 ns reset, falling as 1/t).

Each latch node reaches its NAND gate through two minimum inverters. Both inverters are in the same state at the start of every evaluation, so lp and ln see equal loads whatever the held decision is.

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| input pair | nfet_01v8 | 24/1 | W·L of 24 um² gives 1.0 mV pair sigma. gm/ID is 16 at VGS 0.75 V at slow_cold |
| tail | nfet_01v8 | 0.5/2 | weak, so the tail falls over several ns and the kick on TOP and REFN stays common mode (see below) |
| latch NMOS | nfet_01v8 | 2/0.5 | W·L of 1 um², refers about 0.35 mV sigma to the input |
| latch PMOS | pfet_01v8 | 2/0.5 | W·L of 1 um², regenerates late and refers under 0.05 mV |
| reset | pfet_01v8 | 1/0.35 | small load on the internal nodes, low leakage |
| inverters | nfet_01v8, pfet_01v8 | 0.42/0.35, 0.84/0.35 | minimum load on lp and ln |
| NAND gates | nfet_01v8, pfet_01v8 | 1/0.35 | drive one sky130_fd_sc_hd__buf_2 each |

## First-cut results

These figures come from the first cut in block testbenches with plain 2.7 pF inputs, before the tail, drain hold and latch changes described below. The drain hold makes a 1 mV decision at slow_cold and 0.74 V take 24.7 ns and raises the energy to about 1.06 pJ. The converter benches in the README give the current offsets.

All figures are from the schematic with junction areas, run in scratch testbenches. Each input is loaded by 2.7 pF to VSS and driven from the common-mode source through 10 kΩ (1 MΩ and 1 GΩ for kickback), and each output drives one buf_2. CKC has 0.2 ns edges and a 416.67 ns period.

The decision time runs from CKC crossing AVDD/2 to the toggling output crossing AVDD/2. The sign of the input alternates every cycle, so every decision overturns the previous one. The table gives the worst of both signs.

| Corner | VCM (V) | 1 mV (ns) | 10 mV (ns) | 100 mV (ns) |
|---|---|---|---|---|
| typical | 0.74 | 2.2 | 1.9 | 1.5 |
| typical | 0.90 | 1.5 | 1.2 | 1.1 |
| typical | 1.06 | 1.5 | 1.1 | 1.0 |
| slow_cold | 0.74 | 3.1 | 2.9 | 1.9 |
| slow_cold | 0.90 | 1.9 | 1.5 | 1.3 |
| slow_cold | 1.06 | 1.8 | 1.3 | 1.2 |
| fast_hot | 0.74 | 1.8 | 1.6 | 1.3 |
| fast_hot | 0.90 | 1.3 | 1.1 | 1.0 |
| fast_hot | 1.06 | 1.2 | 1.0 | 0.9 |

The limit is 50 ns at 1 mV at slow_cold. A 1 mV decision that follows a 1.2 V input of the other sign is also correct at slow_cold and fast_hot. At ff 105 C with AVDD 1.62 V and at ss -40 C with AVDD 1.98 V the slowest 1 mV decision is 2.2 ns and 2.9 ns.

The offset is measured with a staircase ramp of the differential input at VCM 0.9 V, one decision per 0.2 mV step from -8 to +8 mV and back. The flip point of each direction is the midpoint of the two steps around the change, and the offset is the mean of both. Without mismatch the offset is below 0.05 mV at every corner and at VCM 0.74, 0.9 and 1.06 V (0.05 mV steps), and the hysteresis is within one step. The mismatch runs use the kit's tt_mm, ss_mm and ff_mm sections with `.option seed`.

| Seed | typical (mV) | slow_cold (mV) | fast_hot (mV) |
|---|---|---|---|
| 1 | +0.3 | +0.5 | +0.3 |
| 2 | +1.3 | +1.3 | +1.5 |
| 3 | +1.0 | +1.1 | +1.1 |
| 4 | +1.7 | +1.7 | +1.5 |
| 5 | -1.3 | -1.3 | -1.3 |
| 6 | +0.9 | +1.1 | +0.9 |
| 7 | -1.1 | -1.1 | -1.3 |
| 8 | -0.3 | -0.3 | -0.3 |
| 9 | +0.5 | +0.6 | +0.5 |
| 10 | -0.1 | -0.1 | -0.1 |
| sample sigma | 0.99 | 1.02 | 1.03 |

A fit of the typical offsets to the drawn threshold differences gives 0.96 times the input pair, 0.06 times the latch NMOS and 0.005 times the latch PMOS, which predicts a sigma of 1.02 mV. The specification's limit is ±6 mV.

Kickback moves both inputs down together by 25 mV at typical (21 mV at slow_cold, 29 mV at fast_hot), about 67 fC per input. Most of it comes from the tail node, which floats up to VCM minus a threshold during reset and is pulled to VSS when CKC rises. The kick is common mode only while TOP and REFN have equal capacitance, so a 1 % difference between them leaves 0.25 mV. The differential kick at the decision instant is below 0.03 mV for a 1 mV input. With floating inputs the residual at the next decision is below 0.01 mV, also after a 100 mV input.

At typical a decision takes 0.55 to 0.59 pJ from AVDD at VCM 0.9 V (0.48 pJ at 0.74 V, 0.70 pJ at 1.06 V), and CKC is loaded by 38 fC, 0.07 pJ from the phase generator. At 1.6 M decisions per second this is 1.0 uW at VCM 0.9 V. Noise has not been estimated yet.

## Design failures

**Memory of the previous decision.** In the first cut the NAND gates took lp and ln directly. The NAND whose output is low has its series NMOS on, so the latch node on that side carries a larger gate capacitance and falls more slowly. The comparator then kept its previous decision for ±1 mV inputs and overturned it only at ±10 mV. We placed two minimum inverters between each latch node and its NAND input. Both start every evaluation in the same state, and the 1 mV decisions now alternate correctly at every corner.

**Input-pair drains above AVDD.** In the converter stress bench fn reached 2.42 V at fast_hot, and fp 2.37 V. With the weak tail, the input pair forms its channel after CKC has already released the drain reset, and the model draws 40 % of that channel charge from the drain. The floating drain then rose about 0.3 V above the 0.1 V step that the reset switch itself releases. The losing drain rose the same way after the decision, while the tail fell towards VSS. We now hold fp and fn with small reset switches on a delayed clock (rst) until the tail has settled, about 3 ns at fast_hot and 10 ns at slow_cold. A NAND of CKC and the delayed clock ends the hold, so the reset still comes back at once when CKC falls. After the decision the losing drain is bled into the tail through a weak switch on lpb or lnb, so it acts only once a latch node has fallen. A clamp from the tail to VSS on the same signals was tried and dropped, because at slow_cold and VCM 1.06 V it kept a half-reset latch node low through the whole reset and drew 100 uA. The hold makes a 1 mV decision at slow_cold and VCM 0.74 V take 24.7 ns, and it raises the energy per decision at typical and VCM 0.9 V from 0.57 pJ to about 1.06 pJ. Part of the increase is the tail current that flows through the drain reset switches during the hold, and part is the 50 fF delay capacitor.

**Latch nodes kicked above AVDD at reset start.** When the reset turned on, the latch node that had fallen rose fast and coupled through the cross-coupled gates into the node that was still high, which reached 2.15 V at fast_hot. An NMOS switch on ckb now joins lp and ln during reset, so the high node discharges into the low one rather than overshooting. The lp and ln reset switches are at minimum width, which keeps their release step at CKC rise under 0.07 V.

**Set-reset latch flips.** A flip of the set-reset latch showed two faults in the stress bench. The internal stack node of the NAND that turns off fell 0.3 V below VSS, and the output that stayed high was kicked 0.15 V above AVDD at fast_hot. Small MIM capacitors on both stack nodes (sp, sn) and on OUTP and OUTN hold these nodes within 0.1 V of the rails. The same kind of capacitor damps the rst and rstb nodes of the delayed clock.

With these changes the worst comparator device in the stress bench sees 1.89 V at typical, 1.79 V at slow_cold and 2.08 V at fast_hot. What remains is lnb, which the fast rise of ln at reset start couples up to 0.1 V above AVDD at fast_hot and 0.17 V above it at slow_cold.

## Differential kickback through the DAC drivers

With the DAC array on TOP and the replica on REFN, the first comparator bench read 19.6 mV of offset at every seed. When the tail switched on, TOP fell by 44 mV within the first nanosecond and REFN by 11 mV, although both settled to the same 26 mV drop. The reason is that REFN's replica plate sits straight on VSS while TOP's plates reach their rails through the driver resistances (about 1 kohm for the MSB), so for the first nanosecond TOP looks like a much smaller capacitor. The 4 um / 0.5 um tail pulled the tail node down in about 0.1 ns, and the latch had decided before the plates recovered. We cut the tail to 0.5 um / 2 um, so the tail node now falls over several nanoseconds and the kick is spread over a time that the drivers can follow. The systematic offset in the comparator bench dropped to about 1 mV.

## Reset-edge overshoots once stress was judged from t = 0

With the stress bench judging every instant and the crossings run, three comparator nodes sat within 50 mV of the 2.1 V limit.

- lnb and lpb went to 2.08 V at fast_hot as the latch was reset. The bleed devices were 0.42/2, and their channel carried the drain's rise into lnb. At 0.42/1 they still lifted it to 2.08 V at ss, -40 C and 1.98 V, so they are now 0.42/0.5, which is still a fifth of the latch PMOS. A 10 fF MIM on lnb was tried first and took only 11 mV off.
- fn rose to 2.07 V at CKC rise, because the input pair pushes channel charge into its drains as the tail falls. The drain holders went from 0.42 um to 0.6 um. At 0.84 um their release step took fp to 2.05 V instead.
- fp fell to -0.09 V at ss, -40 C and 1.98 V when the code returned to 128 at the end of a conversion. TOP then falls by up to 0.74 V just as the reset starts, and the input device still conducts. The CKC-gated pull-ups went from 0.6 um to 1.2 um, which halves the dip.

In the stress bench as it then was, the comparator's devices saw at most 2.06 V at every corner and crossing. Once the bench's first conversion sampled 0 V as intended, the latch NMOS xnlp and xnln read 2.09 V at fast_hot in the CI run on commit e4659a3, when TOP sits near 1.5 V in the MSB decision.

## Latch regeneration during reset

The stress bench on commit a1e6593 read 2.093 V across the latch NMOS at fast_hot and 2.089 V across the input device and the drain holder of fp at ss, -40 C and 1.98 V. We traced both in copies of the stress run folders (`signoff sim signoff/lentil_sar.toml stress --corner fast_hot` and `signoff sim scripts/crossings.toml stress --corner slow_cold_high`), with the comparator subcircuit edited in cells.spice and each device's worst terminal pair ranked from the saved transient.

- fast_hot, reset start. TOP sits near 1.47 V and REFN at 0.9 V. While the reset pulls fp and fn up, the tail is charged through the TOP-side input device, which holds fp low until the tail reaches about 0.74 V. fn has no such load and reaches AVDD in 0.4 ns. The latch NMOS then see unequal sources, and the latch regenerates inside the reset with lp low and ln high, faster than the 0.84 um equaliser can join them. When the input device cuts off, fp and lp jump by 0.6 V in 0.2 ns and couple into ln through the gates of xnlp and xplp. ln reached 2.093 V.
- ss, -40 C, 1.98 V, evaluation start. The tail falls from 0.89 V, and the input device on TOP (1.48 V) forms its channel with charge taken from fp. Only the 0.6 um drain holder holds fp then, because the CKC-gated pull-up is already off. fp reached 2.089 V.

Three attempts, each run at both cases:

| Attempt | Change | fast_hot, worst comparator device | ss -40 C 1.98 V, worst comparator device |
|---|---|---|---|
| 1 | lp and ln holders gated by rst and doubled to 0.84 um, drain holders doubled to 1.2 um, rst driven by a 0.42/1 PMOS so the wider holders release slowly | 2.113 V, ln at reset start | 2.073 V, lpd (fp no longer above 2.06 V) |
| 1b | as 1 with the CKC-gated pull-ups cut to 0.6 um | 2.104 V, ln | 2.068 V, the OUTN buffer |
| 1c | only the lp and ln holders gated by rst and doubled | 2.105 V, ln | 2.089 V, fp |
| 2 | a PMOS equaliser on CKC beside the NMOS one, 0.84 um and 1.68 um, with and without the wider drain holders | 2.12 to 2.21 V, lp and ln at CKC rise | 2.10 to 2.16 V |
| 3 | equaliser widened from 0.84 um to 2 um, drain holders 0.6 to 1.2 um, CKC-gated pull-ups 1.2 to 0.6 um | 2.071 V, OUTN in a set-reset latch flip | 2.076 V, lnb at reset start |
| 3b | as 3 with the CKC-gated pull-ups kept at 1.2 um | 2.071 V, OUTN | 2.082 V, lnb |

Stronger pull-ups on the latch nodes made the overshoot worse, because they also speed up the low node that couples into the high one. The PMOS equaliser turns off at CKC rise with both latch nodes floating at AVDD, and its channel charge lifts both of them. Attempt 3 removes the cause. The 2 um equaliser joins lp and ln before the latch can regenerate, so both rise together and fp's late jump no longer finds one of them already at AVDD. The drain holders are doubled, so fp is held twice as firmly at evaluation start. The kept design is attempt 3 as finally carried to the layout below. Variants of it with rst driven by the weaker PMOS read rst itself at 2.065 to 2.071 V at fast_hot and were not kept.

With attempt 3 the ten-seed comparator offset is -0.59 to 3.47 mV at fast_hot and -0.77 to 3.29 mV at slow_cold, against -0.62 to 3.51 mV and -0.99 to 3.29 mV before (`signoff sim signoff/lentil_sar.toml comparator --corner X`, schematic comparator).

Attempt 3 was then carried to the drawn comparator, whose extraction the converter benches simulate, and two consequences of it were mended there (stress runs as above, on a copy of the project with the committed DAC).

| Step on the extraction | fast_hot, worst comparator device | ss -40 C 1.98 V, worst comparator device |
|---|---|---|
| attempt 3 | under 2.068 V (bench 2.0887 V, the DAC) | 2.088 V, ckb at reset start (xdp1, xdp2) |
| ckb driver doubled to 1.68/0.84, because the 2 um equaliser's channel lifted ckb | under 2.068 V | 2.090 V, lpb at reset start |
| lpb and lnb buffer PMOS doubled to 1.68 um | under 2.068 V | 2.078 V, lpb at reset start |
| with the present DAC and phase block | 2.066 V (bench 2.087 V, the DAC) | 2.1025 V, the bleed device xbfp (lnb 2.06 V against fp -0.05 V) at the reset after the last conversion |
| rst driver NMOS doubled to 0.84 um and CKC-gated pull-ups back at 1.2 um | 2.065 V, OUTN against sn | 2.083 V, lpb |

With the stronger ckb driver the equaliser turns on sooner, and the low latch node rises faster under its buffer. The channel that forms under the buffer NMOS and the bleed device then takes its charge from lpb, which the 0.84 um PMOS could not return in time. Once the DAC and phase block changes were in, the reset after the last conversion at ss, -40 C and 1.98 V went over the limit. TOP fell from 0.97 V to 0.36 V in 1.2 ns as the code returned to 128, and it pulled fp to -0.05 V through the input device while only the 0.6 um CKC-gated pull-up held it, because the doubled drain holders had slowed the fall of rst behind its 0.42 um NMOS. The last step restores both, and it is kept (runs on copies of the stress decks of the committed design with the extracted devices resized, then drawn).

What remains above 2.05 V in the comparator is two edges that the attempts did not remove.

- OUTN reached 2.071 V at fast_hot in the schematic when the set-reset latch flips (on the extraction it stays under 2.068 V). OUTP rises in 0.2 ns, and xsn2 turns off under it and leaves its channel charge on OUTN, which then has no conducting device to AVDD until xsn4 pulls it down.
- lpb and lnb reach 2.083 V at ss, -40 C and 1.98 V when the low latch node rises at reset start, for the reason above, now against the 1.68 um buffer PMOS.
