# Comparator layout

The comparator is drawn by layout/lsar_comp.py with gdstk, in the style of the phase-generator row and from the same shape functions in layout/devices.py. Its gates come from layout/phase.py, and the script draws the input pair with its own finger_row. The cell lsar_comp is 48.715 um by 26.915 um (1311.2 um² in LVS). Every device width, length and gate net is taken from one table at the top of the script, keyed by the instance names of analog/lsar_comp.spice, so a change of a reset device in the schematic is followed by an edit of its line in the table. Two limits apply. A latch-core device must stay within one 2 um finger, and a new gate net needs a channel track. The script stops with a message when either is broken, or when two tracks or two verticals would meet.

## Floorplan

We stack three rows. The main row is the phase row's scheme: a VSS rail on a substrate tap, nfets hanging from a common top edge, a channel of met1 tracks, pfets standing on a common bottom edge and an AVDD rail on a well tap. The MIM row sits above it under one met3 plane of bottom plates on VSS, and the input pair sits below it.

| Row | Content, left to right |
|---|---|
| MIM row | dly (5 x 5 um), rstb, rst (2 x 2 um), sn (3 x 3 um), OUTN (2 x 2 um), then sp (3 x 3 um) and OUTP (2 x 2 um) right of the axis |
| main row, clock chain | xdn1/xdp1 (CKC to ckb), xdn2/xdp2 (ckb to dly), NAND xgn1, xgn2, xgp1, xgp2 (rstb), xgn3/xgp3 (rst) |
| main row, left side | xbn3/xbp3 (lnb), xbn4/xbp4 (lnd), NAND xsn1 to xsn4 (OUTN) |
| main row, latch core | nfets xbfp, xnlp, xreq on the axis, xnln, xbfn; pfets xcfp, xrfp, xrlp, xplp, xpln, xrln, xrfn, xcfn |
| main row, right side | xbn1/xbp1 (lpb), xbn2/xbp2 (lpd), NAND xsp1 to xsp4 (OUTP) |
| pair row | tail device xtail on the axis over the tail bus, then the ten-finger pair between two substrate-tap columns, with a tap along the bottom rail |

The latch core is mirrored exactly about x = 0, each left device with the nets of its right partner exchanged, and xreq sits on the axis between lp and ln. The buffers and set-reset latch of the two sides are placed at mirrored positions but drawn unmirrored, so the data path after the latch nodes is not exactly symmetric. The MIM row carries the clock chain's capacitors on the left, so OUTP and OUTN also see different wiring (12.3 fF and 11.8 fF).

The ports INP, INN, CKC, OUTP and OUTN leave on the lower edge (INN on met3, the others on met2), and VSS and AVDD are labelled on their rails.

## Input pair

Both input devices share one diffusion of ten 6 um by 1 um fingers in the order D A A B B B B A A D, where A is xinp (INP), B is xinn (INN) and D a dummy. Both devices have their centroid at the middle finger boundary. Every finger has its own poly contact below the diffusion. The A contacts are joined by a met2 track along the bottom, and the four B fingers share one bar that rises to met3 on the axis. From left to right the strips are on tail, tail, fp, tail, fn, tail, fn, tail, fp, tail and tail. The tail strips rise in met1 to a tail bus above the diffusion, and fp and fn cross the pair on two met2 buses. fp, fn and tail reach the latch core on met3 drops.

Each dummy has its gate tied to its own outer tail strip, so its drain, gate and source share one net. It is then dropped from the LVS comparison and draws no current.

## Clock routing

The clock nets CKC, ckb, dly, rst and rstb are confined to the main row and to the MIM row above it. rst and CKC take the two top channel tracks and dly and rstb the two lowest, and ckb runs between OUTN and OUTP, two tracks above ln. The clock chain lies at the left end, away from the pair. CKC reaches the tail gate by a met3 drop on the axis that ends above the pair, and it leaves the cell at the far left. INP and INN run only below the pair. In the extraction INN couples 0.04 fF to CKC, and neither input couples to ckb, dly, rst or rstb.

| Track (from the nfets) | Nets |
|---|---|
| 0 | fp, fn, dly |
| 1 | lnb, lpb, rstb |
| 2 | lp |
| 3 | lnd, lpd |
| 4 | ln |
| 5 | OUTN |
| 6 | ckb |
| 7 | OUTP |
| 8 | rst |
| 9 | CKC |

## Extraction against the schematic

