# DAC and reservoir design failures

The DAC drives each bottom plate from a NAND and a NOR pre-driver into a PMOS pull-up to VREF and an NMOS pull-down to VSS. TOP and REFN are reset to the reservoir through matched transmission gates. The failures below were met while sizing these blocks, and each paragraph gives the cause and the fix.

## Reset and join switches at 0.9 V

With regular devices the reset gate was almost off at slow_cold. At VCM = 0.9 V and AVDD = 1.62 V both devices sit near threshold, and a 1 um / 1 um gate measured 72 kohm to 1.2 Mohm over 0.75 to 1.05 V. A 12 um / 20 um regular gate still gave 2.1 to 75 kohm, far from the 1.3 kohm spread that -60 dBc allows. The join switch had the same cause, and with a regular PMOS the two reservoir halves were still 33 mV apart at the end of a conversion. We changed both to low-threshold devices. The reset gate is nfet_01v8_lvt 12/0.15 with pfet_01v8_lvt 20/0.35 and measures 0.40 to 1.19 kohm at slow_cold, a spread of 0.79 kohm. The join switch is a pfet_01v8_lvt 20/0.35 with a regular NMOS beside it, and it settles to 0.1 mV in 38 ns. The regular NMOS is kept because it holds 1.2 V in power-down, where a low-threshold one would leak.

## Driver skew with slow input edges

With 2 ns input edges the first pre-drivers spread their outputs over 0.6 ns at slow_cold. A rising input is detected by an NMOS near 0.73 V, but a falling input only once it drops below AVDD minus the 1.03 V threshold of the L = 0.35 um PMOS, which is 0.37 ns later. At PHD rise this turned the MSB pull-up on 0.58 ns before the other pull-downs. Making the pull-down enable locally from PHD did not help (0.59 ns), so PHD_B is used as it comes. The fix is in the pre-driver sizes. The NMOS are minimum width with L = 1 um and the PMOS are four times (NAND) and eight times (NOR) wider, so the NMOS-started edges are delayed until they meet the PMOS-started ones. The spread is now 0.47 ns at the AVDD/2 crossing of the driver gates and 0.37 ns at the output device thresholds.

## Plate slew imbalance

At slow_cold a pull-up with 1.2 V of gate drive carries 17 times less current per um than a pull-down. Even with the drivers switching together, the falling plates then moved within 1 ns while the rising ones took 6 to 9 ns, and TOP fell to 0.10 V on the 127 to 128 step. We doubled the pull-ups (12.8 um on the MSB) and cut the pull-downs to about 1/16 of their W/L, which gives 0.88 kohm and 1.1 kohm on the MSB. TOP now stays above 0.43 V at slow_cold. At fast_hot the pull-ups are the stronger ones, and TOP still dips to 0.16 V on that step with VCM at 0.9 V.

## Pre-driver nodes pushed past the rails

In the full converter the code inputs arrive from sky130_fd_sc_hd buffers with 0.1 ns edges, not the 2 ns edges the pre-drivers were sized with. The gate charge of the input devices then landed on UP, DN and the stack nodes, which carry only a few fF. DN fell to -0.47 V and the NAND stack node rose to 2.44 V at fast_hot, which put 2.45 V across the pre-driver devices. We placed a high-resistance poly resistor in every code input (37 kohm on bits 4 to 0, scaled down with the gate load on the upper bits) to stretch the edges to about 1 ns. The code-gated NMOS are now L = 0.15 um, which carries a seventh of the channel charge, and the code-gated NOR PMOS sits on the AVDD side, so DN only sees the quiet PHD_B device. The pre-driver nodes now stay between -0.16 V and 2.07 V at fast_hot.

## PHD lifted by the NAND stacks

Once the inputs were slowed, PHD still rose to 2.23 V at fast_hot when the code returned to 128. The L = 1 um PHD NMOS of seven bits coupled their rising UP nodes into PHD through the gate-to-channel capacitance. Only the MSB pull-up moves at PHD rise, so the other bits now use L = 0.15 um there, and PHD peaks at 2.01 V.

## MSB pull-up early at PHD rise

