.subckt lsar_sampler VIN CLK_A SAMPLE_A CMP_EN_A SPLIT_A PD_A BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 BOTD
+ PHT PHT_B PHD PHD_B CKC SPL SPL_B AVDD VSS

xphase CLK_A SAMPLE_A CMP_EN_A SPLIT_A PD_A GATE_LOW PHT PHT_B PHS PHS_B PHD PHD_B CKC SPL SPL_B AVDD VSS lsar_phase
xboost VIN PHS PHS_B GATE GATE_LOW AVDD VSS lsar_boost

* THICK SEGMENTS
* Unit finger 0.625/0.5, 32 down to 1 finger for bits 7 to 2, so Ron scales with
* the capacitor weight. Bits 1, 0 and the dummy keep one whole finger. Ron*C at
* most 1.09 ns at slow_cold on the extracted layout. The MSB keeps its 20 um
* because the margin under 2 ns also keeps the Ron swing over the input small.
xn7 BOT7 GATE VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn6 BOT6 GATE VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn5 BOT5 GATE VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn4 BOT4 GATE VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn3 BOT3 GATE VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=0.5 ad=0.363 as=0.363 pd=3.08 ps=3.08
xn2 BOT2 GATE VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.625 l=0.5 ad=0.181 as=0.181 pd=1.83 ps=1.83
xn1 BOT1 GATE VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.625 l=0.5 ad=0.181 as=0.181 pd=1.83 ps=1.83
xn0 BOT0 GATE VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.625 l=0.5 ad=0.181 as=0.181 pd=1.83 ps=1.83
xnd BOTD GATE VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.625 l=0.5 ad=0.181 as=0.181 pd=1.83 ps=1.83

* PFET SEGMENTS
* Unit finger 0.5/0.15, 16 down to 1 finger for bits 7 to 3, then one finger.
* The n-well is on AVDD. Every diffusion stays within 0 to 1.2 V, below the
* lowest AVDD of 1.62 V, so no junction forward-biases, and the largest
* well-to-diffusion voltage is 1.98 V.
xp7 BOT7 PHS_B VIN AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; halves Ron at VIN 1.2 V slow_cold, where the thick device has 0.1 V overdrive
xp6 BOT6 PHS_B VIN AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp5 BOT5 PHS_B VIN AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 BOT4 PHS_B VIN AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 BOT3 PHS_B VIN AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 BOT2 PHS_B VIN AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 BOT1 PHS_B VIN AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp0 BOT0 PHS_B VIN AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd BOTD PHS_B VIN AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends lsar_sampler
