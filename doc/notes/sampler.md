# Sampling core design notes

The sampling core is lsar_phase, lsar_boost and the nine switch segments in lsar_sampler. Each segment is a bootstrapped nfet_g5v0d10v5 with a pfet_01v8 in parallel on PHS_B. The notes below cover the failures we met in schematic simulation, each with its cause and the fix now in the netlists.

## Failures met

**Delay stages kicked past the rails.** The first gap stages were pairs of L = 2 um inverters loading each other. A fast input edge coupled through the gate overlap of the long devices into the slow node, which reached 2.11 V and -0.31 V at typical. Each stage is now an L = 0.7 um inverter charging a 102 fF MIM load, followed by a restoring inverter. The overlap is small against the load, so the slow node stays within 30 mV of the rails at fast_hot.

**C3 bottom plate pulled below VSS.** The bottom plate was first released by PHS_B at the same moment as the gate line started to charge from BOOT. BOOT dropped by 0.25 V, and the plate followed it through C3 because its only path was through the pair to VIN behind the 1 kOhm source. It reached -0.17 V, which put 2.15 V across the pfet of the pair at fast_hot. The plate is now held by HOLD = NOR(PHS, GATE), so it stays on VSS until the gate line is up. The thin nfet on PHS was dropped from the pair, because it would have seen the same 2.15 V.

**HOLD kicked by its own driver.** A slow HOLD made by an L = 4 um inverter had the same overlap problem as the delay stages and swung from -0.70 V to 2.40 V. Built from thick devices on GATE with a 20 fF load, HOLD still rose to 2.09 V as GATE charged. The thick devices are now at or near minimum width, HOLD carries a 34 fF MIM, and the pull-down on the plate is 4 um wide. HOLD peaks at 2.03 V and the plate dips to -33 mV at fast_hot.

**NOR output kicked a static input.** When the output of a NOR2 fell, the on pfet next to the output coupled the edge into the static input, which dipped to -0.12 V at fast_hot (2.105 V across the restoring pfet). Swapping the pfet order left an inner node floating, and it was charged to 2.25 V. The original order is kept with 1 um pfets in the NOR2 and a stronger restoring inverter in each delay stage.

**Stack node kicked past AVDD.** In the NOR2 that makes SPL, SPLIT_A and PD_A rise together at power-up and whenever PD is asserted during a conversion. Both pfets turned off at once and their gates kicked the floating node between them 0.48 V above AVDD, which put 2.35 V across the output pfet at typical in the converter stress bench. We first tried a minimum keeper from each inner node to the far rail. It held the node there, and a falling input then kicked it 0.33 V below VSS against a pfet well on AVDD. Every inner stack node in lsar_phase now carries a MIM load instead (102 fF in the NOR2, 52 fF in the NOR3 and NANDs). SPLIT_A moved to the output end of its NOR2, so SPL still falls without charging that load.

**First stages kicked by the input buffers.** The buffer edges coupled through the gate overlap of the first L = 0.35 um stages and took their outputs up to 0.22 V past the rails at fast_hot. A 20 fF MIM on each first-stage output (pd_b, track_b, spl_n, ckc_n and the PHT gate output) keeps them within 80 mV. cmp_en_b had one too, until CMP_EN_A was given a slow edge (see the last section).

**PHD kicked by the DAC pre-drivers.** The long-channel pre-driver enables on PHD follow their own stack nodes when the code changes, and they lifted PHD 0.32 V above AVDD at fast_hot. The PHD driver is now 8/16 um with a 206 fF MIM load, and the kick is 75 mV.

**TOP and REFN floating while parked.** With PHT low in idle and in power-down, leakage took TOP and REFN to 0 V, and the first conversion after a long power-down started from a 0.65 V common mode. PHT is now high whenever the reservoir is split (cycle 11, idle and power-down), so both nodes sit on VCM, and it falls only at the sampling instant. It is made as track OR SPL OR a copy of SPL delayed by one gap stage, so that it cannot dip low when SAMPLE_A rises and SPLIT_A falls at the same edge. Because PHT no longer rises at tracking start, PHD now falls one stage after SAMPLE_A and PHS rises after two. With the old three stages the gap from SPL to PHD was 10.9 ns at slow_cold.