With the real phase generator PHD_B lags PHD, and the MSB pull-up switched 0.70 ns ahead of the pull-downs at slow_cold. We halved the width of the MSB PHD NMOS to 1.26 um, which brings the spread to 0.49 ns at slow_cold and 0.25 ns at fast_hot.

## Pull-down gate below VSS at PHD rise

The PHD_B-gated NMOS that pulls DN low while the drivers are off were L = 1 um. When PHD_B fell at the sampling instant their channel charge went into DN and took it 0.14 V below VSS before the PMOS pair pulled it up, which put 2.13 V across the NOR PMOS at fast_hot. These devices only set how fast the pull-downs turn off at tracking start, where the 0.5 ns rule does not apply, so they are now 0.42 um / 0.35 um with about a ninth of the channel charge.

## Small plates below VSS at tracking start

Between PHD falling and PHS rising the plates float for about 2 ns, and the turning-off pull-downs pushed BOT0 and BOTD to -0.24 V at fast_hot. A MIM of about 35 fF from each of BOTD, BOT0 and BOT1 to VSS (20 fF on BOT2) holds the kick near -0.08 V. A bottom-plate load does not enter the conversion, and the LSB segment still settles in under 1 ns.

## Code resistors without a temperature coefficient or noise

ngspice evaluates the body of res_xhigh_po as an expression, so the code resistors lost both their temperature coefficient and their thermal noise. A 5 um res_xhigh_po_0p35 read 36.7 kohm at -40, 27 and 105 C, and its noise at 1 kHz was 1.9 nV/rtHz, which is that of the heads alone. The code inputs now use res_high_po_0p35. Its 99.4 um resistor reads 97.0, 99.9 and 104.5 kohm at -40, 27 and 105 C (tt), and its noise matches 4kTR at 40.7 nV/rtHz. The resistors are 19 to 99 um long and give every code edge a time constant of about 0.9 ns with the gates behind it.

## DN below VSS when a code bit falls

When a bit was reset, the code NMOS released DN before the NOR PMOS pair took it over. While the bit was set, DS sat one threshold above DN, and the falling code first pulled DS lower through the 10 um code PMOS, so DN floated while the falling gate still coupled into it. At slow_cold_high DN6 reached -0.18 V, which put 2.157 V across XMDB6. The NOR pairs of bits 6 to 0 are now 0.84 um / 0.15 um, which is ample for the 0.42 um pull-down gates they drive, and the code edges are about twice as slow as before. Both PMOS of a pair are short, because with a short PHD_B PMOS under a 0.35 um code PMOS DS leaked down to VSS while the bit was set and the falling code took it to -0.13 V at fast_hot.

## PHD-gated devices on the driver outputs

The 10 um PHD PMOS of the MSB NAND lifted UP7 to 2.10 V at PHD rise, and its 1.26 um / 1 um PHD NMOS took UP7 to -0.095 V at PHD fall. In the NOR of bit 6 the 10 um PHD_B PMOS took DN6 to 2.07 V at PHD fall and to -0.15 V at PHD rise. The phase edges take about 0.3 ns, and a device that switches then gives the charge under its gate to an output node that only this device holds at that moment. The part it cannot return through its own channel grows with the square of L. These devices are now 0.84/0.25 and 0.42/0.5 in the MSB NAND and 0.84/0.15 in the NORs, with 0.84/0.15 PHD_B NMOS. The PMOS that are off in power-down keep L of at least 0.25 um, which leaks 0.01 nA/um at ff 105C against 107 nA/um at 0.15 um. Moving the PHD_B PMOS to the AVDD side of the NOR did not help. DS and DN then swing under the conducting code PMOS, and its channel took DF 0.8 V below VSS through the code resistor. At AVDD = 1.98 V every UP, DN, DS and DF node now stays within 0.045 V of the rails. At 1.62 V an UP node still rises 0.11 V above AVDD as its code rises, which leaves 1.73 V across the devices. At PHD rise the MSB pull-up and the pull-downs switch within 0.17 ns of each other at slow_cold (0.05 ns at the output device thresholds).

## MSB decision with slow code edges

