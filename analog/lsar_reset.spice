.subckt lsar_reset TOP REFN VCM VREF PHT PHT_B SPL_B AVDD VSS

* RESET GATES
* Thick NMOS on a doubled gate. At ss -40C and AVDD 1.62 V no 1.8 V device
* conducts well near 0.9 V, and the low-threshold PMOS that did leaked 100 nA
* from TOP at ff 105C once TOP rose within 0.15 V of AVDD in the MSB decision.
XMRT TOP RG VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.37 to 0.50 kohm over 0.75 to 1.05 V at ss -40C
XMRR REFN RG VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XMRT

* GATE DOUBLER
* RBOOT is charged to AVDD while PHT is low and lifted by AVDD while tracking.
XCRB RBOOT RBASE sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 210 fF against about 60 fF on RBOOT and RG, RG near 1.8 AVDD
XRCHARGE AVDD RCHG RBOOT RBOOT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; refills RBOOT within a hold cycle
XRCUT RCHG PHT_B RBOOT RBOOT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, only the charger gate to move
XRCHGDN RCHG PHT_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice XRCUT
XRGUP RG PHT_B RBOOT RBOOT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 35 fF of reset gates within 1 ns
XRGDN RG PHT_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; RG below VCM within 1 ns of PHT falling

* BASE DRIVE
* RBASE = PHT AND RG. It stays on VSS at tracking start until RG has taken its
* charge from RBOOT, and falls with PHT at the hold edge, so RBOOT drops
* before XRGDN pulls RG down. Left to a plain inverter, RBASE followed RBOOT's
* dips and bumps and went 0.26 V past the rails at fast_hot.
XBNPA BNAND PHT AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBNPB BNAND RG AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; gate on RG
XBNNB BNAND RG BMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; gate on RG, at the output so that RG's kick on BMID stays off the thin device
XBNNA BMID PHT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCBNAND BNAND VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF, PHT's edges bumped the bare node 0.1 V past the rails
XBASEP RBASE BNAND AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds RBASE against RBOOT's kicks, 210 fF in about 1 ns
XBASEN RBASE BNAND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE LOADS
* The thick gates load PHT and PHT_B far less than the 60 fF their drivers are
* sized for, and PHT_B's Miller bump reached 2.10 V at fast_hot.
XCPHT PHT VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF
XCPHTB PHT_B VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF

* IDLE KEEPERS
* The doubler is only up while tracking, so TOP and REFN are held at VREF while
* the reservoir is split. Regular-threshold with L = 0.35 um, which leaks under
* 1 pA from TOP at 1.5 V in hold. Minimum thick devices took microseconds to
* lift TOP from the last code to VREF, and that read as 0.19 uA of power-down
* current at typical.
XMKT TOP SPL_B VREF AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKR REFN SPL_B VREF AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
CRGW RG VSS 5f
CRBOOTW RBOOT VSS 3f

.ends lsar_reset
