.subckt bluvane_cal_cosim CLK RST_N START CMPOUT MODE_REQ ATT_REQ0 ATT_REQ1 ATT_REQ2 ATT_REQ3 ATT_REQ4 ATT_REQ5
+ SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEGL0 SEGL1 SEGL2 SEGL3 SEGL4 SEGL5
+ CMPCLK BUSY DONE TRIM0 TRIM1 TRIM2 TRIM3 MODE ATT0 ATT1 ATT2 ATT3 ATT4 ATT5

* INPUT BRIDGES
* One threshold at VDDD/2 leaves no unknown band, because a 0-x-1 clock edge would clock the flip-flops twice.
ain [CLK RST_N START CMPOUT MODE_REQ ATT_REQ5 ATT_REQ4 ATT_REQ3 ATT_REQ2 ATT_REQ1 ATT_REQ0]
+ [clk_d rst_n_d start_d cmp_out_d mode_req_d att_req5_d att_req4_d att_req3_d att_req2_d att_req1_d att_req0_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* LOGIC
* The module has one input and one output vector, whose bits enter and leave d_cosim most significant first.
alogic [clk_d rst_n_d start_d cmp_out_d mode_req_d att_req5_d att_req4_d att_req3_d att_req2_d att_req1_d att_req0_d]
+ [seg5_d seg4_d seg3_d seg2_d seg1_d seg0_d segl5_d segl4_d segl3_d segl2_d segl1_d segl0_d
+ cmp_clk_d busy_d done_d trim3_d trim2_d trim1_d trim0_d mode_d att5_d att4_d att3_d att2_d att1_d att0_d] logic_vvp
.model logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bluvane_cal.vvp"] delay=100p

* OUTPUT BRIDGES
aout [seg5_d seg4_d seg3_d seg2_d seg1_d seg0_d segl5_d segl4_d segl3_d segl2_d segl1_d segl0_d
+ cmp_clk_d busy_d done_d trim3_d trim2_d trim1_d trim0_d mode_d att5_d att4_d att3_d att2_d att1_d att0_d]
+ [SEG5 SEG4 SEG3 SEG2 SEG1 SEG0 SEGL5 SEGL4 SEGL3 SEGL2 SEGL1 SEGL0
+ CMPCLK BUSY DONE TRIM3 TRIM2 TRIM1 TRIM0 MODE ATT5 ATT4 ATT3 ATT2 ATT1 ATT0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

.ends bluvane_cal_cosim
