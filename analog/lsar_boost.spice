.subckt lsar_boost VIN PHS PHS_B GATE GATE_LOW AVDD VSS

* BOOST CAPACITOR
* Top plate on BOOT, so the plate parasitic of the MIM sits on the driven node.
xcboost BOOT BASE sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; 588 fF, GATE at VIN + 0.82 to 0.88 AVDD with about 85 fF on the gate line

* CHARGER
* The charger well is on BOOT, so its AVDD diffusion is reverse biased once
* BOOT rises above AVDD. xcut ties the charger gate to BOOT while tracking.
xcharge AVDD CHG BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; refills the charge lost per sample within one cycle, table 5.7 uA/um at Vgs 1.4 slow_cold
xcut CHG PHS_B BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, only the charger gate to move
xchgdn CHG PHS_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice xcut, which is still on at the end of tracking

* GATE LINE
xgateup GATE PHS_B BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; charges about 85 fF of gate line within 1 ns
* The gate line falls over about 5 ns at fast_hot, so that most of the segments'
* channel charge returns to VIN while they still conduct. A 2 um pull-down left
* the floating plates at -0.088 V with VIN at 0 V.
xgatedn GATE PHS_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BOTTOM PLATE
xbasebn BASE GATE VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bootstrapped, carries the middle of the range
xbasep BASE HOLD VIN AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries high inputs, table pfet_01v8 vth 0.89 slow_cold
xbasedn BASE HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds BASE within 35 mV of VSS while the gate line charges

* BOTTOM PLATE RELEASE
* HOLD is NOR(PHS, GATE), so the bottom plate stays on VSS until the gate line
* has charged from BOOT. Released with PHS_B, the plate was pulled below VSS
* through C3 while BOOT fed the gate line.
xholdup hold_mid PHS AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdgp HOLD GATE hold_mid AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xholdgn HOLD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, HOLD falls 1 to 3 ns after GATE
xholdc HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF keeps the kick from GATE on HOLD near 50 mV

* GATE LOW DETECTOR
* GATE_LOW is a ratioed NOR(PHS, GATE) that gates the DAC drivers. It rises once
* GATE is near the segments' threshold at VIN = 0 V, because the NMOS is twice the
* PMOS. HOLD rises only when GATE is below AVDD minus a thick PMOS threshold,
* about 10 ns after PHS at slow_cold, which is too late for the driver enable.
* The two devices conduct together only while the gate line falls.
xlowdn GATE_LOW GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlowup GATE_LOW PHS AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lsar_boost
