* MI peak-sampling channel

.subckt mi_channel VDD VDD_DRV VSS CLK RST_N IBIAS MANUAL TAP_SET3 TAP_SET2 TAP_SET1 TAP_SET0
+ WIRE COIL_P COIL_N TAP3 TAP2 TAP1 TAP0 CAL_DONE CAL_FAIL VOUT_P VOUT_N

* Bridge into the logic
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p
ain [CLK RST_N MANUAL TAP_SET3 TAP_SET2 TAP_SET1 TAP_SET0 comp]
+ [d_clk d_rst_n d_manual d_set3 d_set2 d_set1 d_set0 d_comp] to_logic

* Run the logic through d_cosim
alogic [d_clk d_rst_n d_manual d_set3 d_set2 d_set1 d_set0 d_comp]
+ [d_fire d_sw d_hold d_amp d_rst2 d_pol d_strobe d_ce d_cmclk d_tap3 d_tap2 d_tap1 d_tap0 d_done d_fail]
+ mi_logic_cosim

* Bridge out to the rails
aout [d_fire d_sw d_hold d_amp d_rst2 d_pol d_strobe d_ce d_cmclk d_tap3 d_tap2 d_tap1 d_tap0 d_done d_fail]
+ [fire_l sw_l hold_l amp_l rst2_l pol_l strobe_l ce_l cmclk_l tap3_l tap2_l tap1_l tap0_l done_l fail_l]
+ from_logic

* Buffer every logic output
* FIRE launches the wire driver and the delay line from one net, so it gets the strong buffer.
xbfire fire_l VSS VSS VDD VDD fire sky130_fd_sc_hd__buf_8
xbsw sw_l VSS VSS VDD VDD sw sky130_fd_sc_hd__buf_2
xbhold hold_l VSS VSS VDD VDD hold sky130_fd_sc_hd__buf_2
xbamp amp_l VSS VSS VDD VDD amp sky130_fd_sc_hd__buf_2
xbrst2 rst2_l VSS VSS VDD VDD rst2 sky130_fd_sc_hd__buf_2
xbpol pol_l VSS VSS VDD VDD pol sky130_fd_sc_hd__buf_2
xbstrobe strobe_l VSS VSS VDD VDD strobe sky130_fd_sc_hd__buf_2
xbce ce_l VSS VSS VDD VDD ce sky130_fd_sc_hd__buf_2
xbcmclk cmclk_l VSS VSS VDD VDD cmclk sky130_fd_sc_hd__buf_2
xbtap3 tap3_l VSS VSS VDD VDD TAP3 sky130_fd_sc_hd__buf_2
xbtap2 tap2_l VSS VSS VDD VDD TAP2 sky130_fd_sc_hd__buf_2
xbtap1 tap1_l VSS VSS VDD VDD TAP1 sky130_fd_sc_hd__buf_2
xbtap0 tap0_l VSS VSS VDD VDD TAP0 sky130_fd_sc_hd__buf_2
xbdone done_l VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2
xbfail fail_l VSS VSS VDD VDD CAL_FAIL sky130_fd_sc_hd__buf_2

* Excite the wire
xdriver fire WIRE VDD VDD_DRV VSS wire_driver

* Time the sample
xdelay fire tap_0 tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 tap_8 tap_9 tap_10 tap_11 tap_12 tap_13
+ tap_14 tap_15 IBIAS VDD VSS delay_line
xmux tap_0 tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 tap_8 tap_9 tap_10 tap_11 tap_12 tap_13 tap_14 tap_15
+ TAP3 TAP2 TAP1 TAP0 sw smpl smpl_b VDD VSS tap_mux

* Hold the coil at the sampling reference
xrfb_p COIL_P vcml VSS sky130_fd_pr__res_high_po w=0.35 l=19.8
xrfb_n COIL_N vcml VSS sky130_fd_pr__res_high_po w=0.35 l=19.8

* Sample, amplify and decide
* The op-amp's buffer drives the comparator and the pins, outside every loop. The sampler ends
* the op-amp's clock with its HOLD switches.
xsampler COIL_P COIL_N smpl smpl_b hold amp pol rst2 ce sum_p sum_n out_p out_n cmclk ock ock_b vcml VDD
+ VSS sampler
xota sum_p sum_n out_p out_n VOUT_P VOUT_N vcm vcml ock ock_b VDD VSS ota
xcomp VOUT_P VOUT_N strobe comp comp_b VDD VSS comparator
.ends mi_channel
