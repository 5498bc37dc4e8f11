# Top-plate reset gate

The reset gates tie TOP and the replica plate REFN to the reservoir VCM while the input is tracked, and open before the sampling switch does. They are two matched nfet_g5v0d10v5 of 8/0.5 on a gate line RG that a small doubler lifts to about 1.7 AVDD while PHT is high. Two PMOS keepers hold TOP and REFN at VREF while the reservoir is split, because the doubler is only up while tracking.

## Leakage from TOP near AVDD

The first reset gate was a transmission gate of nfet_01v8_lvt 12/0.15 and pfet_01v8_lvt 20/0.35 driven by PHT and PHT_B. At ff, 105 C and AVDD 1.62 V the converter read level 3 as code 6, and every code below about level 16 came out 2 to 3 LSB high. With a low input TOP sits at VCM + VREF/2 = 1.48 V during the MSB decision, so the low-threshold PMOS saw its gate only 0.14 V above its source. It conducted 105 nA at 1.47 V and 30 nA/um at 1.50 V, and TOP fell 19 mV in the 200 ns before the first decision.

A longer PMOS does not mend it at the supply and temperature where the gate is needed. At ss, -40 C and 1.62 V the low-threshold NMOS is nearly off above 0.85 V (584 kohm um at 0.9 V), so the PMOS carries the middle of the range. With L = 1 um it leaks 70 times less, but it needs about 114 um for the same resistance at 0.9 V and then still leaks 50 nA at 1.5 V. A lower VCM would move TOP's peak down but lands the crossing of the two devices in the range.

The gate is now a thick NMOS on a doubled gate. RBOOT is charged to AVDD through a thick PMOS while PHT is low, and its 210 fF MIM is lifted by AVDD when PHT rises, so RG reaches about 2.8 V at AVDD 1.62 V. The gate measures 0.37 to 0.50 kohm over 0.75 to 1.05 V at slow_cold (spread 0.13 kohm, against 0.79 kohm before) and 0.42 to 0.49 kohm at fast_hot. With the gate off, its source and drain sit 0.9 V below the gate, and level 3 converts to code 3 at ff, 105 C, 1.62 V.

## Refreshing the doubler

A bootstrapped node held high for an unlimited power-down leaks away, and with PHT held high while the reservoir was split the first tracking after a long power-down would have run on a stale gate. PHT is now high while tracking only, so the doubler is recharged in every hold and in idle. TOP and REFN would then float in idle, and after a long power-down they leak towards VSS, so two PMOS keepers (gate SPL_B) hold them at VREF whenever the reservoir is split. The keepers see TOP up to 1.5 V in hold with their gates on AVDD. They were first minimum thick devices, chosen against leakage, but those took microseconds to lift TOP from the last code to VREF at typical, and the power-down bench read 0.19 uA (VREF 0.186 uA) in its window 1 to 3 us after PD. They are now regular pfet_01v8 1/0.35, which leak under 1 pA in hold and settle TOP well within that window.

## Base drive

The doubler's base RBASE was first a plain inverter from PHT_B with a slow PMOS, so that the cut device ties the charger's gate to RBOOT before RBOOT rises. At fast_hot RBASE then went to -0.26 V at tracking start, when RG took its charge from RBOOT while RBASE was barely driven, and to 2.16 V at the hold edge, when PHT_B's edge coupled through the thick gates into RBOOT. The stress bench read 2.24 V across the base inverter. RBASE is now PHT AND RG, from a NAND whose RG input is a thick device at the output end of the stack, and a stiffer inverter (4/0.35 and 2/0.15). RBASE stays on VSS until RG is up and falls with PHT at the hold edge, so RBOOT drops before XRGDN pulls RG down. The thick gates load PHT and PHT_B far less than the lvt reset gates did, and their drivers' Miller bumps grew to 2.06 V and 2.10 V. A 34 fF MIM on each restores the load the drivers were sized for, and a 20 fF MIM on the NAND output keeps PHT's edges off it. The new devices now see at most 2.04 V at fast_hot, and RG falls below VCM 1.5 ns before PHS falls.

## Power-down bench window

The power-down bench read 224 nA at slow_cold in its window 1 to 3 us after PD, against 2.7 nA at typical. The current was almost all from VREF, and TOP averaged 1.14 V in that window. The keepers were still lifting TOP and REFN from the last code to VREF, which takes about 3 us at ss, -40 C. In a scratch run of the same deck extended to 60 us, TOP and REFN were at 1.2 V from 10 us on, and the current fell below 0.5 nA. The bench now runs to 37 us and reads the row 20 to 30 us after PD, after the same full-scale conversion at every corner, and prints the early window beside it (0.29 nA settled and 224.9 nA early at slow_cold in the CI run on 551343e).
