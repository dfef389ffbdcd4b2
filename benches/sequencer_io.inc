* SEQUENCER LOGIC
* Icarus runs the compiled RTL. Vector bits enter and leave d_cosim most
* significant first, in the order of the module's ports.
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1n
Aseq [seq_clk seq_rst_n seq_edge seq_code1 seq_code0 seq_pd]
+ [seq_word15 seq_word14 seq_word13 seq_word12 seq_word11 seq_word10 seq_word9 seq_word8 seq_word7 seq_word6 seq_word5 seq_word4 seq_word3 seq_word2 seq_word1 seq_word0
+ seq_en15 seq_en14 seq_en13 seq_en12 seq_en11 seq_en10 seq_en9 seq_en8 seq_en7 seq_en6 seq_en5 seq_en4 seq_en3 seq_en2 seq_en1 seq_en0
+ seq_rst15 seq_rst14 seq_rst13 seq_rst12 seq_rst11 seq_rst10 seq_rst9 seq_rst8 seq_rst7 seq_rst6 seq_rst5 seq_rst4 seq_rst3 seq_rst2 seq_rst1 seq_rst0
+ seq_eq seq_cclk
+ seq_bit15 seq_bit14 seq_bit13 seq_bit12 seq_bit11 seq_bit10 seq_bit9 seq_bit8 seq_bit7 seq_bit6 seq_bit5 seq_bit4 seq_bit3 seq_bit2 seq_bit1
+ seq_sel1 seq_sel0 seq_col_pd]
+ seq_logic

* CLOCK AND POWER-ON RESET
* rst_n is released at 151 ns and the oscillator's next rising edge, at 250 ns,
* starts step 0.
* rst_n starts high for 1 ns because Icarus misses a reset level that is
* already low at time 0. The falling edge at 1.5 ns applies the reset at once.
Vseq_rst seq_rst_a 0 PWL(0 {vdd} 1n {vdd} 2n 0 150n 0 152n {vdd})
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Aseq_in [seq_rst_a EDGEB] [seq_rst_n seq_edge] seq_adc

* THRESHOLD CODE AND POWER-DOWN REQUEST
* code is tied to 01 (120 mV) and pd low for the whole frame.
Vseq_high seq_high_a 0 {vdd}
Vseq_low seq_low_a 0 0
Aseq_mode [seq_low_a seq_high_a seq_low_a] [seq_code1 seq_code0 seq_pd] seq_adc

* The 10 MHz clock is a digital oscillator because it drives only the logic: an analog clock
* source through a bridge made the frame nine times slower for the same edges on the row lines.
Vseq_ctl seq_ctl 0 0
Aseq_osc seq_ctl seq_clk seq_osc
.model seq_osc d_osc cntl_array=[-1 1] freq_array=[10Meg 10Meg] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