With the slower code edges and a small code PMOS in the MSB NOR, BOT7 started to fall 0.4 ns after BOT6 started to rise at the MSB decision. TOP overshot to 1.56 V, and the plates held by their pull-downs followed its fall to -0.26 V (level 3, slow_cold_high, -0.17 V before). Bit 7 now has a 20 kohm code resistor for its larger gate load, keeps the 10 um code PMOS in its NAND and has a 2.52 um one in its NOR, so DN7 rises 0.04 ns after UP6 falls and the plates stay at -0.18 V.

## Plates below VSS when the pull-downs turn off

The L = 1.2 um pull-downs of bits 3 to 0 and the dummy gave about half of their channel charge to the plates when DN fell at tracking start, which took BOT3 to -0.045 V and BOTD to -0.076 V at fast_hot before the sampler joined them. These pull-downs and that of bit 4 are now a minimum switch at VSS under a device with its gate on AVDD, whose length sets the old Ron within 8 %. The kick is now below 0.01 V. Two 0.15 um devices in series were 20 to 47 % weaker than the single 0.3 um pull-down of bit 5, because short narrow devices have the higher threshold, and its plate dipped further when TOP moved. Bit 5 keeps its single device. The ballast of the small plates stays, since without it BOTD fell to -0.096 V when the code returned to 128 at slow_cold_high.

## All plates below VSS at the hold edge

The stress bench was meant to convert 0 V and then full scale, but its first sample was taken after VIN had already jumped, so every conversion it ran sampled 1.2 V. Once the jump was moved after the first sample, the pull-ups of bits 7 to 3 saw 2.16 V at fast_hot. After the reset gate opens, the thick segments turn off and put their channel charge on every plate and on TOP together, which all float until PHD rises about 2 ns later. With VIN at 0 V the plates went to -0.16 V. A MIM of about 135 fF (8 x 8 um) from each of BOT3 to BOT7 to VSS takes the dip to -0.09 V in a scratch run of the same deck. Slowing the gate line's fall would send more of the charge back to VIN, but it also delays the moment the switch is off against PHD, so the ballast was chosen. The plates' extra load does not enter the conversion.

The sampling core now slows the gate line and holds PHD until the gate line is low (see the sampler notes), and the dip is -0.034 V at fast_hot. We then removed each of the five MIMs in turn from copies of the extracted fast_hot and ss, -40 C, 1.98 V stress decks of commit 52cc759 and reran them in ngspice. Every one of them also holds a plate at tracking start or in a decision, so the MIM on BOT3 is the only one to go. The table gives the worst DAC device in each run. With all five in place it is 2.035 V at fast_hot and 2.046 V at ss, -40 C, 1.98 V.

| MIM removed | fast_hot | ss -40 C 1.98 V |
|---|---|---|
| BOT3 | 2.045 V (XMPS3, tracking start) | 2.046 V |
| BOT4 | 2.050 V (XMPS4, tracking start) | 2.042 V |
| BOT3 and BOT4 | 2.051 V (XMPS4), comparator 2.086 V at ss | 2.043 V |
| BOT5 | 2.054 V (XMPU5, tracking start) | 2.074 V (XMPU7, bit 5 decision) |
| BOT6 | 2.049 V (XMPU6, tracking start) | 2.055 V (XMPU6, bit 5 decision) |
| BOT7 | 2.043 V | 2.050 V (XMPU7, bit 5 decision) |
| BOT3 and BOT7 | 2.053 V (XMPS3) | 2.052 V (XMPS3, MSB decision) |
| all five | 2.073 V, comparator 2.106 V at the code return | 2.086 V, comparator 2.156 V at the code return |

Without the upper MIMs the plates fall faster when the code returns to 128, and TOP's faster fall put up to 2.156 V on the comparator. With the BOT3 MIM removed the stress bench reads 2.0688 V at fast_hot (set by cmp_en_b in the phase block) and 2.0834 V at ss, -40 C, 1.98 V (the comparator), as before.

## BOT5 below VSS in the MSB decision at high supply

