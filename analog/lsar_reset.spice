.subckt lsar_reset TOP REFN VCM VREF PHT_B SPL_B AVDD VSS

* RESET GATES
* Thick NMOS on a doubled gate. At ss -40C and AVDD 1.62 V no 1.8 V device
* conducts well near 0.9 V, and the low-threshold PMOS that did leaked 100 nA
* from TOP at ff 105C once TOP rose within 0.15 V of AVDD in the MSB decision.
XMRT TOP RG VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.5 to 0.9 kohm over 0.75 to 1.05 V at ss -40C with RG at 2.6 V
XMRR REFN RG VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XMRT

* GATE DOUBLER
* RBOOT is charged to AVDD while PHT is low and lifted by AVDD while tracking.
XCRB RBOOT RBASE sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 210 fF against about 60 fF on RBOOT and RG, RG near 1.8 AVDD
XBASEP RBASE PHT_B AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; slow rise, so the cut device ties the charger off first
XBASEN RBASE PHT_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCHARGE AVDD RCHG RBOOT RBOOT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; refills RBOOT within a hold cycle
XRCUT RCHG PHT_B RBOOT RBOOT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, only the charger gate to move
XRCHGDN RCHG PHT_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice XRCUT
XRGUP RG PHT_B RBOOT RBOOT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 35 fF of reset gates within 1 ns
XRGDN RG PHT_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; RG below VCM within 1 ns of PHT falling

* IDLE KEEPERS
* The doubler is only up while tracking, so TOP and REFN are held at VREF while
* the reservoir is split. Thick devices, because TOP reaches 1.5 V in hold.
XMKT TOP SPL_B VREF AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; only holds a DC level
XMKR REFN SPL_B VREF AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE ESTIMATES
CRGW RG VSS 5f
CRBOOTW RBOOT VSS 3f

.ends lsar_reset
