.subckt lsar_analog VIN VREF CLK PD START CLK_D PD_D START_D CMP_D SAMPLE_D CMP_EN_D SPLIT_D PDA_D
+ D7_D D6_D D5_D D4_D D3_D D2_D D1_D D0_D AVDD DVDD VSS

* INPUT BUFFERS
* The clock gets one buffer for the logic and one for the phase generator so
* that the logic's load never slows the comparator clock.
xbclkd CLK VSS VSS DVDD DVDD CLK_D sky130_fd_sc_hd__buf_2
xbclka CLK VSS VSS DVDD DVDD CLK_A sky130_fd_sc_hd__buf_2
xbpd PD VSS VSS DVDD DVDD PD_D sky130_fd_sc_hd__buf_2
xbstart START VSS VSS DVDD DVDD START_D sky130_fd_sc_hd__buf_2

* LOGIC TO ANALOG BUFFERS
* CMP_EN enters the phase block through a poly resistor at the block's edge, which gives the
* buffer's 0.1 ns edge a time constant of about 1 ns with the block's input gates. A fast fall
* switched off the NMOS of xcmpenb while ckc_n was still coupling into cmp_en_b, and the node
* dipped to -0.09 V at fast_hot. Now both devices conduct while the node changes hands.
xbsample SAMPLE_D VSS VSS DVDD DVDD SAMPLE_A sky130_fd_sc_hd__buf_2
xbcmpen CMP_EN_D VSS VSS DVDD DVDD CMP_EN_BUF sky130_fd_sc_hd__buf_2
xrcmpen CMP_EN_BUF CMP_EN_A VSS sky130_fd_pr__res_high_po_0p35 l=149.5 $ 150 kohm, 2.2 ns from 10 to 90 % at fast_hot
xbsplit SPLIT_D VSS VSS DVDD DVDD SPLIT_A sky130_fd_sc_hd__buf_2
xbpda PDA_D VSS VSS DVDD DVDD PD_A sky130_fd_sc_hd__buf_2
xbd7 D7_D VSS VSS DVDD DVDD D7_A sky130_fd_sc_hd__buf_2
xbd6 D6_D VSS VSS DVDD DVDD D6_A sky130_fd_sc_hd__buf_2
xbd5 D5_D VSS VSS DVDD DVDD D5_A sky130_fd_sc_hd__buf_2
xbd4 D4_D VSS VSS DVDD DVDD D4_A sky130_fd_sc_hd__buf_2
xbd3 D3_D VSS VSS DVDD DVDD D3_A sky130_fd_sc_hd__buf_2
xbd2 D2_D VSS VSS DVDD DVDD D2_A sky130_fd_sc_hd__buf_2
xbd1 D1_D VSS VSS DVDD DVDD D1_A sky130_fd_sc_hd__buf_2
xbd0 D0_D VSS VSS DVDD DVDD D0_A sky130_fd_sc_hd__buf_2

* COMPARATOR TO LOGIC
* OUTN gets the same buffer as OUTP so that the latch sees equal loads.
xbcmp OUTP VSS VSS DVDD DVDD CMP_D sky130_fd_sc_hd__buf_2
xbcmpn OUTN VSS VSS DVDD DVDD CMPN_UNUSED sky130_fd_sc_hd__buf_2

* BLOCKS
xsampler VIN CLK_A SAMPLE_A CMP_EN_A SPLIT_A PD_A BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 BOTD
+ PHT PHT_B PHD PHD_B CKC SPL SPL_B AVDD VSS lsar_sampler
xdac TOP REFN BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 BOTD D7_A D6_A D5_A D4_A D3_A D2_A D1_A D0_A
+ PHD PHD_B VREF AVDD VSS lsar_dac
xreset TOP REFN VCM VREF PHT PHT_B SPL_B AVDD VSS lsar_reset
xvcm VCM SPL SPL_B VREF AVDD VSS lsar_vcm
xcomp TOP REFN CKC OUTP OUTN AVDD VSS lsar_comp

* WIRE ESTIMATES
* TOP and REFN run side by side to the comparator, so their wires match.
ctopw TOP VSS 4f
crefnw REFN VSS 4f
cvcmw VCM VSS 10f
cclkw CLK_A VSS 5f
csamplew SAMPLE_A VSS 5f
ccmpenw CMP_EN_BUF VSS 5f
csplitw SPLIT_A VSS 5f
cpdaw PD_A VSS 8f
cd7w D7_A VSS 6f
cd6w D6_A VSS 6f
cd5w D5_A VSS 6f
cd4w D4_A VSS 6f
cd3w D3_A VSS 6f
cd2w D2_A VSS 6f
cd1w D1_A VSS 6f
cd0w D0_A VSS 6f
ccmpw CMP_D VSS 5f
.ends lsar_analog