At ss, -40 C and AVDD 1.98 V the stress bench read 2.114 V across the bit 5 pull-up and pull-down (`signoff sim scripts/crossings.toml stress --corner slow_cold_high`). In the MSB decision of the 0 V conversion the code steps from 128 to 64, so BOT7 falls and BOT6 rises while bits 5 to 0 are held at VSS. The MSB pull-down has AVDD on its gate. At ss, -40 C it sinks 0.41 mA at 1.98 V against 0.26 mA at 1.62 V, while the bit 6 pull-up has only VREF across its gate and sources at most 0.15 mA at either supply. DN7 and UP6 switched within 0.05 ns of each other, but BOT7 had fallen to 0.34 V when BOT6 had only reached 0.04 V. TOP fell from 1.42 V to 0.99 V in about 3 ns, 0.2 V past its final 1.19 V, and every plate held by a pull-down followed it. BOT5 is the largest of these plates, and its 0.42 / 0.3 um pull-down (3 kohm) could not hold it against 323 fF of coupling with only the 135 fF ballast beside it. BOT5 reached -0.134 V, BOT4 -0.113 V and BOT3 -0.088 V. At AVDD = 1.62 V a plate would have to fall 0.48 V below VSS to reach the limit, so only the high-supply crossings come close.

We made two attempts. Each was checked with the crossing run above and with the stress bench at fast_hot.

- The MSB pull-down was cut from 0.8 um to 0.6 um wide, so that at 1.98 V it sinks 0.29 mA, twice the bit 6 pull-up current, and BOT7 falls no faster than BOT6 rises. The crossing read 2.089 V, now set by the comparator, and BOT5 dipped to -0.091 V. At fast_hot the pull-ups are the stronger devices, and there BOT6 rose ahead of BOT7, TOP went up to 1.61 V (1.54 V before) and the comparator's latch NMOS saw 2.100 V (`signoff sim signoff/lentil_sar.toml stress --corner fast_hot`, 2.094 V before). The same supply thus bounds TOP's slope from both sides at the two process ends, and the 0.8 um device was restored.
- The bit 5 pull-down was doubled to 0.84 / 0.3 um, 1/8 of its pull-up in W/L. The crossing read 2.0895 V, set by the comparator (2.089 V at its decision, unchanged). BOT5 now dips to -0.077 V, and BOT4 at -0.109 V is the lowest plate (2.089 V across the bit 4 pull-up). This design was kept.

Doubling the bit 4 stack as well took BOT4 to -0.064 V in a scratch copy of the slow_cold_high deck. It left the crossing at the comparator's 2.089 V, so it was not kept.

With the kept design we reran the stress bench at the corners and the crossings and converted the end levels. The stress runs are `signoff sim signoff/lentil_sar.toml stress --corner X` and `signoff sim scripts/crossings.toml stress -j 4`, and the conversions are `signoff sim signoff/lentil_sar.toml dc_levels --corner X --at level=N`. The old figures of the last three crossings are those of the recorded crossing stress rerun.

| Run | Before | After |
|---|---|---|
| stress, typical | 1.8974 V | 1.8975 V |
| stress, slow_cold | 1.7766 V | 1.7766 V |
| stress, fast_hot | 2.0937 V | 2.0932 V |
| stress, ss -40 C 1.98 V | 2.1136 V | 2.0895 V |
| stress, ff 105 C 1.62 V | 1.7374 V | 1.7323 V |
| stress, ss -40 C 1.62 V, passives low | 1.7766 V | 1.7766 V |
| stress, ff 105 C 1.98 V, passives high | 2.0945 V | 2.0940 V |
| dc_levels, slow_cold, levels 3 and 252 | not rerun | codes 3 and 252 (0 LSB) |
| dc_levels, fast_hot, levels 3 and 252 | not rerun | codes 3 and 252 (0 LSB) |

The stronger pull-down moves little else. TOP's lowest point at ss, -40 C and 1.98 V dropped from 0.345 V to 0.321 V, at the hold of the full-scale sample where bits 6 to 0 fall together. The ten-seed comparator offset at fast_hot spans -0.62 to 3.51 mV, against -0.55 to 3.58 mV with the previous DAC in a copy of the configuration (`signoff sim signoff/lentil_sar.toml comparator --corner fast_hot`). The doubled gate delays DN5 by about 0.02 ns at PHD rise, and in a scratch run the driver spread at the AVDD/2 crossing became 0.19 ns at slow_cold (0.17 ns before).

