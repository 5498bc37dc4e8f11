Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had no part in
it. Each finding below gives the failing case, its severity, the fix that the
plan now carries and the bench or run that covers it. Where the covering run
has been made, its result is in the results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The input pair's kickback (10 to 20 fC) moves a 2.7 pF TOP by 4 to 8 mV
       but the 20 pF reservoir by under 1 mV, a systematic offset of 3 to 6 mV
       at fast_hot.
     - serious
     - The comparator's negative input is a replica plate REFN of Ctot plus the
       TOP parasitic, reset through a gate matched to TOP's, so kickback and
       injection are common mode.
     - comparator bench (comparator_offset) at every corner with REFN, and
       dc_levels (conversion)
   * - R2
     - Parking the DAC at ground in cycle 11 drives the floating TOP to
       -0.25 V, and the next tracking start to 2.07 V, so the top-plate gate
       and comparator input see 2.23 V at fast_hot.
     - serious
     - Park at code 128 in cycle 11 and in power-down. At tracking start PHT
       rises first, then PHD falls, then PHS rises.
     - stress bench (thin_oxide_stress) with TOP's extremes against VSS and
       AVDD
   * - R3
     - The charger's gate is tied to BOOT while tracking and reaches 3.0 V, but
       its pull-down could be a 1.8 V device.
     - serious
     - BOOT, the switch gate line and the charger's gate are named, and every
       device on them is g5v0d10v5.
     - stress bench (thin_oxide_stress), and the planted fault that draws the
       pull-down thin
   * - R4
     - Reading the held sample on TOP at a fixed code swings TOP by 1.17 V, so
       comparator gate capacitance and junction leakage vary with the input and
       give about -50 dBc from a good sampler.
     - serious
     - The sampler bench sets the code nearest each sample and reads
       code x VREF/256 - (TOP - REFN)/k, so TOP stays within about 1 LSB of REFN.
     - sampler bench (sampler_thd)
   * - R5
     - Pull-downs switching before pull-ups at the first decision leave the MSB
       plate floating while 128 units drop, so TOP dips to -0.21 V.
     - serious
     - Every driver transition of one step happens within 0.5 ns, the MSB
       pull-up at PHD rise included.
     - stress bench (thin_oxide_stress and TOP's extremes)
   * - R6
     - About 50 standard cells on AVDD leak 0.27 uA at fast_hot, and a supply
       header would let the controls collapse and turn on the pfet segments and
       the VREF pull-ups.
     - serious
     - No standard cells on AVDD, hand-written gates with L of at least
       0.35 um in leakage paths, no header, and every switch control forced to
       its park state by PD_A.
     - powerdown bench (powerdown_current) at every corner
   * - R7
     - The DC budget had no share for the comparator's random offset, so at
       sigma = 2 mV about 29% of draws put a level 2 LSB off.
     - serious
     - Sigma of at most 1.3 mV from the pair and latch areas, and systematic
       shares within 2.4 mV.
     - comparator bench with ten seeds at every corner, and ``make
       offset-seeds`` (dc_levels at typical with the same seeds: all 90
       conversions within 1 LSB, recorded in doc/runs/offset_seeds.log)
   * - R8
     - The nfet_01v8_lvt pair would have 2.44 mV of sigma at 10 um2.
     - moderate
     - Regular nfet_01v8 only, with about 0.1 V of overdrive at 0.74 V at
       slow_cold.
     - comparator bench at slow_cold
   * - R9
     - DVDD logic driving AVDD gates with AVDD 0.36 V higher leaks micro-amps
       per receiver.
     - moderate
     - AVDD and DVDD are one rail joined outside the macro within 50 mV.
     - ports table, no separate row
   * - R10
     - With the first sizes Ron x C reaches 2.3 ns at 0.6 V and 3.5 ns at 0.9 V
       at slow_cold.
     - moderate
     - Segments are sized so that Ron x C stays below 2 ns.
     - sampler bench's Ron sweep (ron_c_max_ns) and sampler_thd

Second review of the plan
-------------------------

A second reading of the plan found three more cases. Each was run on the
schematic at the corner where it would show.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At slow_cold, with AVDD at 1.62 V and VCM at 0.9 V, regular devices in
       the top-plate reset gate and the reservoir join switch sit near
       threshold. A regular reset gate measured 2.1 to 75 kohm over 0.75 to
       1.05 V while it carries the sampling current, far beyond the 1.3 kohm
       of change that -60 dBc allows. Held for the plan.
     - serious
     - Low-threshold devices in the reset gates (0.40 to 1.19 kohm at
       slow_cold) and in the join switch's PMOS. No net above AVDD is added.
     - reset_gate bench (row reset_gate_spread, at most 1.3 kohm, every
       corner), sampler bench (sampler_thd); the model takes the reset gate's
       resistance when it is built
   * - S2
     - With START low after a conversion, the plan joined the reservoir, so
       20 pF floated at 0.9 V and leaked away before the next START. Held for
       the plan.
     - serious
     - Idle is the parked state of cycle 11. The control logic keeps
       VCM_SPLIT high and the code at 128 whenever it is not converting, so
       the reservoir is split and recharged.
     - lsar_ctrl; the logic bench checks VCM_SPLIT and the code in idle when
       it is built (listed as pending)
   * - S3
     - After a long power-down, floating TOP and REFN leak to 0 V if their
       reset gates face the grounded half of the reservoir, and the first
       common mode falls to about 0.65 V. Did not hold for this design, because
       the reset gates face C_A, which sits on VREF while split. The wake bench
       starts from the DC power-down state, which is the state after an
       unlimited power-down, and gave V_s = 0.88 V and correct codes at
       slow_cold before the fix.
     - moderate
     - PHT is held high whenever the reservoir is split (cycle 11, idle and
       power-down), so TOP and REFN sit at VREF and the first V_s is 0.90 to
       1.03 V whatever the power-down time.
     - wake bench (row wake) at every corner

Review of the first converter
-----------------------------

The first converter was read netlist by netlist, CI was rerun on a clean clone,
and the converter benches were run once at the crossings of the specification's
ranges. Each case below was mended before the sampling core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The stress bench skipped the first 10 ns, because d_cosim holds every
       logic output low at the operating point, a state the logic never takes.
     - moderate
     - The cosimulation wrapper sends D7, PD_A and SPLIT inverted and the
       bench inverts them back with XSPICE inverters, so the operating point
       is the power-down state. An inverting dac_bridge was tried first and
       switches in one step whatever t_rise says, which put 2.24 V across the
       standard-cell buffers. Every instant from t = 0 is judged.
     - stress bench (thin_oxide_stress) at every corner
   * - C2
     - thin_oxide_stress was met by 10 mV at fast_hot before any wire was
       drawn.
     - moderate
     - Each device within 50 mV of the limit was traced to its cause. See the
       design notes on the reset gate, the comparator and the DAC.
     - stress bench at every corner and at the crossings
   * - C3
     - The DAC's code inputs were slowed by res_xhigh_po, which ngspice
       simulates without its temperature coefficient and which can give a false
       operating point.
     - moderate
     - Every code input goes through sky130_fd_pr__res_high_po_0p35 (20 to
       100 kohm, about 0.9 ns with the gates behind it), which ngspice models
       with its temperature coefficient and its noise. The driver skew at PHD
       rise was 0.17 ns or less at the AVDD/2 crossing at every corner and
       crossing (0.39 ns before), and 0.19 ns at slow_cold once the bit 5
       pull-down was doubled (C7).
     - skew checked in a scratch bench at the three corners and the four
       crossings; dc_levels, stress and make crossings
   * - C4
     - Two benches read raw files through one of them.
     - minor
     - One reader, benches/rawfile.py, with its own known-answer tests
       (tests/test_rawfile.py).
     - make test
   * - C5
     - At ff, 105 C and AVDD 1.62 V, level 3 converted to code 6 and codes
       below about level 16 came out 2 to 3 LSB high. The low-threshold PMOS of
       the reset gate leaked 105 nA from TOP while TOP sat at 1.48 V in the MSB
       decision, 0.14 V under its gate.
     - serious
     - The reset gates are thick NMOS on a gate doubled while PHT is high
       (0.37 to 0.50 kohm at slow_cold), with keepers that hold TOP and REFN
       at VREF while the reservoir is split. PHT is high while tracking
       only. TOP's range and the common mode are unchanged.
     - crossing_conversion in make crossings (levels 3, 127 and 252 at the
       four crossings), reset_gate_spread, wake
   * - C6
     - At ss, -40 C and AVDD 1.98 V the DAC's PHD_B-gated NOR PMOS saw
       2.149 V.
     - serious
     - The code NMOS let DN go before the PMOS pair took over, and the falling
       code dragged the stack node down through a 10 um code PMOS. The NOR
       PMOS pairs of bits 6 to 0 are now 0.84/0.15, the phase-gated devices
       that drive UP and DN are small and short, and bits 4 to 0 pull down
       through a minimum switch under a device whose gate is on AVDD.
     - crossing_thin_oxide_stress in make crossings, thin_oxide_stress
   * - C7
     - Found while closing C2: the stress bench's first sample was taken after
       VIN had already jumped, so both conversions sampled full scale. With
       0 V in the first conversion the plates of bits 7 to 3 went to -0.16 V
       at the hold edge (2.16 V across the pull-ups at fast_hot).
     - serious
     - VIN now jumps after the first sample. Ballast MIMs of about 135 fF on
       BOT3 to BOT7 take the hold-edge dip to -0.09 V. At ss, -40 C and
       1.98 V BOT5 then still dipped to -0.134 V in the MSB decision
       (2.114 V), because the MSB pull-down outruns the bit 6 pull-up and TOP
       overshoots. The bit 5 pull-down is now 0.84/0.3 um, which takes that
       crossing to 2.0895 V, set by the comparator.
     - stress bench at every corner (2.09 V at fast_hot), and the crossing
       stress rerun in doc/runs/crossings_stress.log


Review of the finished design
-----------------------------

A review of the finished design on commit a1e6593 found that the thin-oxide
stress held its limit by 3 mV at a crossing of the supply and temperature
ranges, that the power-down row at slow_cold read the keepers' charging current,
that the model's agreement with the held samples had 0.3 dB of margin at
slow_cold, and that the comparator was still a schematic. Each line below names
the case, the run and the figure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Run
     - Figure
   * - 1a
     - Worst terminal pair of a 1.8 V device at AVDD 1.98 V, aimed at 2.05 V
       or less. The comparator's latch regenerated inside the reset (2.093 V
       at fast_hot) and the TOP-side input device took channel charge from
       fp at evaluation start (2.089 V at ss, -40 C, 1.98 V). Three recorded
       attempts in the comparator notes, three in the DAC notes and one in
       the sampler notes, with the equaliser at 2 um, the drain holders at
       1.2 um, a tapered SPL chain and held DAC plates kept.
     - stress bench at the three corners (CI run on a fresh clone of 551343e)
       and at the four crossings (`signoff sim scripts/crossings.toml stress
       -j 2` on 551343e, doc/runs/crossings_stress.log)
     - 1.894, 1.810 and 2.087 V at the three corners (2.0932 V at fast_hot
       before), at most 2.083 V at the crossings (2.0895 V before).
       Extracted core and comparator. The 2.05 V aim is not met: the hold-edge dip of the DAC
       plates sets XMPU7 at fast_hot, whose fix lies in the gate line of the
       sampling core, and cmp_en_b in the phase block stays at -0.089 V
   * - 1b
     - The power-down row at slow_cold read 224 nA, the keepers lifting TOP
       and REFN to VREF 1 to 3 us after PD.
     - powerdown bench at the three corners, now read 20 to 30 us after PD
       with the early window printed beside it (CI run on a fresh clone of 551343e)
     - 0.43, 0.29 and 3.2 nA at typical, slow_cold and fast_hot (224 nA at
       slow_cold before). Extracted core and comparator
   * - 1c
     - The model left out each bottom plate's own load (ballast MIM, wire and
       junctions) behind its segment. The plates' lags are now read from the
       sweep's ramp and enter tau(VIN) as one more term.
     - sampler bench at the three corners (CI run on a fresh clone of 551343e)
     - model_thd_agreement 2.09, 0.78 and 4.13 dB (2.13, 2.68 and 2.52 dB
       before). fast_hot is now missed and listed in signoff/pending: the
       plate junctions cancel the model's HD2 there, and the held record's
       HD2 has a source not yet in the model
   * - 1d
     - The crossing benches and the offset seeds had not run since the
       upper-plate ballast and the bit 5 change.
     - the benches of `make crossings`, run one by one on 551343e
       (doc/runs/crossings.log, doc/runs/crossings_stress.log). `make
       offset-seeds` was not rerun (270 conversions, over two hours here)
     - every crossing row met: 0 LSB at levels 3, 127 and 252 and after
       wake, offset -0.004 to 0.55 mV without mismatch, reset gate spread at
       most 0.194 kohm, Ron x C at most 1.57 ns, stress at most 2.083 V
   * - C
     - The comparator drawn (layout/lsar_comp.py), with its own analog
       configuration and a planted LVS fault, and simulated from its
       extraction in every converter bench.
     - `signoff run signoff/lentil_sar_comp.toml` and the comparator bench
       on the extraction (CI run on a fresh clone of 551343e)
     - SIGNOFF PASS, DRC clean in both decks, LVS match, the planted fault
       caught by LVS. Decision time at 1 mV 22.26, 34.58 and 16.54 ns
       extracted (16.47, 26.61 and 12.16 ns on the schematic). Ten-seed
       offset -1.35 to 3.23, -1.12 to 3.33 and -1.48 to 3.23 mV extracted
       (-0.79 to 3.24, -0.84 to 3.24 and -0.69 to 3.37 mV on the schematic)

