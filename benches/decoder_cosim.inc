* soaquad decoder in d_cosim: reads clk rst_n d0..d7, drives ctl0..ctl47 (ctl[4c+3:4c] = ap an bp bn of cell c) through 1 kohm; needs .param vdd

* Build $ROOT/build/soaquad_decoder.vvp first, from the project root:
*   iverilog -g2012 -o build/soaquad_decoder.vvp benches/soaquad_decoder_cosim.v rtl/soaquad_decoder.sv
* The series resistors end on ctl0..ctl47, where the drivers connect. ctl_q0..ctl_q47 are the bridge outputs.

* inputs
adec_in [rst_n clk d7 d6 d5 d4 d3 d2 d1 d0]
+ [dec_rst_n dec_clk dec_d7 dec_d6 dec_d5 dec_d4 dec_d3 dec_d2 dec_d1 dec_d0] dec_adc
.model dec_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* decoder
* d_cosim takes the ports in order and each one MSB first, so both lists run from the top bit down.
adec [dec_rst_n dec_clk dec_d7 dec_d6 dec_d5 dec_d4 dec_d3 dec_d2 dec_d1 dec_d0]
+ [dec_q47 dec_q46 dec_q45 dec_q44 dec_q43 dec_q42 dec_q41 dec_q40 dec_q39 dec_q38 dec_q37 dec_q36 dec_q35 dec_q34 dec_q33 dec_q32 dec_q31 dec_q30 dec_q29 dec_q28 dec_q27 dec_q26 dec_q25 dec_q24
+ dec_q23 dec_q22 dec_q21 dec_q20 dec_q19 dec_q18 dec_q17 dec_q16 dec_q15 dec_q14 dec_q13 dec_q12 dec_q11 dec_q10 dec_q9 dec_q8 dec_q7 dec_q6 dec_q5 dec_q4 dec_q3 dec_q2 dec_q1 dec_q0] dec_cosim
.model dec_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/soaquad_decoder.vvp"] delay=10p

* outputs
.model dec_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* cell 0
adec_out3 [dec_q3] [ctl_q3] dec_dac
adec_out2 [dec_q2] [ctl_q2] dec_dac
adec_out1 [dec_q1] [ctl_q1] dec_dac
adec_out0 [dec_q0] [ctl_q0] dec_dac
rdec_out3 ctl_q3 ctl3 1k ; flip-flop output resistance
rdec_out2 ctl_q2 ctl2 1k ; flip-flop output resistance
rdec_out1 ctl_q1 ctl1 1k ; flip-flop output resistance
rdec_out0 ctl_q0 ctl0 1k ; flip-flop output resistance

* cell 1
adec_out7 [dec_q7] [ctl_q7] dec_dac
adec_out6 [dec_q6] [ctl_q6] dec_dac
adec_out5 [dec_q5] [ctl_q5] dec_dac
adec_out4 [dec_q4] [ctl_q4] dec_dac
rdec_out7 ctl_q7 ctl7 1k ; flip-flop output resistance
rdec_out6 ctl_q6 ctl6 1k ; flip-flop output resistance
rdec_out5 ctl_q5 ctl5 1k ; flip-flop output resistance
rdec_out4 ctl_q4 ctl4 1k ; flip-flop output resistance

* cell 2
adec_out11 [dec_q11] [ctl_q11] dec_dac
adec_out10 [dec_q10] [ctl_q10] dec_dac
adec_out9 [dec_q9] [ctl_q9] dec_dac
adec_out8 [dec_q8] [ctl_q8] dec_dac
rdec_out11 ctl_q11 ctl11 1k ; flip-flop output resistance
rdec_out10 ctl_q10 ctl10 1k ; flip-flop output resistance
rdec_out9 ctl_q9 ctl9 1k ; flip-flop output resistance
rdec_out8 ctl_q8 ctl8 1k ; flip-flop output resistance

* cell 3
adec_out15 [dec_q15] [ctl_q15] dec_dac
adec_out14 [dec_q14] [ctl_q14] dec_dac
adec_out13 [dec_q13] [ctl_q13] dec_dac
adec_out12 [dec_q12] [ctl_q12] dec_dac
rdec_out15 ctl_q15 ctl15 1k ; flip-flop output resistance
rdec_out14 ctl_q14 ctl14 1k ; flip-flop output resistance
rdec_out13 ctl_q13 ctl13 1k ; flip-flop output resistance
rdec_out12 ctl_q12 ctl12 1k ; flip-flop output resistance