* STEP MARKS
* Breakpoints 0.2 ns before and 0.8 ns after each clock edge at which the logic's outputs change
* (cycles 0, 160, 164, 177, 179 and 180 of every step), so that the analog step across such an edge ends
* within d_cosim's 1 ns output delay. A longer step is cut back by d_cosim, and when the retry failed
* Icarus was run backwards (time reversal at EQ's falling edge at ss_cold).
Vseq_mark seq_mark 0 PWL(0 0 0.8n 1m 1.8n 0m 16000.8n 1m 16001.8n 0m
+ 16400.8n 1m 16401.8n 0m 17700.8n 1m 17701.8n 0m 17900.8n 1m
+ 17901.8n 0m 18000.8n 1m 18001.8n 0m 20u 0) r=0 td=249n
Rseq_mark seq_mark 0 1meg

* BRIDGES TO THE BUFFERS
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Aseq_out [seq_word15 seq_word14 seq_word13 seq_word12 seq_word11 seq_word10 seq_word9 seq_word8 seq_word7 seq_word6 seq_word5 seq_word4 seq_word3 seq_word2 seq_word1 seq_word0
+ seq_en15 seq_en14 seq_en13 seq_en12 seq_en11 seq_en10 seq_en9 seq_en8 seq_en7 seq_en6 seq_en5 seq_en4 seq_en3 seq_en2 seq_en1 seq_en0
+ seq_rst15 seq_rst14 seq_rst13 seq_rst12 seq_rst11 seq_rst10 seq_rst9 seq_rst8 seq_rst7 seq_rst6 seq_rst5 seq_rst4 seq_rst3 seq_rst2 seq_rst1 seq_rst0
+ seq_eq seq_cclk seq_sel1 seq_sel0 seq_col_pd]
+ [seq_word15_a seq_word14_a seq_word13_a seq_word12_a seq_word11_a seq_word10_a seq_word9_a seq_word8_a seq_word7_a seq_word6_a seq_word5_a seq_word4_a seq_word3_a seq_word2_a seq_word1_a seq_word0_a
+ seq_en15_a seq_en14_a seq_en13_a seq_en12_a seq_en11_a seq_en10_a seq_en9_a seq_en8_a seq_en7_a seq_en6_a seq_en5_a seq_en4_a seq_en3_a seq_en2_a seq_en1_a seq_en0_a
+ seq_rst15_a seq_rst14_a seq_rst13_a seq_rst12_a seq_rst11_a seq_rst10_a seq_rst9_a seq_rst8_a seq_rst7_a seq_rst6_a seq_rst5_a seq_rst4_a seq_rst3_a seq_rst2_a seq_rst1_a seq_rst0_a
+ seq_eq_a seq_cclk_a seq_sel1_a seq_sel0_a seq_col_pd_a]
+ seq_dac

* ROW LINE BUFFERS
Xseq_bword0 WORD0 seq_word0_a VDDD 0 sg13g2_buf_1
Xseq_bword1 WORD1 seq_word1_a VDDD 0 sg13g2_buf_1
Xseq_bword2 WORD2 seq_word2_a VDDD 0 sg13g2_buf_1
Xseq_bword3 WORD3 seq_word3_a VDDD 0 sg13g2_buf_1
Xseq_bword4 WORD4 seq_word4_a VDDD 0 sg13g2_buf_1
Xseq_bword5 WORD5 seq_word5_a VDDD 0 sg13g2_buf_1
Xseq_bword6 WORD6 seq_word6_a VDDD 0 sg13g2_buf_1
Xseq_bword7 WORD7 seq_word7_a VDDD 0 sg13g2_buf_1
Xseq_bword8 WORD8 seq_word8_a VDDD 0 sg13g2_buf_1
Xseq_bword9 WORD9 seq_word9_a VDDD 0 sg13g2_buf_1
Xseq_bword10 WORD10 seq_word10_a VDDD 0 sg13g2_buf_1
Xseq_bword11 WORD11 seq_word11_a VDDD 0 sg13g2_buf_1
Xseq_bword12 WORD12 seq_word12_a VDDD 0 sg13g2_buf_1
Xseq_bword13 WORD13 seq_word13_a VDDD 0 sg13g2_buf_1
Xseq_bword14 WORD14 seq_word14_a VDDD 0 sg13g2_buf_1
Xseq_bword15 WORD15 seq_word15_a VDDD 0 sg13g2_buf_1
Xseq_ben0 EN0 seq_en0_a VDDD 0 sg13g2_buf_1
Xseq_ben1 EN1 seq_en1_a VDDD 0 sg13g2_buf_1
Xseq_ben2 EN2 seq_en2_a VDDD 0 sg13g2_buf_1
Xseq_ben3 EN3 seq_en3_a VDDD 0 sg13g2_buf_1
Xseq_ben4 EN4 seq_en4_a VDDD 0 sg13g2_buf_1
Xseq_ben5 EN5 seq_en5_a VDDD 0 sg13g2_buf_1
Xseq_ben6 EN6 seq_en6_a VDDD 0 sg13g2_buf_1
Xseq_ben7 EN7 seq_en7_a VDDD 0 sg13g2_buf_1
Xseq_ben8 EN8 seq_en8_a VDDD 0 sg13g2_buf_1
Xseq_ben9 EN9 seq_en9_a VDDD 0 sg13g2_buf_1
Xseq_ben10 EN10 seq_en10_a VDDD 0 sg13g2_buf_1
Xseq_ben11 EN11 seq_en11_a VDDD 0 sg13g2_buf_1
Xseq_ben12 EN12 seq_en12_a VDDD 0 sg13g2_buf_1
Xseq_ben13 EN13 seq_en13_a VDDD 0 sg13g2_buf_1
Xseq_ben14 EN14 seq_en14_a VDDD 0 sg13g2_buf_1
Xseq_ben15 EN15 seq_en15_a VDDD 0 sg13g2_buf_1
Xseq_brst0 RSTIN0 seq_rst0_a VDDD 0 sg13g2_buf_1
Xseq_brst1 RSTIN1 seq_rst1_a VDDD 0 sg13g2_buf_1
Xseq_brst2 RSTIN2 seq_rst2_a VDDD 0 sg13g2_buf_1
Xseq_brst3 RSTIN3 seq_rst3_a VDDD 0 sg13g2_buf_1
Xseq_brst4 RSTIN4 seq_rst4_a VDDD 0 sg13g2_buf_1
Xseq_brst5 RSTIN5 seq_rst5_a VDDD 0 sg13g2_buf_1
Xseq_brst6 RSTIN6 seq_rst6_a VDDD 0 sg13g2_buf_1
Xseq_brst7 RSTIN7 seq_rst7_a VDDD 0 sg13g2_buf_1
Xseq_brst8 RSTIN8 seq_rst8_a VDDD 0 sg13g2_buf_1
Xseq_brst9 RSTIN9 seq_rst9_a VDDD 0 sg13g2_buf_1
Xseq_brst10 RSTIN10 seq_rst10_a VDDD 0 sg13g2_buf_1
Xseq_brst11 RSTIN11 seq_rst11_a VDDD 0 sg13g2_buf_1
Xseq_brst12 RSTIN12 seq_rst12_a VDDD 0 sg13g2_buf_1
Xseq_brst13 RSTIN13 seq_rst13_a VDDD 0 sg13g2_buf_1
Xseq_brst14 RSTIN14 seq_rst14_a VDDD 0 sg13g2_buf_1
Xseq_brst15 RSTIN15 seq_rst15_a VDDD 0 sg13g2_buf_1

* COMPARATOR LINE BUFFERS
* buf_2, each line reaches both columns
Xseq_beq EQ seq_eq_a VDDD 0 sg13g2_buf_2
Xseq_bcclk CCLK seq_cclk_a VDDD 0 sg13g2_buf_2

* CODE AND POWER-DOWN BUFFERS
Xseq_bsel0 SEL0 seq_sel0_a VDDD 0 sg13g2_buf_1
Xseq_bsel1 SEL1 seq_sel1_a VDDD 0 sg13g2_buf_1
Xseq_bpd PD seq_col_pd_a VDDD 0 sg13g2_buf_1

* EDGE BITS FOR THE BENCH
Aseq_bits [seq_bit15 seq_bit14 seq_bit13 seq_bit12 seq_bit11 seq_bit10 seq_bit9 seq_bit8 seq_bit7 seq_bit6 seq_bit5 seq_bit4 seq_bit3 seq_bit2 seq_bit1]
+ [BIT15 BIT14 BIT13 BIT12 BIT11 BIT10 BIT9 BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1] seq_dac