## Results

Schematic, plain ngspice with ideal logic sources through 50 Ohm and 2 ns edges, VIN through 1 kOhm and the 2.59 pF array as plain capacitors.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Worst Ron*C of any segment (VIN 0 to 1.2 V) | 0.45 ns | 0.88 ns | 0.37 ns |
| GATE minus VIN | 0.82 to 0.88 AVDD | 0.83 to 0.88 AVDD | 0.82 to 0.87 AVDD |
| BOOT maximum (VIN 1.2 V) | 2.74 V | 2.60 V | 2.90 V |
| Smallest gap between phases | 2.36 ns | 3.05 ns | 2.00 ns |
| Largest gap between phases | 3.62 ns | 6.74 ns | 2.58 ns |
| Worst terminal pair of a 1.8 V device | 1.93 V | 1.74 V | 2.09 V |
| AVDD current in power-down | not run | not run | 0.9 nA |
| AVDD current while converting | 0.53 uA | not run | 0.61 uA |

Gaps are taken between the 50 % crossings of consecutive phases. The worst thin-oxide pair at fast_hot is a pfet segment with its plate kicked to -37 mV at turn-off and PHS_B overshooting to 2.05 V, so it has only 13 mV of margin. The held-sample check at typical (51 samples of a 96.875 kHz full-scale sine, THD from a sine fit) gave about -93 dBc. The AVDD current while converting includes the phase outputs driving their estimated loads.

The block figures above were taken before the stack loads, the PHD driver and the new PHT were added, and the block bench has not been re-run since. In the whole converter (stress bench, control logic cosimulated) the worst terminal pairs are now:

| Group | typical | slow_cold | fast_hot |
|---|---|---|---|
| lsar_phase | 1.88 V | 1.72 V | 2.05 V |
| lsar_boost | 1.85 V | 1.65 V | 2.05 V |
| Switch segments | 2.02 V | 1.81 V | 2.22 V |

The fast_hot lsar_phase figure is from the run on 89de51a in the last section (2.07 V at cmp_en_b before it). The fast_hot segment figure is the BOTD and BOT0 pfets at tracking start. After PHD falls, the slowly released DAC pull-downs inject charge into the tri-stated LSB plates and take them to -0.17 V before PHS rises, while PHS_B is still at AVDD. The phase gaps in the converter are 2.2 to 2.6 ns at fast_hot and 4.2 to 7.6 ns at slow_cold.

## Join while the plates float

With PHT parked high, TOP sits at VREF until the reservoir joins, and the join first ran at the start of tracking, ahead of PHD falling. At fast_hot the join settles with a time constant of about 2.5 ns, so TOP was still falling when PHD released the plates, and the array dragged the floating plates to -0.13 V before PHS rose. The join now waits three gap stages after SPLIT_A falls, which is after PHS has risen and the plates are held by VIN. The split itself is still immediate.

## PHS_B above AVDD

The PHS_B stage's Miller bump lifted the pfet segment gates 80 mV above AVDD at the moment PHS rose, while the LSB plates were still slightly below VSS, which put 2.13 V across the LSB pfet segments at fast_hot. A 52 fF MIM on PHS_B halves the bump.

## PHD edges and the pre-driver gates

A fast PHD fall coupled the MSB pull-up gate 0.15 V below VSS through the wide PHD-gated PMOS of its NAND. PHD now falls through a narrow NMOS (its rise is unchanged), and PHD_B gets a 102 fF MIM and a wider driver, like PHD.

## SPL chain taper