## Pull-up gates and held plates at high supply

With AVDD at 1.98 V the stress bench still put up to 2.087 V across DAC devices. The limit is 2.1 V, and we aim for 2.05 V. Two events set these figures.

At the hold edge the plates float between PHS falling and PHD rising. At fast_hot PHT falls at 3346.2 ns and PHS at 3349.1 ns. GATE falls from 1.64 V to 0 V between 3349.8 and 3351.0 ns, and PHD crosses AVDD/2 at 3351.3 ns. The thick segments give their channel and overlap charge to the plates and to VIN. The plates first fall together with VIN, which sits behind the bench's 1 kohm (VIN -0.058 V at 3350.4 ns). Once the segments are off, VIN recovers, but the plates stay low until the drivers take them at 3351.7 ns. BOT7 reaches -0.088 V, BOT6 -0.081 V, BOT5 -0.070 V and BOT2 -0.058 V. The DAC adds to this at PHD rise. The PHD-gated PMOS of every NAND (5.04/0.35 on bit 6, 1.68/0.35 on bits 4 to 0) gave its channel charge to UP as it turned off, and every UP node rose 24 mV above AVDD just as the plates reached their lowest. The pull-ups of bits 7, 6 and 5 saw 2.087, 2.083 and 2.073 V.

In the MSB decision at ss, -40 C and 1.98 V, BOT7 still falls well ahead of BOT6 (see the section above). TOP fell from 1.423 V to 1.001 V within 3.5 ns, and every plate held by a pull-down followed it. The 0.42 um stack of bit 4 has twice the time constant of bit 5 with the same ballast beside it. BOT4 reached -0.104 V, which put 2.084 V across its pull-up and across the AVDD-gated device of its stack. BOT3 reached -0.082 V, BOT5 -0.072 V and BOT2 -0.064 V.

We made three attempts, each checked with `signoff sim signoff/lentil_sar.toml stress --corner fast_hot` and `signoff sim scripts/crossings.toml stress --corner slow_cold_high`. The post-script deletes the raw file, so the DAC figures come from `ngspice -b run.sp` rerun in a copy of each run folder. The benches now simulate the comparator from its extraction, which sets the bench maximum, and that extraction changed between attempts 1 and 2. The figures before the change come from a copy of the attempt 1 decks with the old DAC.

- The PHD-gated PMOS of bits 6 to 0 became 0.42/0.25. The code is parked at 128 whenever PHD falls, so the code PMOS already holds UP high for these bits, and the PMOS only has to keep the gate a NAND. The stack of bit 4 was tripled and those of bits 3 and 2 doubled. UP6 to UP0 now stay within 4 mV of AVDD at PHD rise. In the MSB decision BOT4, BOT3 and BOT2 stayed above -0.041, -0.051 and -0.032 V, and BOT5, with its pull-down unchanged, reached -0.070 V.
- The bit 5 pull-down was widened to 1.26 / 0.3 um and the bit 4 pull-up to 2.4 um, to hold BOT5 in the MSB decision while bit 4 still rose as fast as before against it in the bit 5 decision. BOT5 stayed above -0.06 V, but the wider pull-up barely sped up BOT4, because its current is near saturation at ss, -40 C, and TOP falling holds BOT4 back. BOT7 and BOT6 fell to -0.079 V in the bit 5 decision. This attempt was dropped.
- On top of the first attempt, the PHD PMOS of the MSB NAND was moved to VREF, with its n-well, and widened to 1.68/0.25. UP7 then sat at VREF while tracking, so the MSB pull-up had no gate overdrive and its gate no longer spanned AVDD plus the dip at the hold edge. The bit 5 pull-down became 1.0 / 0.3 um, between the two earlier widths. Every DAC device at ss, -40 C and 1.98 V stayed at or below 2.049 V, and XMPU7 left the list at fast_hot. The idle MSB pull-up leaked into the plate, and through the sampler into VIN, while tracking. At fast_hot with VIN at 0 V this raised VIN by 0.22 mV through the bench's 1 kohm, about 0.2 uA, and the leak vanishes as VIN approaches VREF. That bow in the held samples took sampler_thd at fast_hot to -81.42 dBc (-92.32 dBc with the MSB NAND restored), and model_thd_agreement missed with 15.55 dB against its 3 dB (`signoff sim signoff/lentil_sar.toml sampler --corner fast_hot`). The MSB NAND was restored and only the bit 5 width was kept.