* cell 4
adec_out19 [dec_q19] [ctl_q19] dec_dac
adec_out18 [dec_q18] [ctl_q18] dec_dac
adec_out17 [dec_q17] [ctl_q17] dec_dac
adec_out16 [dec_q16] [ctl_q16] dec_dac
rdec_out19 ctl_q19 ctl19 1k ; flip-flop output resistance
rdec_out18 ctl_q18 ctl18 1k ; flip-flop output resistance
rdec_out17 ctl_q17 ctl17 1k ; flip-flop output resistance
rdec_out16 ctl_q16 ctl16 1k ; flip-flop output resistance

* cell 5
adec_out23 [dec_q23] [ctl_q23] dec_dac
adec_out22 [dec_q22] [ctl_q22] dec_dac
adec_out21 [dec_q21] [ctl_q21] dec_dac
adec_out20 [dec_q20] [ctl_q20] dec_dac
rdec_out23 ctl_q23 ctl23 1k ; flip-flop output resistance
rdec_out22 ctl_q22 ctl22 1k ; flip-flop output resistance
rdec_out21 ctl_q21 ctl21 1k ; flip-flop output resistance
rdec_out20 ctl_q20 ctl20 1k ; flip-flop output resistance

* cell 6
adec_out27 [dec_q27] [ctl_q27] dec_dac
adec_out26 [dec_q26] [ctl_q26] dec_dac
adec_out25 [dec_q25] [ctl_q25] dec_dac
adec_out24 [dec_q24] [ctl_q24] dec_dac
rdec_out27 ctl_q27 ctl27 1k ; flip-flop output resistance
rdec_out26 ctl_q26 ctl26 1k ; flip-flop output resistance
rdec_out25 ctl_q25 ctl25 1k ; flip-flop output resistance
rdec_out24 ctl_q24 ctl24 1k ; flip-flop output resistance

* cell 7
adec_out31 [dec_q31] [ctl_q31] dec_dac
adec_out30 [dec_q30] [ctl_q30] dec_dac
adec_out29 [dec_q29] [ctl_q29] dec_dac
adec_out28 [dec_q28] [ctl_q28] dec_dac
rdec_out31 ctl_q31 ctl31 1k ; flip-flop output resistance
rdec_out30 ctl_q30 ctl30 1k ; flip-flop output resistance
rdec_out29 ctl_q29 ctl29 1k ; flip-flop output resistance
rdec_out28 ctl_q28 ctl28 1k ; flip-flop output resistance

* cell 8
adec_out35 [dec_q35] [ctl_q35] dec_dac
adec_out34 [dec_q34] [ctl_q34] dec_dac
adec_out33 [dec_q33] [ctl_q33] dec_dac
adec_out32 [dec_q32] [ctl_q32] dec_dac
rdec_out35 ctl_q35 ctl35 1k ; flip-flop output resistance
rdec_out34 ctl_q34 ctl34 1k ; flip-flop output resistance
rdec_out33 ctl_q33 ctl33 1k ; flip-flop output resistance
rdec_out32 ctl_q32 ctl32 1k ; flip-flop output resistance

* cell 9
adec_out39 [dec_q39] [ctl_q39] dec_dac
adec_out38 [dec_q38] [ctl_q38] dec_dac
adec_out37 [dec_q37] [ctl_q37] dec_dac
adec_out36 [dec_q36] [ctl_q36] dec_dac
rdec_out39 ctl_q39 ctl39 1k ; flip-flop output resistance
rdec_out38 ctl_q38 ctl38 1k ; flip-flop output resistance
rdec_out37 ctl_q37 ctl37 1k ; flip-flop output resistance
rdec_out36 ctl_q36 ctl36 1k ; flip-flop output resistance

* cell 10
adec_out43 [dec_q43] [ctl_q43] dec_dac
adec_out42 [dec_q42] [ctl_q42] dec_dac
adec_out41 [dec_q41] [ctl_q41] dec_dac
adec_out40 [dec_q40] [ctl_q40] dec_dac
rdec_out43 ctl_q43 ctl43 1k ; flip-flop output resistance
rdec_out42 ctl_q42 ctl42 1k ; flip-flop output resistance
rdec_out41 ctl_q41 ctl41 1k ; flip-flop output resistance
rdec_out40 ctl_q40 ctl40 1k ; flip-flop output resistance

* cell 11
adec_out47 [dec_q47] [ctl_q47] dec_dac
adec_out46 [dec_q46] [ctl_q46] dec_dac
adec_out45 [dec_q45] [ctl_q45] dec_dac
adec_out44 [dec_q44] [ctl_q44] dec_dac
rdec_out47 ctl_q47 ctl47 1k ; flip-flop output resistance
rdec_out46 ctl_q46 ctl46 1k ; flip-flop output resistance
rdec_out45 ctl_q45 ctl45 1k ; flip-flop output resistance
rdec_out44 ctl_q44 ctl44 1k ; flip-flop output resistance