In the stress bench at slow_cold_high the SPL chain (xsplj, xsplq, xspld, xsplb) had every output kicked past a rail by its own input edge. When the split starts, spl_p rises at about 5 V/ns, and the channel charge of the xsplq PMOS that is being turned off, with its overlaps and the 0.49 fF spl_p wire beside spl_q, lifts spl_q before the NMOS can conduct. The node is held only by that weakening PMOS and carries little more than the xspld gate, so it reached 2.073 V. The join does the same thing in the other direction (-0.080 V), and SPL kicks SPL_B in the same way (2.062 V and -0.068 V). The cause was the taper. A 0.84 um NAND drove a minimum inverter, so spl_p had fast edges, and a 1/2 um SPL_B inverter sat on the fast SPL edge.

Making only xsplq or xsplj larger or smaller moved the peaks by about 20 mV at most, and a smaller xspld helped SPL_B but made spl_q worse. We chose the sizes from ngspice runs of a copy of the extracted stress deck, with the devices resized in place. The kept change is:

- xsplj is a minimum NAND (0.42/0.42 um), loaded by xsplq at 1/2 um, so spl_p has slower edges
- xspld has a 0.7 um NMOS, so SPL falls more slowly at the join
- xsplb is a minimum inverter (0.42/0.84 um) on about 25 fF of reservoir and keeper gates

Only the sizes in the gate table of the layout changed. Every device stays one finger wide, so the placement and the PHS and PHS_B ports do not move. Figures are from the extracted core (stress bench, `signoff sim scripts/crossings.toml stress --corner slow_cold_high` and `signoff sim signoff/lentil_sar.toml stress --corner fast_hot`). Node extremes come from an ngspice rerun of each run's deck with the waveforms kept.

| Node | slow_cold_high before | slow_cold_high after | fast_hot before | fast_hot after |
|---|---|---|---|---|
| spl_p | 2.036 / -0.057 V | 2.006 / -0.057 V | 2.029 / -0.047 V | 2.008 / -0.044 V |
| spl_q | 2.073 / -0.080 V | 2.047 / -0.053 V | 2.048 / -0.055 V | 2.030 / -0.033 V |
| SPL | 2.036 / -0.044 V | 2.037 / -0.035 V | 2.030 / -0.027 V | 2.034 / -0.023 V |
| SPL_B | 2.062 / -0.068 V | 2.042 / -0.051 V | 2.034 / -0.046 V | 2.021 / -0.038 V |
| Worst pair of xsplj to xsplb | 2.073 V | 2.047 V | 2.048 V | 2.043 V (xsplj PMOS, spl_n at PD entry) |
| max_thin_oxide_v | 2.0915 V | 2.1106 V | 2.0878 V | 2.0874 V |

The worst pair of the whole bench is in the comparator at slow_cold_high (xcomp.x50 before and xcomp.x33 after) and in the DAC pull-up xmpu7 at fast_hot. The comparator extraction and the DAC schematic changed between the before and after runs. With the new sampler extraction placed in the slow_cold_high deck of the run before the change (earlier comparator and DAC), ngspice gives 2.0915 V and the same SPL chain figures within 7 mV, so the 2.1106 V comes from the comparator, not from the SPL chain. With the kept sizes `signoff run signoff/lentil_sar_sampler.toml` ended SIGNOFF PASS (sampler_ron_c 0.50, 1.03 and 0.39 ns at typical, slow_cold and fast_hot), and `signoff sim signoff/lentil_sar.toml dc_levels --corner typical --at level=127` converted 127.

## Hold edge: gate line fall and driver enable

At the hold edge the plates float between PHT falling and the drivers taking them. In the stress bench at fast_hot the gate line fell from 1.64 V to 0 V in 1.2 ns through the 2 um pull-down. The thick segments' channel charge came out faster than the bench's 1 kohm could return it, so VIN and the plates fell together to -0.058 V. Once the segments were off, VIN recovered, but the plates kept the charge that arrived after turn-off and reached -0.088 V (BOT7) before PHD let the drivers act. The MSB pull-up then saw 2.087 V and the BOT7 pfet segment 2.068 V.

The fix has two parts.