Review of the drawn comparator
------------------------------

A review of commit 09c79ec reran CI on a clean clone and read the netlists, the
layout and the model, each with one scratch simulation. Its cases on the
thin-oxide stress at mid-scale codes, the hold edge, the comparator enable edge
and the input leakage are below, each with the run and the figure before and
after. Its comparator cases (A3, A5 and B1 to B5) are not taken yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Run
     - Figure
   * - A4
     - The stress bench converted 0 V and 1.2 V only, so the return to 128
       never raised bit 7 while bits 6 to 0 fell. From code 127 BOT7 floated
       between its drivers while the other plates pulled TOP down. The bench
       now also converts 127.5 and 63.5 LSB. The park is two steps in the
       logic (bit 7 at the edge that ends the search, bits 6 to 0 at the next
       falling edge), and bits 7, 6 and 5 have keepers that hold a plate that
       stays low, so BOT6 no longer follows TOP in the second step.
     - `signoff sim signoff/lentil_sar.toml stress --corner fast_hot` with the
       new deck, on 09c79ec and on the kept design (DAC notes); `make
       stress-codes` on 0daff00 (doc/runs/stress_codes.log); the CI run below
     - Before 2.213 V at fast_hot (BOT7 segment fingers). After, with the new conversions, 1.882, 1.797 and
       2.066 V at typical, slow_cold and fast_hot in the CI run on 559b61d, the
       fast_hot figure set by the comparator.
       Conversions ending at the codes 2^k - 1 and 2^k at seven corners: 98
       values from 1.685 to 2.084 V, set by the comparator at ss, -40 C,
       1.98 V. Extracted core and comparator. PD asserted during a search still
       parks in one step, 2.147 V at fast_hot in a scratch run, listed in
       signoff/pending
   * - A4b
     - Returns from codes such as 119 left BOT3 on its slew-matched stack
       while TOP fell. Bits 4 to 0 now have keepers.
     - return_thin_oxide_stress, CI run on fc76a43
     - 2.1095 V before, 2.066 V after at fast_hot
   * - A1
     - At the hold edge the gate line fell in about 1.2 ns after PHT had
       opened, and the segments' channel charge took the floating plates to
       -0.088 V before PHD let the drivers act. The gate line now falls through
       a 0.42 um pull-down over about 4.8 ns, and PHD rises only once a
       detector on the gate line (GATE_LOW, a ratioed NOR of PHS and GATE)
       sees it low. HOLD was tried for the enable and was too slow at
       slow_cold (17.8 ns from PHS to PHD). The ballast on BOT3 was removed,
       and that on bits 4 to 7 stays with the figure each one holds.
     - stress bench at fast_hot on 09c79ec and 0e84252, with the plate
       waveforms from ngspice reruns of the run folders (sampler notes);
       `signoff run signoff/lentil_sar_sampler.toml` on a85af11
     - BOT7 -0.088 V before, -0.034 V after. XMPU7 2.087 V before, 2.031 V
       after. PHS to PHD at most 8.94 ns at slow_cold. Ron x C 1.09 ns at
       slow_cold (1.03 ns before). Extracted core, SIGNOFF PASS
   * - A2
     - CMP_EN_A's 50 ps edge switched off the device that held cmp_en_b 0.4 ns
       after ckc_n had coupled into it. CMP_EN now reaches the phase block
       through 150 kohm at the block's edge (2.2 and 2.4 ns edges), and the
       20 fF MIM on cmp_en_b was removed. Changing CMP_EN on the falling edge
       was rejected, because the clock's fall would race CMP_EN at the
       comparator clock gate. The other first-stage MIMs stay with their
       figures.
     - stress bench at fast_hot on 09c79ec and 89de51a, node extremes from
       ngspice reruns (sampler notes); logic bench and flow
     - cmp_en_b -0.089 V before, -0.030 V after, 2.069 V before and 2.035 V
       after on its devices. Logic 0, 0 and 0 failures, flow slack 0.228 and
       0.159 ns
   * - L1
     - At 105 C the input draws -15.7 nA at 0 V, most of it the charger xcharge
       conducting into BOOT while BOOT sits below AVDD, and +1 to +1.9 nA above
       0.4 V from the off pull-downs on the bootstrapped nodes. The model's
       held value now subtracts R_s·I_in(VIN), with I_in read from the sweep's
       settled frames with the Ron test currents off, and each ramp lag is
       referred to the settled reading at its own level.
     - sampler bench at the three corners on 7895ede (model notes) and the
       CI run below
     - model_thd_agreement 2.09, 0.78 and 4.13 dB before (CI on 551343e).
       After 1.46, 0.99 and 1.55 dB in the CI run on 559b61d (model and
       extracted core), 1.36, 1.05 and 1.43 dB on 7895ede before the circuit
       changes of this review
