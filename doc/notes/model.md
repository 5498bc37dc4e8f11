# Converter model notes

The model is the numpy and scipy package in model/. It converts a coherent sine of 4096 samples (1987 cycles, 97.02 kHz at 200 kS/s) sample by sample and takes the SNDR from an FFT of the codes. Each effect is one function in model/converter.py:

- The held value is VIN − τ(VIN)·dVIN/dt − R_s·I_in(VIN) at the sampling instant, with τ(VIN) from a cubic spline through the simulated table and the input's own current I_in(VIN) interpolated linearly. R_s is the 1 kΩ bench source, which τ(VIN) also assumes.
- kT/C noise of the whole array, σ = √(kT/C), one draw per sample.
- The search uses the simulated bit weights with the kit's MIM mismatch drawn on top, C_i = n_i·C_u·(1 + σ_u/√n_i·z).
- Every decision gets the comparator's offset and a fresh noise draw.
- The held value droops between decisions by rate(VIN)·t_j, where t_j is the time of decision j after the sampling instant.

## Parameters from the corner

The model bench (benches/model_sndr.py, bench `model`) simulates the blocks at the corner it is given and derives every parameter from those runs. Nothing is shared with other benches and nothing is cached.

| Parameter | Run | How it is read |
|---|---|---|
| τ(VIN) at ten levels from 0 to 1.2 V (every 0.05 V up to 0.2 V, then every 0.2 V) | tracking sweep: the whole analog top with the extracted core, PWL logic, ten frames | τ = R_s·C_in(VIN) + Σ (C_i/C_tot)·lag_i(VIN) + R_reset·C_tot. All three terms come from a 0.05 V ramp into each level while tracking: the lag across the 1 kΩ source, each bottom plate's lag behind VIN, and TOP's rise over VCM. Each is the difference across the element at the end of the ramp less the same difference at the static reading, 50 ns before SAMPLE falls with VIN settled at the level, over the ramp rate. A plate's lag is Ron_i·(C_i + C_b,i), where C_b,i is its own load (ballast MIM, wire and junctions). Ron_i, the drop across each segment under a test current of 50 nA per unit, is printed beside it. The test currents flow only from 100 ns after the ramp to the Ron reading 300 ns before SAMPLE falls, and their sum is fed into VIN so that the source carries none of it. The bench writes every term at every level to sweep.csv |
| Input current I_in(VIN) | same run | the VIN source's current at the static reading, with the test currents off |
| Unit capacitance C_u | same run | the current into a lone 2.1 x 2.1 um MIM under a 1 V/us ramp |
| Bit weights and the gain k | same run | each frame toggles one bit after sampling and reads TOP − REFN 180 ns after each code. Bits 0 and 1 are toggled in two frames each and their steps averaged. The dummy is taken equal to bit 0 |
| Droop rate(VIN) | same run | TOP − REFN over cycles 4 to 10 of each frame, referred to the input through k |
| Comparator offset | the comparator bench's circuit (DAC, replica, reservoir, reset gates), ten bisection steps of a VREF step at code 128 | TOP − REFN at the flip, referred to the input through k |
| Comparator noise | `.noise` of lsar_comp with CKC high and its drains held 0.175 V under AVDD by 1 H inductors for the operating point | σ = √(S_in/(2·T_int)), where S_in is the mean input-referred density from 10 to 100 MHz and T_int the time from the drain release to the drains' mean falling 0.35 V, from the offset run. This is an estimate: ngspice has no periodic noise analysis |
| MIM mismatch σ_u | the kit's cap_mim_m3_1 model | czero carries AGAUSS(0, 1, 1)·2.8 %/√(w_c·l_c), with w_c = w − 0.025 um, which gives 1.35 % for one unit |

The bench prints model.sndr_db with every term of the error budget as an rms error at the input (`*_uv`), the leakage's R_s·I_in among them. The quantisation term is the noise-free model with the simulated weights, so it carries their error from wiring and parasitics as well. The terms leave out DC and the signal bin, so offset and gain do not count.

The sampler bench prints sampler.model_gap_db. It runs the same tracking sweep, builds τ(VIN) the same way and feeds the 64 sampling instants of its own sine record through the model's held value, so the two THD figures compare one record. It also prints the model's HD2 with the lag alone and with the leakage alone.

## Failures met

**Ron alone does not explain the quieter corners.** With τ taken from the segments' Ron·C alone, the model's THD of the sampler bench's record is 5.8, 3.3 and 7.3 dB below the extracted core's at typical, slow_cold and fast_hot (a scratch computation from the Ron values that `signoff sim signoff/lentil_sar.toml sampler -j 3` printed in a run made while the model was written, before the CI run). The 1 kΩ bench source drives the array, C3's bottom plate through the CMOS pair and the junctions of the switches while tracking, about 3.4 pF in all, and the top-plate reset gate carries the array's current into VCM. The ramp in each sweep frame measures both as lags. With them in τ(VIN) the same runs give gaps of 2.1, 2.7 and 2.5 dB (the limit is 3 dB).

