# Sampling core layout

The core is drawn by layout/lsar_sampler.py with gdstk, from shape functions in layout/devices.py. The switch group (layout/switch.py) sits above the phase-generator row (layout/phase.py), and the script flattens both into the one cell lsar_sampler. The shape functions take their rule values from the kit's Magic and KLayout decks, and each group was checked alone in both decks and against its own schematic before the two were joined.

## Wiring against the estimates

The extraction adds 497 fF of wiring. GATE carries 41 fF against the 8 fF estimate of the schematic, mostly from the met1 gate straps of the 66 thick fingers and the trunk that joins them, and VIN carries 53 fF against 5 fF. The boost ratio falls from about 0.87 to 0.83, and the worst Ron x C of a segment rises from 0.69 ns on the schematic to 1.03 ns at slow_cold, still under 2 ns. Held-sample THD on the extraction is -70.5 dBc at slow_cold in the CI run on commit e4659a3, against -73.6 dBc on the schematic.

## PD_A coupled into spl_n

With the first extraction the stress bench read 2.13 V at fast_hot across the gates on spl_n, the split NOR's output, when PD_A fell at wake. PD_A's channel track ran beside spl_n's over the whole split chain, and the two shared 4.9 fF. The 0.15 ns edge from the standard-cell buffer kicked spl_n to -0.15 V, which the schematic with its lumped estimates did not show. spl_n now runs on the track one pitch further away, the delay-chain nodes, which only span one gate each, take its place, and the coupling is 1.5 fF. The worst device in the core then fell out of the stress bench's ten worst.

## Gate-low detector

The detector's NMOS sits in the pull-down row between xholdgn and the gate pull-down, under the GATE strap, and its PMOS beside xholdup in the HOLD well, under the PHS strap. GATE_LOW runs on the upper track row out of the switch's right edge, along the switch at the track's height and down into the phase row, where it crosses the MIM row beside the PHD NAND as PHS and PHS_B do. The wider HOLD well came within 2 um of the segment rows' low-voltage well (nwell.8 in Magic, nwell.2a in both decks), so the segment rows moved up 0.8 um and the core is now 73.03 um high. The extraction puts 11 fF of wire on GATE_LOW and 503 fF of wiring on the whole core. `signoff run signoff/lentil_sar_sampler.toml` ended SIGNOFF PASS on commit 52cc759.
