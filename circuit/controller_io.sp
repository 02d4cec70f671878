* Pump controller co-simulation block

* The logic runs in Icarus through d_cosim, and the deck must define .model controller_vvp with the vvp path.
* dac_bridge outputs are referred to node 0, so VSS must be the deck ground.
.subckt controller_io VDDD VSS CLK RST_N EN RANGE DEC PH_A PH_B PR_A PR_B APH_A APH_B APR_A APR_B CMP_CLK
+ vddd=1.2

* input buffers
xin_clk   clk_i   CLK   VDDD VSS sg13g2_buf_8 ; clock net of 23 flops, about 85 fF
xin_rst   rst_n_i RST_N VDDD VSS sg13g2_buf_8 ; reset net of 23 flops, about 140 fF
xin_en    en_i    EN    VDDD VSS sg13g2_buf_1 ; one synchroniser flop
xin_range range_i RANGE VDDD VSS sg13g2_buf_1 ; one flop
xin_dec   dec_i   DEC   VDDD VSS sg13g2_buf_1 ; one flop

* estimated loads of the logic, wire included
cin_clk   clk_i   VSS 85f  ; 23 clock pins at 2.8 fF plus 20 fF of wire
cin_rst   rst_n_i VSS 140f ; 23 reset pins at 5.1 fF plus 20 fF of wire
cin_en    en_i    VSS 6f   ; one D pin plus wire
cin_range range_i VSS 6f   ; one D pin plus wire
cin_dec   dec_i   VSS 6f   ; one D pin plus wire

* analog to logic
* Both thresholds sit at mid-rail because an unknown band would turn a 0-x-1 clock edge into two rising edges in Verilog.
ain [clk_i rst_n_i en_i range_i dec_i] [clk_d rst_n_d en_d range_d dec_d] controller_in
.model controller_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p

* logic
acore [clk_d rst_n_d en_d range_d dec_d]
+ [ph_a_d ph_b_d pr_a_d pr_b_d aph_a_d aph_b_d apr_a_d apr_b_d cmp_clk_d] controller_vvp

* logic to analog
aout [ph_a_d ph_b_d pr_a_d pr_b_d aph_a_d aph_b_d apr_a_d apr_b_d cmp_clk_d]
+ [ph_a_o ph_b_o pr_a_o pr_b_o aph_a_o aph_b_o apr_a_o apr_b_o cmp_clk_o] controller_out
.model controller_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1f t_rise=100p t_fall=100p

* output buffers
* buf_2 gives 10-90% edges of 0.06 to 0.22 ns into 20 to 50 fF over the three corners.
xout_ph_a    PH_A    ph_a_o    VDDD VSS sg13g2_buf_2 ; phase driver input
xout_ph_b    PH_B    ph_b_o    VDDD VSS sg13g2_buf_2 ; phase driver input
xout_pr_a    PR_A    pr_a_o    VDDD VSS sg13g2_buf_2 ; phase driver input
xout_pr_b    PR_B    pr_b_o    VDDD VSS sg13g2_buf_2 ; phase driver input
xout_aph_a   APH_A   aph_a_o   VDDD VSS sg13g2_buf_2 ; phase driver input
xout_aph_b   APH_B   aph_b_o   VDDD VSS sg13g2_buf_2 ; phase driver input
xout_apr_a   APR_A   apr_a_o   VDDD VSS sg13g2_buf_2 ; phase driver input
xout_apr_b   APR_B   apr_b_o   VDDD VSS sg13g2_buf_2 ; phase driver input
xout_cmp_clk CMP_CLK cmp_clk_o VDDD VSS sg13g2_buf_2 ; comparator clock input

* estimated wire to the block pins
cw_ph_a    PH_A    VSS 5f ; wire estimate
cw_ph_b    PH_B    VSS 5f ; wire estimate
cw_pr_a    PR_A    VSS 5f ; wire estimate
cw_pr_b    PR_B    VSS 5f ; wire estimate
cw_aph_a   APH_A   VSS 5f ; wire estimate
cw_aph_b   APH_B   VSS 5f ; wire estimate
cw_apr_a   APR_A   VSS 5f ; wire estimate
cw_apr_b   APR_B   VSS 5f ; wire estimate
cw_cmp_clk CMP_CLK VSS 5f ; wire estimate
.ends controller_io
