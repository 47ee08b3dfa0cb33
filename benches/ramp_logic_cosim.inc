* the logic for simulation, run in icarus through d_cosim
* each deck copies build/rtl/ramp_logic.vvp into its run folder; in[9] is rst_n and out[18] is seg18
.subckt ramp_logic VDDD VSS RST_N CLK CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 SEG18 SEG17 SEG16 SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p)
.model logic_core d_cosim simulation="ivlng" sim_args=["ramp_logic.vvp"]
ain [RST_N CLK CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] [rst_n_d clk_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] logic_in
acore [rst_n_d clk_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] [seg18_d seg17_d seg16_d seg15_d seg14_d seg13_d seg12_d seg11_d seg10_d seg9_d seg8_d seg7_d seg6_d seg5_d seg4_d seg3_d seg2_d seg1_d seg0_d] logic_core
aout [seg18_d seg17_d seg16_d seg15_d seg14_d seg13_d seg12_d seg11_d seg10_d seg9_d seg8_d seg7_d seg6_d seg5_d seg4_d seg3_d seg2_d seg1_d seg0_d] [SEG18 SEG17 SEG16 SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0] logic_out
.ends