**Each plate's own load.** The model still read quieter than the transistors at every corner, by 2.13, 2.68 and 2.52 dB in the CI run on commit a1e6593. The segment term used Ron_i·C_i with C_i the plate's array share alone. Each upper plate also carries a ballast MIM of about 135 fF, the smaller ones about 35 fF, and every plate its wire and the junctions of its switches and drivers, so a plate lags VIN by Ron_i·(C_i + C_b,i). Both Ron_i and the junctions change with VIN, so the missing term is nonlinear. The load holds none of the sampled charge but slows the plate, and the held charge on TOP is Σ C_i·(V_top − V(bot_i)), so each plate's lag counts by its array share C_i/C_tot. The plates' lags are now read from the same ramp as the other two terms (tracking.plate_lags), and the segment term is Σ (C_i/C_tot)·lag_i. The sampler bench prints each plate's lag, the old and new segment terms, the signed gap and the HD2 of both records. In the CI run on commit 551343e the gaps are 2.09, 0.78 and 4.13 dB at typical, slow_cold and fast_hot (the model quieter at every corner), against 2.13, 2.68 and 2.52 dB in the CI run on a1e6593.

| Corner | Gap before | Gap after | HD2, held record | HD2, model after |
|---|---|---|---|---|
| typical | 2.13 dB | 2.09 dB | -84.6 dBc | -87.7 dBc |
| slow_cold | 2.68 dB | 0.78 dB | -70.7 dBc | -71.5 dBc |
| fast_hot | 2.52 dB | 4.13 dB | -94.6 dBc | -109.0 dBc |

At fast_hot the row was then missed and listed as open. The plates' junctions shrink as VIN rises, so each plate's load falls from about 181 fF at 0 V to about 147 fF at 0.2 V on BOT7, and the plate term falls at the top of the range (0.44 ns at 0.6 V, 0.33 ns at 1.2 V). That bends tau(VIN) back down and cancels the rising source and reset-gate terms, which removes the model's HD2. The same record computed with the segments' Ron·C alone gives a 2.54 dB gap and -96.3 dBc HD2, so the earlier agreement rested on the missing plate load standing in for some other source of HD2 in the transistors (a scratch computation on the sampler bench's held.csv and sweep.csv from a fast_hot run of the present design). The next section names it.

**The test currents in the lags, and the input's own current.** Two things were missing at fast_hot. The sweep's Ron test currents, 50 nA a unit, stayed on through the whole frame, and each lag was the ramped difference less the difference just before the ramp. Both readings held the test current's drop I_i·Ron_i, but Ron_i at the ramp's start is not Ron_i at the level 0.05 V away, and that change over the ramp rate entered every plate's lag. The test currents now flow only in a window after the ramp, their sum is fed into VIN so that the source carries none of it, and each lag is read against the static reading at its own level. The plate term at fast_hot moved from 0.366, 0.439 and 0.333 ns at 0, 0.6 and 1.2 V to 0.348, 0.426 and 0.355 ns, so it bends down less at the top of the range (sweep.csv of `signoff sim signoff/lentil_sar.toml model --corner fast_hot --out build/model_fh_before` on commit 09c79ec, and of the fast_hot sampler run below).

The input also draws a current of its own while tracking. At fast_hot it is -15.7 nA at 0 V and +1.0 to +1.9 nA from 0.4 to 1.2 V, mostly the charger and the pull-downs of the bootstrapped gate (see the sampler notes). Through the 1 kΩ source it shifts the held value by R_s·I_in(VIN), which is now in the model (converter.leakage_drop). The sweep reads I_in at the static reading of every frame, and 0.05 and 0.15 V were added to the levels because the current changes fastest below 0.2 V.

| Corner | Gap before | Gap after | HD2, held record | HD2, model | HD2, lag alone | HD2, leakage alone |
|---|---|---|---|---|---|---|
| typical | 2.09 dB | 1.36 dB | -84.55 dBc | -85.94 dBc | -85.94 dBc | -158.0 dBc |
| slow_cold | 0.78 dB | 1.05 dB | -70.67 dBc | -71.75 dBc | -71.75 dBc | -141.7 dBc |
| fast_hot | 4.13 dB | 1.43 dB | -94.64 dBc | -96.44 dBc | -97.22 dBc | -104.27 dBc |

The gaps before are from the CI run on commit 551343e, whose circuits are those of the runs after. The gaps after come from `signoff sim signoff/lentil_sar.toml sampler --corner CORNER --out build/sampler_CORNER` on commit 7895ede, one per corner (extracted core, schematic DAC, reset gates and comparator, with the model's figures from the same run). The model still reads quieter than the transistors at every corner, by 1.05 to 1.43 dB, and the row is met at all three. Most of the change at fast_hot comes from the lag, whose HD2 alone rises from -109.0 to -97.2 dBc. The leakage adds about 0.8 dB to the model's HD2 there and nothing visible at the other corners, where the current stays under 0.4 nA. The plate term and the sweep's tables at all three corners are in each run's sweep.csv.

The model bench at fast_hot (`signoff sim signoff/lentil_sar.toml model --corner fast_hot --out build/model_fast_hot` on commit 7895ede) gives model.sndr_db = 48.91 dB, against 48.61 dB in the CI run. The leakage term is 3.5 uV rms. The quantisation term fell from 1401 to 1344 uV with the simulated bit weights, which now average bits 0 and 1 over two frames and are read without the test currents on the driven plates. We did not separate the two causes.

**A bench file named after the package.** The bench script was first benches/model.py. The benches folder comes first on the path, so `import model` found the script and the sampler bench failed to import. The script is benches/model_sndr.py.

**The kit root.** The MIM mismatch is read from the kit at run time. The first bench run passed $PDK_ROOT where the kit's own folder (sky130A) was meant, and failed on the missing file, as it must.