| Run | fast_hot, max_thin_oxide_v | fast_hot, worst DAC device | ss -40 C 1.98 V, max_thin_oxide_v | ss -40 C 1.98 V, worst DAC device |
|---|---|---|---|---|
| before | 2.1122 V | XMPU7 2.087 V | 2.1219 V | XMPS4, XMPU4 2.084 V |
| attempt 1 | 2.1131 V | XMPU7 2.090 V | 2.1220 V | XMPU7 2.080 V, then XMPD5 2.050 V |
| attempt 2 | 2.0878 V | XMPU7 2.090 V | 2.0915 V | XMPU7 2.080 V, then XMPD7 2.059 V |
| attempt 3 | 2.0815 V | XMPU6 2.062 V | 2.0915 V | XMPU6 2.049 V |
| kept design | 2.0879 V | XMPU7 2.090 V, then XMPU6 2.063 V | 2.0891 V | XMPU7 2.080 V, then XMPD7, XMPD6 2.051 V |

With the kept design at ss, -40 C and 1.98 V, BOT5 reaches -0.053 V in the MSB decision and BOT7 and BOT6 -0.071 V in the bit 5 decision, where XMPD7 and XMPD6 read 2.051 V. The comparator extraction changed again before these last runs, and with the earlier one the same DAC sizes of bit 5 left BOT7 and BOT6 at -0.065 V (attempt 3).

The bench maxima of the first two rows are the comparator and its output buffers on the earlier extraction, and those of attempts 2 and 3 and of the kept design at ss, -40 C the comparator. With the kept design the fast_hot maximum is XMPU7 itself, as the signoff run prints it (2.088 V). The reruns in a copy of a run folder reproduce the signoff run's figures within 3 mV.

The kept design is attempt 1 with the 1.0 um bit 5 pull-down. We ran the other checks with it.

| Run | Command | Figure |
|---|---|---|
| stress, ff 105 C 1.98 V, passives high | `signoff sim scripts/crossings.toml stress --corner fast_hot_high_passives_high` | 2.0762 V, set by XMPU7 (2.076 V) |
| dc_levels, slow_cold, level 3 | `signoff sim signoff/lentil_sar.toml dc_levels --corner slow_cold --at level=3` | code 3 (0 LSB) |
| dc_levels, fast_hot, level 252 | `signoff sim signoff/lentil_sar.toml dc_levels --corner fast_hot --at level=252` | code 252 (0 LSB) |
| powerdown, fast_hot | `signoff sim signoff/lentil_sar.toml powerdown --corner fast_hot` | 3.2 nA (AVDD plus VREF) |
| sampler, fast_hot | `signoff sim signoff/lentil_sar.toml sampler --corner fast_hot` | sampler_thd -92.32 dBc, model_thd_agreement 4.07 dB (missed, 3 dB allowed). The old DAC gives -92.17 dBc and 4.25 dB in the same bench, run from a copy of the project with the old lsar_dac, so the gap does not come from this change |

What is left above 2.05 V at fast_hot comes from the hold-edge dip itself. XMPU7, XMPU6 and XMPU5 (2.090, 2.063 and 2.053 V) see AVDD on their gates against their plates, and the pfet segments of the sampler on BOT7 see 2.067 V, with PHS_B at AVDD. At ff, 105 C and 1.98 V with high passives XMPU7 reads 2.076 V. The DAC only sees PHD and PHD_B, so none of its devices can hold the plates in that window, and a gate parked lower costs input leakage (see attempt 3). The fix belongs in the sampling core. In a scratch copy of the attempt 1 fast_hot deck we removed one of the two fingers of the gate-line pull-down from the extraction. GATE then fell over about 2 ns and returned more of its charge to VIN while the segments were still on. BOT7 reached -0.067 V instead of -0.088 V, BOT6 -0.061 V and BOT5 -0.054 V. XMPU7 read 2.062 V, XMPU6 2.042 V and the BOT7 pfet segment 2.047 V. GATE was still at 0.36 V when PHD rose, which is below the segments' threshold with VIN at 0 V but leaves less margin, so a slower gate line has to be checked against PHD at slow_cold and with a high input. lsar_boost and lsar_phase were not changed in that round. The gate line and the driver enable were later changed in the sampling core, and the dip is now -0.034 V (see the sampler notes, hold edge).

