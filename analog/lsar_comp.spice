.subckt lsar_comp INP INN CKC OUTP OUTN AVDD VSS

* TAIL AND INPUT PAIR
* The tail is kept weak so that the tail node falls over several ns. A fast fall
* kicks TOP harder than REFN, because TOP is held through the DAC drivers and REFN
* straight to VSS, and that difference read as 10 mV of offset.
Xtail tail CKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
* WL 24 um^2 gives 1.0 mV pair dVth sigma, gm/ID 16 and 1.8 uA/um at VGS 0.75 V ss -40C, table nfet_01v8 L=1
Xinp fp INP tail VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xinn fn INN tail VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* LOSING DRAIN BLEED
* After the decision the losing drain is bled into the tail, so that the channel that
* its input device still forms as the tail falls cannot lift it above AVDD. There is no
* path to VSS here, because a clamp from tail to VSS held a half-reset latch node low
* and drew 100 uA through the whole reset at slow_cold and VCM 1.06 V.
* Weak, well under the latch PMOS that holds the losing side high. L = 0.5 um, because
* the channel of a longer device carried the drain's rise at reset into lnb and lifted
* it to 2.08 V (L = 2 um at fast_hot, L = 1 um at ss -40C and 1.98 V).
Xbfp fp lnb tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbfn fn lpb tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REGENERATIVE LATCH
* WL 1 um^2, its 5.8 mV pair dVth sigma refers to about 0.35 mV at the input
Xnlp lp ln fp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnln ln lp fn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* WL 1 um^2, Vth near 1.0 V so it regenerates late and adds under 0.05 mV, table pfet_01v8 L=0.5
Xplp lp ln AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpln ln lp AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DRAIN RESET RELEASE
* fp and fn are held at AVDD until the tail node has settled, because the input pair
* draws 40 % of its new channel charge from its drains. Released at CKC rise, both
* drains floated up to 0.44 V above AVDD at fast_hot.
* Drives the 2 um equaliser as well. At 0.84/0.42 the equaliser's channel lifted ckb to
* 2.09 V at reset start at ss -40C and 1.98 V. L 0.35 for leakage.
Xdp1 ckb CKC AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xdn1 ckb CKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 9 uA into 50 fF gives about 5 ns at typical, 3 ns at fast_hot and 10 ns at slow_cold, table pfet_01v8 L=1
Xdp2 dly ckb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdn2 dly ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdc dly VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* NAND of CKC and dly, so the reset returns at once when CKC falls, L 0.35 for leakage
Xgp1 rstb CKC AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xgp2 rstb dly AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xgn1 rstb dly gs VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xgn2 gs CKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Drives the two 1.2 um drain holders, L 0.35 for leakage. The NMOS sets how soon they
* hold fp and fn at reset start, and at 0.42 um fp fell to -0.04 V as TOP dropped.
Xgp3 rst rstb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xgn3 rst rstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
* The clock edges otherwise couple 0.15 V past the rails on these two small nodes.
Xgcb rstb VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xgc rst VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* RESET
* minimum width, so the charge released at CKC rise lifts lp and ln by under 0.07 V, L 0.35 for leakage
Xrlp lp CKC AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrln ln CKC AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Joins lp and ln through the reset. While the TOP-side input device charges the tail it
* holds one drain low, and at 0.84 um the latch regenerated inside the reset and the late
* rise of lp coupled ln to 2.09 V at fast_hot. At 2 um both rise together.
Xreq lp ckb ln VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Holds the drains while the tail settles, against the channel charge that the input
* device on TOP takes from its drain as the tail falls (fp at 2.09 V with 0.6 um at
* ss -40C and 1.98 V).
Xrfp fp rst AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98
Xrfn fn rst AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98
* Fast pull-up at CKC fall against TOP steps through the input device. When the code
* returns to 128 TOP falls up to 0.74 V as the reset starts, and with 0.6 um fp went to
* -0.09 V at ss -40C and 1.98 V. L 0.35 for leakage.
Xcfp fp CKC AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98
Xcfn fn CKC AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98

* ISOLATION BUFFERS
* Two inverters sit between the latch nodes and the set-reset latch. A NAND input tied
* straight to lp or ln loads it by a state-dependent gate capacitance, which made the
* comparator keep its previous decision for inputs up to several mV.
* Small load, both start every evaluation in the same state, L 0.35 for leakage. The PMOS
* holds lpb against the channel that forms under xbn1 and the bleed device as lp and fn
* rise at reset start, which lifted lpb to 2.09 V at ss -40C and 1.98 V with 0.84 um.
Xbp1 lpb lp AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xbn1 lpb lp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbp3 lnb ln AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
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
* A flip turns off both NMOS of one stack, and the falling gate then pulled the stack node 0.3 V below VSS.
Xscp sp VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xscn sn VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* The rising output otherwise couples the other one 0.15 V above AVDD in a flip at fast_hot.
Xcop OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcon OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
