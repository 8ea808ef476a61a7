* MI peak-sampling channel

.subckt mi_channel VDD VDD_DRV VSS CLK RST_N RECAL IBIAS MANUAL TAP_SET3 TAP_SET2 TAP_SET1 TAP_SET0
+ WIRE COIL_P COIL_N TAP3 TAP2 TAP1 TAP0 CAL_DONE CAL_FAIL VOUT_P VOUT_N

* Bridge into the logic
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p
ain [CLK RST_N RECAL MANUAL TAP_SET3 TAP_SET2 TAP_SET1 TAP_SET0 comp]
+ [d_clk d_rst_n d_recal d_manual d_set3 d_set2 d_set1 d_set0 d_comp] to_logic

* Run the logic through d_cosim
alogic [d_clk d_rst_n d_recal d_manual d_set3 d_set2 d_set1 d_set0 d_comp]
+ [d_fire d_sw d_hold d_amp d_rst2 d_pol d_strobe d_ce d_cmclk d_fb d_tap3 d_tap2 d_tap1 d_tap0 d_done d_fail]
+ mi_logic_cosim

* Bridge out to the rails
aout [d_fire d_sw d_hold d_amp d_rst2 d_pol d_strobe d_ce d_cmclk d_fb d_tap3 d_tap2 d_tap1 d_tap0 d_done d_fail]
+ [fire_l sw_l hold_l amp_l rst2_l pol_l strobe_l ce_l cmclk_l fb_l tap3_l tap2_l tap1_l tap0_l done_l fail_l]
+ from_logic

* Analog top
xanalog VDD VDD_DRV VSS IBIAS fire_l sw_l hold_l amp_l rst2_l pol_l strobe_l ce_l cmclk_l fb_l
+ tap3_l tap2_l tap1_l tap0_l done_l fail_l comp WIRE COIL_P COIL_N TAP3 TAP2 TAP1 TAP0 CAL_DONE CAL_FAIL
+ VOUT_P VOUT_N mi_analog
.ends mi_channel