- The gate line falls through a 0.42 um pull-down, over about 4.8 ns at fast_hot (to 0.1 V). The segments stay on while most of their charge goes back to VIN, which dips to only -0.017 V.
- PHD rises only when the gate line is low. A ratioed NOR in lsar_boost (xlowdn, 2/0.5 um thick NMOS on GATE, and xlowup, 1/0.5 um thick PMOS on PHS) makes GATE_LOW, which replaces late2_b in the PHD NAND. It sits at the VSS end of the stack. At the output end its NMOS carried the stack node up with phd_p at tracking start and kicked GATE_LOW to 2.25 V at fast_hot. PHD still falls with late1_b at tracking start.

We did not use HOLD for the driver enable, although it is the same NOR of PHS and GATE. Its pull-up is a thick PMOS on GATE, which only conducts once GATE is below AVDD minus a thick PMOS threshold, and it must stay small because its channel couples GATE's rise into HOLD. At slow_cold HOLD crossed AVDD/2 9.9 ns after PHS fell even with the 2 um pull-down, which already leaves no room under the 10 ns gap rule. In the ratioed gate the thick NMOS sets the trip point, close to the segments' own threshold at VIN = 0 V, so it tracks the corner. Both devices conduct only while the gate line falls, for about 2 to 6 ns in each sample.

### Attempts

