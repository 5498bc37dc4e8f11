* GATES
* Every gate uses L = 0.35 um. Off-state leakage at fast_hot drops from 55 to
* 9.7 pA/um (nfet_01v8) and from 14 nA/um to 0.16 pA/um (pfet_01v8) against
* L = 0.15 um, table Vgs 0.
.subckt lsar_phase_inv A Y AVDD VSS wn=0.42 wp=0.84 l=0.35
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A AVDD AVDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lsar_phase_inv

* Every inner stack node carries a MIM load. Two inputs that switched together
* kicked the bare node 0.48 V past AVDD at fast_hot.
.subckt lsar_phase_nand2 A B Y AVDD VSS wn=0.84 wp=0.84 l=0.35
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y A AVDD AVDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B AVDD AVDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmidcap mid VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 52 fF
.ends lsar_phase_nand2

* The pfets stay at 1 um. Wider ones couple the falling output into the static
* input and took it 0.12 V below VSS at fast_hot.
.subckt lsar_phase_nor2 A B Y AVDD VSS wn=0.42 wp=1 l=0.35
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid A AVDD AVDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B mid AVDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmidcap mid VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 102 fF, both inputs can rise together
.ends lsar_phase_nor2

* The clock goes on A at the supply end, so the inner stack nodes stay charged
* while B or C holds the gate off.
.subckt lsar_phase_nor3 A B C Y AVDD VSS wn=0.42 wp=1.26 l=0.35
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa upper A AVDD AVDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb lower B upper AVDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y C lower AVDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xuppercap upper VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 52 fF
xlowercap lower VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 52 fF
.ends lsar_phase_nor3

* One gap of 2.0 to 2.4 ns at fast_hot and 3.3 to 6.1 ns at slow_cold. The long
* inverter charges a MIM load that is large against its own gate overlap. Two
* long inverters loading each other kicked the slow node 0.3 V past the rails.
.subckt lsar_phase_delay A Y AVDD VSS
xslow A mid AVDD VSS lsar_phase_inv wn=0.42 wp=1 l=0.7
xload mid VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 102 fF
xrestore mid Y AVDD VSS lsar_phase_inv wn=0.6 wp=1.2 ; holds Y within 0.1 V of the rails against the NOR kick
.ends lsar_phase_delay

.subckt lsar_phase CLK_A SAMPLE_A CMP_EN_A SPLIT_A PD_A GATE_LOW PHT PHT_B PHS PHS_B PHD PHD_B CKC SPL SPL_B AVDD VSS

* INPUTS
xpdb PD_A pd_b AVDD VSS lsar_phase_inv
xtrack SAMPLE_A pd_b track_b AVDD VSS lsar_phase_nand2
xcmpenb CMP_EN_A cmp_en_b AVDD VSS lsar_phase_inv ; CMP_EN_A comes through 150 kohm in the analog top, so cmp_en_b needs no MIM

* INPUT STAGE LOADS
* The buffer edges couple through the gate overlap of the first stages. Each figure
* is the output's worst excursion in the fast_hot stress bench without its MIM.
xpdbcap pd_b VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF, PD_A edge, -0.11 and 2.08 V without it
xtrackcap track_b VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; SAMPLE_A edge, -0.12 and 2.07 V
xsplcap spl_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; SPLIT_A and PD_A edges, -0.08 and 2.06 V
xckccap ckc_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; CLK_A edge, -0.10 V
xphtcap pht_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; track_b edge, -0.04 V, and -0.03 V with it

* GAP CHAIN
* Tracking starts with PHD falling one stage after SAMPLE_A and PHS rising two
* stages after it. PHT is already high from the split, so a third stage would
* leave 11 ns between SPL and PHD at slow_cold.
xgap1 track_b late1_b AVDD VSS lsar_phase_delay
xgap2 late1_b late2_b AVDD VSS lsar_phase_delay

* TOP PLATE RESET
* PHT is high while tracking only, so the reset gate's doubler is recharged in
* every hold and in idle.
xpht track_b pht_n AVDD VSS lsar_phase_inv wn=0.84 wp=1.68
xphtp pht_n pht_p AVDD VSS lsar_phase_inv
xphtd pht_p PHT AVDD VSS lsar_phase_inv wn=1 wp=2 ; 60 fF of reset gate and wire
xphtb PHT PHT_B AVDD VSS lsar_phase_inv wn=1 wp=2 ; 60 fF of reset gate and wire