## Return to 128 at mid-scale codes

The stress bench used to convert 0 V and 1.2 V only, so the return to 128 in cycle 11 either raised bit 7 alone or lowered bits 6 to 0 alone. The bench now also converts 127.5 and 63.5 LSB. In the return from code 127 (0111 1111) bit 7 rises while bits 6 to 0 fall. At fast_hot DN7 fell when DF7 crossed the NOR's low threshold, about 16678.7 ns, but UP7 only fell once DF7 had passed the NAND's high threshold, near 16679.0 ns. The pull-downs of bits 6 to 0 came on in between, so BOT7 floated while the other plates pulled TOP down, and it reached -0.233 V. The pfet segment fingers of BOT7 in the sampler then saw 2.213 V (`signoff sim signoff/lentil_sar.toml stress --corner fast_hot`, commit 09c79ec with the new stress deck). The float comes from the two thresholds of one code input and from unequal code edges. Bit 7 rises through a 20 kohm resistor into 45 fF, while the lower bits fall through resistors with a smaller load.

Each attempt below was judged with the same command and corner.

- The park was split into two monotone steps in lsar_ctrl. Bit 7 rises at the edge that ends the search, and bits 6 to 0 fall at the next falling edge, 208 ns later, while TOP still floats. Both steps are of a kind that the 0 V and 1.2 V conversions already ran, and in the one where bit 7 rises nothing else moves. The bench then read 2.127 V on XMPU6, XMPD6 and the BOT6 segment fingers, in the second step of the return from code 63. BOT6 stays low there, held by its 0.42 um pull-down, while bits 5 to 0 take TOP down by 63 LSB, and it followed TOP to -0.122 V.
- The bit 6 pull-down was doubled to 0.84 um. The return from 63 then read 2.084 V. At 1.26 um the bit 6 decision read 2.103 V, because BOT6 fell ahead of BOT5 and dragged the held BOT7 down. One device cannot both match the rising slew and hold a plate against the others.
- Each of bits 7, 6 and 5 got a keeper, a 4, 4 and 2 um NMOS that a NOR4 turns on once a 5 ns copy of the code input and of PHD_B have fallen as well. The matched pull-down still sets the falling slew, the keeper holds a plate that stays low, and a rising code or PHD_B releases it at once. A first version took PHD_B without the delay. The keepers then came on at PHD rise, BOT6 fell ahead of BOT7 in the 1.2 V conversion, and TOP dipped to 0.14 V at slow_cold (0.36 V before). With the delayed copy TOP stays above 0.36 V at slow_cold and 0.42 V at fast_hot.

| Run (stress bench with the mid-scale conversions) | fast_hot | slow_cold | ss, -40 C, 1.98 V |
|---|---|---|---|
| before, commit 09c79ec | 2.213 V, BOT7 segments, return from 127 | | |
| park in two steps | 2.127 V, BOT6, return from 63 | | |
| and bit 6 pull-down 0.84 um | 2.088 V, XMPU7 at the hold edge (2.084 V return from 63) | | |
| park in two steps and keepers, kept | 2.0885 V, XMPU7 at the hold edge | 1.778 V | 2.085 V, comparator |

The fast_hot and slow_cold figures of the kept design come from `signoff sim signoff/lentil_sar.toml stress --corner X` and the crossing from `signoff sim scripts/crossings.toml stress --corner slow_cold_high`, on the extracted core and comparator at commit 603ac4b plus the delayed PHD_B. With the kept design the worst devices at fast_hot are those of the hold edge and of cmp_en_b, and no return to 128 is among the ten worst.