We first explored in ngspice on a copy of the fast_hot stress deck of commit 09c79ec, with the extracted core edited in place (the PHD NAND's late2_b devices moved to HOLD or to a detector added as two devices and an 8 fF wire, and the gate pull-down resized). The slow_cold runs edit the slow_cold deck in the same way.

| Run | Gate pull-down | PHD from | BOT7 lowest | xmpu7 | PHS to PHD, fast_hot | PHS to PHD, slow_cold (0 V, full scale) |
|---|---|---|---|---|---|---|
| as drawn | 2 um | late2_b | -0.088 V | 2.087 V | 2.26 ns | 4.42, 4.41 ns |
| A | 2 um | HOLD | -0.087 V | 2.084 V | 4.73 ns | not run |
| B | 1 um | HOLD | -0.073 V | 2.069 V | 5.36 ns | not run |
| C | 0.42 um | HOLD | -0.053 V | 2.049 V | 6.80 ns | 17.78 ns, PHD not up within 25 ns |
| D | 0.42 um | detector 2/1 um | -0.033 V | 2.027 V | 3.21 ns | 5.65, 8.77 ns |
| E | 0.42 um | detector 4/1 um | -0.036 V | 2.028 V | 3.59 ns | 6.06, 9.24 ns |
| F | 1 um | detector 2/1 um | -0.067 V | 2.060 V | 2.41 ns | not run |
| G | 0.6 um | detector 3/1 um | -0.048 V | 2.040 V | 3.00 ns | not run |

With the detector the drivers take the plates while the gate line is still falling, so the coupling of its last few hundred mV lands on driven plates. That is why D beats C at the same pull-down. A wider detector NMOS (E) trips lower but used 9.24 ns of the 10 ns at slow_cold. D was drawn. The gate line is then at 0.58 V at fast_hot and 0.49 V at slow_cold when PHD crosses AVDD/2 in the 0 V conversion, below the thick NMOS threshold of 0.69 and 0.97 V (gm/ID tables).

### Drawn design

The figures below come from the extracted core (capacitance only) with the schematic DAC, reset gates and reservoir and the extracted comparator. The bench rows come from `signoff sim signoff/lentil_sar.toml stress --corner X` and `signoff sim scripts/crossings.toml stress --corner slow_cold_high` on commit 0e84252. Node figures come from an ngspice rerun of each run's deck with the waveforms kept.

| Figure | before (09c79ec) | after (0e84252) |
|---|---|---|
| BOT7 lowest at the 0 V hold edge, fast_hot | -0.088 V | -0.034 V |
| xmpu7, fast_hot | 2.087 V | 2.031 V |
| BOT7 pfet segment at the hold edge, fast_hot | 2.068 V | 2.019 V |
| max_thin_oxide_v, fast_hot | 2.0874 V (xmpu7) | 2.0688 V (cmp_en_b, see below) |
| max_thin_oxide_v, typical | 1.894 V (CI run on 551343e) | 1.8823 V (comparator) |
| max_thin_oxide_v, slow_cold | 1.8104 V | 1.7766 V (clock buffer) |
| max_thin_oxide_v, ss -40 C 1.98 V | 2.0834 V (crossing run on 551343e) | 2.0834 V (comparator) |
| PHT to PHS, fast_hot and slow_cold | 2.90, 5.19 ns | 2.88, 5.16 ns |
| PHS to PHD, fast_hot (0 V, full scale) | 2.26, 2.26 ns | 3.27, 4.83 ns |
| PHS to PHD, slow_cold (0 V, full scale) | 4.42, 4.41 ns | 5.75, 8.94 ns |
| PHD falling to PHS rising, fast_hot and slow_cold | 2.77, 8.62 ns | 2.20, 7.38 ns |
| driver gate spread at PHD rise, fast_hot and slow_cold | 0.05, 0.20 ns | 0.05, 0.20 ns |

The PHS to PHD gap grows with the input because the gate line starts higher, and the full-scale conversion at slow_cold is the longest at 8.94 ns. PHS now rises 0.6 ns earlier at tracking start, because late2_b no longer carries the PHD NAND. At the hold edge the MSB pull-up and the pull-downs still switch within 0.05 ns of each other at fast_hot (0.20 ns at slow_cold, with xmpu7 0.17 ns ahead). `signoff sim signoff/lentil_sar.toml dc_levels --corner fast_hot --at level=3` converted code 3 (0 LSB). `signoff sim signoff/lentil_sar.toml sampler --corner slow_cold` gave sampler_thd -70.06 dBc (-70.51 dBc in the CI run on 551343e) and model_thd_agreement 0.63 dB (0.78 dB). The held sample is taken when PHT falls, before the gate line moves, so the slower fall does not enter it. The sampler bench was not run at typical or fast_hot.

With the dip gone, the ballast MIM on BOT3 was removed from the DAC and the ones on bits 4 to 7 were kept for other events (see the DAC notes). The slower gate line and the detector's gate add load to GATE, and sampler_ron_c on the extracted core rose from 0.50, 1.03 and 0.39 ns to 0.51, 1.09 and 0.39 ns at typical, slow_cold and fast_hot (`signoff run signoff/lentil_sar_sampler.toml`, SIGNOFF PASS on commit 52cc759).

Two figures above 2.05 V remain in the core at fast_hot, neither at the hold edge. cmp_en_b at the end of a conversion (2.069 V) is described below. HOLD is kicked to 2.062 V at tracking start, across the BASE switch and pull-down (xbasep, xbasedn), against 2.060 V before.

## cmp_en_b at the end of a conversion

cmp_en_b dipped to -0.089 V at fast_hot (6678.2 ns) and -0.080 V at slow_cold_high, which put 2.069 V and 2.060 V across the xcmpenb PMOS and the middle PMOS of xckc. The dip happened at the CLK_A rise that ends a conversion. CLK_A starts pulling ckc_n down, and ckc_n couples into cmp_en_b through the 0.96 fF wire beside it, so the node was already 16 to 19 mV below VSS while the 0.42 um NMOS of xcmpenb still held it. About 0.4 ns later CMP_EN_A fell from its buffer within about 50 ps. The NMOS turned off before the PMOS could take over, so the node floated during the edge, and its channel charge, the overlaps and the 0.45 fF CMP_EN_A wire took it the rest of the way. The 20 fF MIM on cmp_en_b only reduced this.

No size in lsar_phase fixes it, because the driver that should hold the node is the one being switched. The runs below were made at fast_hot on a copy of the extracted stress deck, with the devices resized in place.

| Change | cmp_en_b minimum |
|---|---|
| as drawn | -0.089 V |
| xcmpenb 1/2 um | -0.113 V |
| xcmpenb PMOS 2 um | -0.097 V |
| xcmpenb PMOS 0.42 um | -0.086 V |
| xckc NMOS 1 um | -0.088 V |
| xckc NMOS 1 um, xcmpenb NMOS 0.84 um | -0.099 V |
| xckc PMOS 0.84 um | -0.088 V |
| xckc PMOS 0.42 um, xcmpenb PMOS 0.42 um | -0.084 V |
| CMP_EN_A through 20 kOhm (test only, not a design) | -0.054 V |

Changing CMP_EN on the falling clock edge instead was rejected without a run, for the reasons in the logic notes. The fix slows the edge where it enters the block. CMP_EN_A now reaches xcmpenb through a 150 kOhm res_high_po_0p35 at the block's edge, placed in the analog top, and the MIM on cmp_en_b is gone. With the xcmpenb gates and the block's own wiring behind it, CMP_EN_A takes 2.2 ns to rise and 2.4 ns to fall from 10 to 90 % at fast_hot, against 0.05 to 0.08 ns before. The PMOS of xcmpenb is on before the NMOS lets go, so the node always has a driver. CMP_EN_A now crosses half supply 1.0 to 1.1 ns after CLK_A and cmp_en_b 1.3 to 1.6 ns after it (0.6 to 0.8 ns before), well inside the high half of the clock.

Figures come from the stress bench at fast_hot (`signoff sim signoff/lentil_sar.toml stress --corner fast_hot --out DIR`, extracted core and comparator, schematic blocks), with node extremes and the worst pair of each group from `ngspice -b run.sp` in a copy of the run folder.

| Version | cmp_en_b | xcmpenb | xckc on cmp_en_b | xbcmpen |
|---|---|---|---|---|
| 20 fF MIM, buffer straight to the block (09c79ec) | -0.089 / 2.041 V | 2.069 V | 2.069 V | 2.031 V |
| 100 kOhm at the buffer, 5 fF wire behind it, no MIM (09c79ec with the change, not committed) | -0.029 / 2.014 V | 2.021 V | 2.016 V | 2.056 V |
| 150 kOhm at the block's edge, wire before it, no MIM (89de51a) | -0.030 / 2.015 V | 2.035 V | 2.016 V | 2.035 V |

With the resistor at the buffer, the buffer drove nothing but the resistor, and its output overshot to 2.056 V, as the unloaded xbcmpn buffer already does. With the resistor at the block's edge the wire loads the buffer again. The price is that CMP_EN_A is held through 150 kOhm, so the CLK_A edges couple it up to 41 mV past AVDD and 47 mV below VSS, which sets the 2.035 V on xcmpenb. The whole bench still peaks at 2.088 V in the DAC pull-up xmpu7, and the worst device with a node inside lsar_phase is now the xtrack PMOS at the sampling edge, 2.055 V. CKC gives the same 16 pulses of 206.6 to 206.7 ns in both versions, and outside them it never rises above 3 mV, at PD entry included.

At slow_cold_high (`signoff sim scripts/crossings.toml stress --corner slow_cold_high` on 0646986) cmp_en_b stays within -0.024 and 2.016 V and xcmpenb sees 2.027 V. The xbcmpen output reaches 2.054 V there, within the spread of the other buffer outputs at that crossing (xbpd 2.067 V, xbsplit 2.058 V). The bench's worst device is in the comparator, 2.083 V.

The other first-stage MIMs stay, because their buffer edges are unchanged. Each was removed in turn from the extracted netlist of the 89de51a run folder, and the deck rerun with ngspice at fast_hot:

| MIM | Edge | Node with it | Node without it | Worst device on the node, with / without |
|---|---|---|---|---|
| xpdbcap | PD_A | -0.051 / 2.025 V | -0.112 / 2.078 V | 2.055 / 2.092 V |
| xtrackcap | SAMPLE_A | -0.075 / 2.033 V | -0.121 / 2.072 V | 2.055 / 2.101 V |
| xsplcap | SPLIT_A, PD_A | -0.063 / 2.029 V | -0.083 / 2.065 V | 2.045 / 2.068 V |
| xckccap | CLK_A | -0.048 / 1.988 V | -0.101 / 1.995 V | 2.028 / 2.081 V |
| xphtcap | track_b | -0.035 / 2.012 V | -0.041 / 2.019 V | 2.055 / 2.055 V |

xphtcap moves its node by only 7 mV. We kept it because removing it would also speed up the PHT fall, which is the sampling instant, and shift the PHS and PHS_B ports of the drawn row again.

Without the cmp_en_b MIM the phase row is 2.155 um shorter, and the switch group moved left with it so that its PHS and PHS_B stubs stay over the row's ports. `signoff run signoff/lentil_sar_sampler.toml` on 0bf1e6f, whose layout and netlists are those of 0646986, ended SIGNOFF PASS (DRC clean in Magic and KLayout, LVS 129 devices and 24 ports, sampler_ron_c 0.39 to 1.03 ns).

## Input leakage

While tracking, VIN carries a current of its own, and through the source resistance it moves the held value by R_s·I_in. At typical it stays within ±0.18 nA over the input range. At fast_hot it is -15.7 nA at 0 V, crosses zero near 0.19 V and rises to +1.9 nA at 1.2 V (positive into the macro). The model carries the term (see the model notes), and the datasheet lists the current at each corner.

The low end comes from the charger. While tracking at fast_hot BOOT sits 1.63 V above VIN at 0 V, so it stays below AVDD (1.98 V) for VIN up to about 0.4 V. The charger xcharge then has its AVDD terminal up to 0.35 V above its gate and its well, both of which are on BOOT, and it conducts into BOOT. We did not separate the channel current from the forward-biased AVDD diffusion. BOOT rises by 26 mV a microsecond at VIN = 0 V, and C3 passes that charge out of BASE into VIN. Above about 0.4 V the charger is off. The bootstrapped nodes then lose charge through the off pull-downs of the gate line (xgatedn) and of the charger gate (xchgdn), and VIN replaces it through C3. The junctions of the thick segments add about 0.2 nA at 1.2 V.

Currents at fast_hot in nA, each read 50 ns before SAMPLE falls. Positive I_in flows into the macro, and every other column is positive in the direction named:

| VIN | I_in | xcharge, AVDD into BOOT | xgatedn, GATE to VSS | xchgdn, CHG to VSS | nfet segments, into their bulk | pfet segments, out of their well | xbasedn, BASE to VSS |
|---|---|---|---|---|---|---|---|
| 0 V | -15.73 | 17.42 | 0.58 | 0.28 | 0.00 | 0.19 | 0.00 |
| 0.1 V | -3.38 | 4.46 | 0.59 | 0.28 | 0.06 | 0.19 | 0.04 |
| 0.2 V | 0.28 | 0.64 | 0.61 | 0.29 | 0.07 | 0.18 | 0.05 |
| 0.4 V | 1.04 | 0.01 | 0.66 | 0.32 | 0.10 | 0.17 | 0.08 |
| 0.8 V | 1.41 | 0.00 | 0.76 | 0.36 | 0.15 | 0.14 | 0.14 |
| 1.2 V | 1.87 | -0.01 | 0.86 | 0.41 | 0.21 | 0.11 | 0.21 |

The columns do not add up exactly to I_in. The bootstrapped nodes couple to the rails through their wiring as well as to BASE through C3, so only part of their current reaches VIN. The DAC drivers on the floating plates were not sensed. This was a scratch run, not a bench. We took the tracking sweep deck written by `signoff sim signoff/lentil_sar.toml model --corner fast_hot` on commit 09c79ec (extracted core, schematic DAC, reset gates and comparator), removed the Ron test currents and put a zero-volt source in series with each group of devices in a copy of the extracted netlist. The I_in column agrees within 0.01 nA with what the sampler bench's sweep now reads at the same levels.

On the sampler bench's record at fast_hot the leakage alone gives -104.3 dBc of HD2 (`signoff sim signoff/lentil_sar.toml sampler --corner fast_hot --out build/sampler_fast_hot` on commit 7895ede, model). That is less than the -94.6 dBc of the held record, and the rest comes from the tracking lag once each lag is read with the test currents off (see the model notes). The circuit is unchanged. A charger that cannot conduct while BOOT is below AVDD would remove the low-end part.
