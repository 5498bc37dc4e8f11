* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 100

* CLOCK
* 2.4 MHz from 50 ohm with 2 ns edges, first rising edge at 10 ns
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n 206.33n 416.667n)
rclk clk_src clk 50

* MACRO
xana vin vref clk pd start clk_d pd_d start_d cmp_d sample_d cmp_en_d split_d pda_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d avdd dvdd 0 lsar_analog

* CONTROL LOGIC
* The logic runs in Icarus through d_cosim. Its bridges switch at half of
* DVDD with 100 ps edges, about what a sky130_fd_sc_hd flop's output gives.
* d_cosim's outputs are low at the operating point, so D7, PD_A and SPLIT,
* which are high in power-down, come out of the wrapper inverted and are
* inverted back before their bridges. The circuit then starts in power-down
* at t = 0. An inverting dac_bridge (out_low above out_high) switches in a
* single step, whatever t_rise says, so the inversion stays digital.
aadc [cmp_d start_d pd_d clk_d] [l_cmp l_start l_pd l_clk] lsar_in_bridge
.model lsar_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actrl [l_cmp l_start l_pd l_clk] [l_ready l_q7 l_q6 l_q5 l_q4 l_q3 l_q2 l_q1 l_q0
+ l_d7_n l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_pda_n l_split_n l_cmp_en l_sample] lsar_ctrl_model
.model lsar_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lsar_ctrl_cosim"] delay=300p
ainvd7 l_d7_n l_d7 lsar_restore
ainvpda l_pda_n l_pda lsar_restore
ainvsplit l_split_n l_split lsar_restore
.model lsar_restore d_inverter rise_delay=1p fall_delay=1p
adac [l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_pda l_split l_cmp_en l_sample]
+ [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d pda_d split_d cmp_en_d sample_d] lsar_out_bridge
adata [l_ready l_q7 l_q6 l_q5 l_q4 l_q3 l_q2 l_q1 l_q0]
+ [ready q7 q6 q5 q4 q3 q2 q1 q0] lsar_out_bridge
.model lsar_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