The figures below are for the comparator as it now stands, with the wider equaliser, drain holders, rst and ckb drivers and buffer PMOS that the stress work added (see the comparator notes). The extraction is Magic's capacitance-only netlist of build/gds/lsar_comp.gds, with 128 fF of wiring. The extracted figures come from the CI run on a fresh clone of 551343e, and the schematic figures from `signoff sim` runs on the same commit.

| Figure | Run | Schematic | Extracted layout |
|---|---|---|---|
| decision time at 1 mV, 0.74 V (typical, slow_cold, fast_hot) | `signoff sim signoff/lentil_sar_comp.toml comp_decision --schematic -j 3`, and the CI run | 16.47, 26.61, 12.16 ns | 22.26, 34.58, 16.54 ns |
| comparator_offset, ten seeds, typical | `signoff sim signoff/lentil_sar.toml comparator -j 3` on a copy of the configuration without the comparator's [[cell]] entry, and the CI run | -0.79 to 3.24 mV | -1.35 to 3.23 mV |
| comparator_offset, ten seeds, slow_cold | same | -0.84 to 3.24 mV | -1.12 to 3.33 mV |
| comparator_offset, ten seeds, fast_hot | same | -0.69 to 3.37 mV | -1.48 to 3.23 mV |
| comparator_offset at the four crossings, no mismatch | `signoff sim scripts/crossings.toml comparator -j 3` on 551343e | not run | -0.004 to 0.55 mV |
| thin_oxide_stress | the CI run, and the crossing stress runs | | 1.894, 1.810, 2.087 V, crossings at most 2.083 V |

The offset seeds of the two netlists cannot be compared one by one. The extraction splits each input device into four fingers, and each finger draws its own mismatch. With the first cut of the comparator, a scratch bisection of the comparator alone at typical, without mismatch and not kept in the project, gave a systematic offset of -0.52 mV on the extraction against 0.00 mV on the schematic.

The extraction decides about a third slower than the schematic. In a scratch copy of the typical run of the first cut, the extracted netlist with its wiring capacitors removed decided in 14.98 ns against 21.63 ns with them. The slowdown is the wiring, spread over the latch nodes (7.8 fF on lp, 8.6 fF on ln), the tail (11 fF), fp and fn (7 fF each) and the clock chain.

## Design failures

- **Metal1 spacing at the CKC landing.** Both decks flagged met1 spacing at (0, 6.96), where the met3 drop from the tail gate lands on the CKC track. The via stack's met1 pad, lengthened in y to meet the met1 area rule, came within 0.105 um of the rst track one pitch below. The landing now uses the track itself as the via1 enclosure and stacks only met2 to met3 above it.
- **Latch nodes and outputs above 2.1 V in the converter.** With the first track order (lp, ln, lnd and lpd, OUTN, OUTP, ckb on tracks 2 to 7), the stress bench on the extraction read 2.1097 V at fast_hot, over the 2.1 V limit. The devices on ln saw it at reset start (xnlp, xnln, xreq, xbn3), and those on OUTP in a flip of the set-reset latch (xsp3, xsn4 and the OUTP buffer). lp and ln shared 2.04 fF and OUTN and OUTP 3.29 fF, mostly on their adjacent tracks, and the schematic already guards against both kicks (xreq at reset start, the MIMs on OUTP and OUTN in a flip). lnd and lpd now run between lp and ln, and ckb between OUTN and OUTP, which leaves 1.75 fF and 1.30 fF, and the same run reads 2.0887 V. The price is a larger systematic offset of the comparator alone, -0.52 mV against -0.16 mV with the first order. A first try with rst between the outputs failed met2 spacing, because the ckb vertical from xreq's gate then reached the track next to the CKC landing.
- **Dummies left in LVS.** With their gates on VSS and both strips on tail, the two dummies remained a device between tail and tail that the schematic lacks, and VSS gained a gate and a body. Only a device whose drain, gate and source are one net is dropped as a dummy, so the dummy gates were moved to their outer tail strips.

## Sign-off

`signoff run signoff/lentil_sar_comp.toml` runs DRC in Magic and KLayout, LVS, the capacitance-only extraction and the comp_decision_time row at the three corners on the extraction. The planted fault layout_comp_tail_via_open (tests/faults/layout_comp_tail_via_open.patch) leaves out the vias under the bleed devices' tail drops, and LVS catches it. Antenna and density rules are not run.