* SAMPLING SWITCH
xphs late1_b late2_b phs_n AVDD VSS lsar_phase_nor2
xphsp phs_n phs_p AVDD VSS lsar_phase_inv
xphsd phs_p PHS AVDD VSS lsar_phase_inv wn=1 wp=2 ; drives the PHS_B stage, kept stiff to hold its overshoot under 0.1 V
xphsb PHS PHS_B AVDD VSS lsar_phase_inv wn=1.5 wp=3 ; 9 pfet segments, boost gates and wire, about 80 fF
xphsbcap PHS_B VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 52 fF, the Miller bump of the PHS_B stage lifted the pfet segment gates 80 mV above AVDD

* DRIVER ENABLE
* The pre-driver enables on PHD kick it when the code changes, because their
* long channels follow the pre-driver nodes. A wide driver and a MIM load hold
* the kick near 75 mV at fast_hot.
* PHD rises only once GATE_LOW reports the gate line below the segments'
* threshold, so the drivers never take a plate that the switch still holds.
* GATE_LOW sits at the VSS end. At the output end its NMOS took the stack node up
* with phd_p at tracking start and kicked GATE_LOW to 2.25 V at fast_hot.
xphdp late1_b GATE_LOW phd_p AVDD VSS lsar_phase_nand2 wn=4 wp=4
* PHD falls through a narrow NMOS, because a fast fall coupled the MSB pull-up
* gate 0.15 V below VSS through its wide PHD-gated PMOS. PHD_B carries the same
* kind of load as PHD, so it gets the same kind of MIM with a wider driver.
xphdd phd_p PHD AVDD VSS lsar_phase_inv wn=2 wp=16 ; 100 fF of pre-driver enables
xphdcap PHD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 206 fF
xphdb PHD PHD_B AVDD VSS lsar_phase_inv wn=3 wp=6 ; 100 fF of pre-driver enables
xphdbcap PHD_B VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 102 fF

* RESERVOIR SPLIT
* The split starts at once, but the join waits three gap stages, after PHS has
* risen. TOP sits at VREF until then, and a join while the plates float between
* PHD and PHS dragged them to -0.13 V at fast_hot through the array.
xspl PD_A SPLIT_A spl_n AVDD VSS lsar_phase_nor2 ; SPLIT_A at the output end, so SPL falls without charging the stack node
xsplgap spl_n spl_late_n AVDD VSS lsar_phase_delay
xsplgap2 spl_late_n spl_later_n AVDD VSS lsar_phase_delay
xsplgap3 spl_later_n spl_last_n AVDD VSS lsar_phase_delay
* The SPL chain is tapered for slow edges. Each stage output was kicked up to
* 93 mV past a rail at slow_cold_high by the channel charge of its own input
* devices, because a wide NAND drove a minimum inverter and a wide SPL driver
* drove a wide SPL_B inverter. The NAND is now minimum and loaded by a wide
* xsplq, and SPL falls through a narrower NMOS into a minimum xsplb.
xsplj spl_n spl_last_n spl_p AVDD VSS lsar_phase_nand2 wn=0.42 wp=0.42
xsplq spl_p spl_q AVDD VSS lsar_phase_inv wn=1 wp=2
xspld spl_q SPL AVDD VSS lsar_phase_inv wn=0.7 wp=2 ; 50 fF of reservoir switches
xsplb SPL SPL_B AVDD VSS lsar_phase_inv ; about 25 fF of reservoir and keeper gates

* COMPARATOR CLOCK
* CLK_A toggles in every cycle, so it sees one NOR3 input and nothing else.
xckc CLK_A cmp_en_b PD_A ckc_n AVDD VSS lsar_phase_nor3
xckcp ckc_n ckc_b AVDD VSS lsar_phase_inv
xckcd ckc_b CKC AVDD VSS lsar_phase_inv wn=0.84 wp=1.68 ; 30 fF of StrongARM clock devices

.ends lsar_phase