An asynchronous PD in the middle of a search still parks the code in one step, because the logic's reset sets all eight bits at once. PD in the high half of cycle 10 of a conversion of code 127 is therefore the same mixed step as before. A scratch copy of benches/stress_codes.sp with PD at 6.40 us read 2.147 V across the BOT7 segment fingers at fast_hot (commit 0daff00), and 2.149 V with the keepers of the lower bits (commit c778639, next section). No bench of the sign-off asserts PD during a search, and the case is listed in signoff/pending.

The ballast figures beside XCB4 to XCB7 were measured before the keepers were merged, and the ballast has not been removed again with the keepers in place.

## Lower plates held low in the second park step

The mid-scale conversions and `make stress-codes` never ended at a code in which one of bits 4 to 0 is clear and the rest of bits 6 to 0 are set. In the return to 128 from code 119 (0111 0111), the second park step clears bits 6, 5, 4, 2, 1 and 0 together and takes TOP down by 119 LSB, while BOT3 stays low. BOT3 was held only by its pull-down stack (0.84/0.95 under 0.84/0.15), which is sized to match the pull-up's slew, and it had neither a keeper nor ballast. It followed TOP to -0.130 V at fast_hot and to -0.165 V at ss, -40 C, 1.98 V with passives high, which put 2.110 and 2.145 V across XMPU3, XMPS3 and the BOT3 pfet segment. Code 247 gives the same step, and code 96 read 2.092 V at the second corner. BOT4 has its ballast and stayed under the limit (-0.092 V at code 111). The sign-off now converts these codes in the row return_thin_oxide_stress, and `make stress-codes` converts them at the crossings.

Each attempt was judged by ngspice reruns of copies of the code 119 run folders from `signoff sim scripts/stress_codes.toml stress_codes --at level=119`, with the netlist of the attempt in place of lsar_dac, at fast_hot and at ss, -40 C, 1.98 V. The PD case of the section above was rerun in the same way.

- The keeper of bits 7 to 5 was copied to bits 4 to 0 (1 um on bit 4, 0.84 um on bit 3, 0.42 um on bits 2 to 0). BOT3 stayed above -0.05 V, but the eight NOR4 gates on the shared PHD_B copy (250 kohm into 20 fF) coupled it to -0.095 V as the falling codes discharged their PMOS stacks, which put 2.075 V across the keepers' PMOS.
- The shared PHD_B copy became 50 kohm into 100 fF, with the same 5 ns. It now moves by 27 mV, and fast_hot read 2.063 V, set by the comparator. The delayed code copy of the lower bits hung from DF behind the 100 kohm code resistor, though, so DF first fell only to 0.25 V and each lower bit fell 0.44 ns later than before. In the PD case this happened to hold BOT7 at -0.054 V (2.062 V), but it shifts the driver timing of every decision, so it was not kept.
- Kept: the delayed copies of bits 4 to 0 are taken from the code input ahead of the code resistor. DF falls as before, and the NOR4 adds about 2.5 fF to it.

| Run | Before | Kept design |
|---|---|---|
| code 119, fast_hot | 2.1099 V, BOT3 -0.130 V | 2.0635 V (comparator), BOT3 -0.048 V at tracking start, worst DAC device 2.042 V |
| code 119, ss, -40 C, 1.98 V | 2.1336 V | 2.0833 V (comparator), BOT3 -0.034 V, worst DAC device 2.034 V |
| code 119, ss, -40 C, 1.98 V, passives high | 2.1448 V, BOT3 -0.165 V | 2.0835 V (comparator), BOT3 -0.036 V |
| code 96, ss, -40 C, 1.98 V, passives high | 2.0915 V, BOT3 -0.111 V | 2.0822 V (`signoff sim` with a scratch corner) |
| PD at 6.40 us in code 127, fast_hot | 2.1464 V | 2.1489 V |

With the kept design DF0 dips to -0.062 V at tracking start (-0.034 V before), where the keeper's NOR4 now hangs on it as well, and the devices on DF0 see 2.042 V at fast_hot. The PD case grows by 2.5 mV, within the tenth of its 47 mV excess that a change here may cost.
