.subckt lsar_comp INP INN CKC OUTP OUTN AVDD VSS

* TAIL AND INPUT PAIR
* The tail is kept weak so that the tail node falls over several ns. A fast fall
* kicks TOP harder than REFN, because TOP is held through the DAC drivers and REFN
* straight to VSS, and that difference read as 10 mV of offset.
Xtail tail CKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
* WL 24 um^2 gives 1.0 mV pair dVth sigma, gm/ID 16 and 1.8 uA/um at VGS 0.75 V ss -40C, table nfet_01v8 L=1
Xinp fp INP tail VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xinn fn INN tail VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* REGENERATIVE LATCH
* WL 1 um^2, its 5.8 mV pair dVth sigma refers to about 0.35 mV at the input
Xnlp lp ln fp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnln ln lp fn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* WL 1 um^2, Vth near 1.0 V so it regenerates late and adds under 0.05 mV, table pfet_01v8 L=0.5
Xplp lp ln AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpln ln lp AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
* smallest load on the latch nodes, L 0.35 leaks 0.16 nA/um at ff 105C against 14 nA/um at L 0.15, table pfet_01v8
Xrlp lp CKC AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrln ln CKC AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrfp fp CKC AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrfn fn CKC AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ISOLATION BUFFERS
* Two inverters sit between the latch nodes and the set-reset latch. A NAND input tied
* straight to lp or ln loads it by a state-dependent gate capacitance, which made the
* comparator keep its previous decision for inputs up to several mV.
* minimum load, both start every evaluation in the same state, L 0.35 for leakage
Xbp1 lpb lp AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbn1 lpb lp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbp3 lnb ln AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbn3 lnb ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives one NAND input, L 0.35 for leakage
Xbp2 lpd lpb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbn2 lpd lpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbp4 lnd lnb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbn4 lnd lnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NAND SET-RESET LATCH
* drives one buf_2 and the other NAND, L 0.35 for leakage
Xsp1 OUTP lpd AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp2 OUTP OUTN AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp3 OUTP lpd sp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp4 sp OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn1 OUTN lnd AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn2 OUTN OUTP AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn3 OUTN lnd sn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn4 sn OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
