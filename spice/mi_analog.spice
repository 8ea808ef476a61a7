* MI channel analog top

.subckt mi_analog VDD VDD_DRV VSS IBIAS FIRE_L SW_L HOLD_L AMP_L RST2_L POL_L STROBE_L CE_L CMCLK_L FB_L
+ TAP3_L TAP2_L TAP1_L TAP0_L DONE_L FAIL_L COMP WIRE COIL_P COIL_N TAP3 TAP2 TAP1 TAP0 CAL_DONE CAL_FAIL
+ VOUT_P VOUT_N

* Buffer every logic output
* FIRE launches the wire driver and the delay line from one net, so it gets the strong buffer.
xbfire FIRE_L VSS VSS VDD VDD fire sky130_fd_sc_hd__buf_8
xbsw SW_L VSS VSS VDD VDD sw sky130_fd_sc_hd__buf_2
xbhold HOLD_L VSS VSS VDD VDD hold sky130_fd_sc_hd__buf_2
xbamp AMP_L VSS VSS VDD VDD amp sky130_fd_sc_hd__buf_2
xbrst2 RST2_L VSS VSS VDD VDD rst2 sky130_fd_sc_hd__buf_2
xbpol POL_L VSS VSS VDD VDD pol sky130_fd_sc_hd__buf_2
xbstrobe STROBE_L VSS VSS VDD VDD strobe sky130_fd_sc_hd__buf_2
xbce CE_L VSS VSS VDD VDD ce sky130_fd_sc_hd__buf_2
xbcmclk CMCLK_L VSS VSS VDD VDD cmclk sky130_fd_sc_hd__buf_2
xbfb FB_L VSS VSS VDD VDD fb sky130_fd_sc_hd__buf_2
xbtap3 TAP3_L VSS VSS VDD VDD TAP3 sky130_fd_sc_hd__buf_2
xbtap2 TAP2_L VSS VSS VDD VDD TAP2 sky130_fd_sc_hd__buf_2
xbtap1 TAP1_L VSS VSS VDD VDD TAP1 sky130_fd_sc_hd__buf_2
xbtap0 TAP0_L VSS VSS VDD VDD TAP0 sky130_fd_sc_hd__buf_2
xbdone DONE_L VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2
xbfail FAIL_L VSS VSS VDD VDD CAL_FAIL sky130_fd_sc_hd__buf_2

* Excite the wire
xdriver fire WIRE VDD VDD_DRV VSS wire_driver

* Time the sample
xdelay fire tap_0 tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 tap_8 tap_9 tap_10 tap_11 tap_12 tap_13
+ tap_14 tap_15 IBIAS VDD VSS delay_line
xmux tap_0 tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 tap_8 tap_9 tap_10 tap_11 tap_12 tap_13 tap_14 tap_15
+ TAP3 TAP2 TAP1 TAP0 sw smpl smpl_b VDD VSS tap_mux

* Sample, amplify and decide
* The op-amp's followers drive only the comparator. The sampler ends the op-amp's clock with its
* HOLD switches.
xsampler COIL_P COIL_N smpl smpl_b hold amp pol rst2 ce fb cmclk sum_p sum_n out_p out_n ock ock_b vcml VDD
+ VSS sampler
xota sum_p sum_n out_p out_n buf_p buf_n vcm vcml ock ock_b VDD VSS ota
xcomp buf_p buf_n strobe COMP comp_b VDD VSS comparator

* Drive the coil with the integrated output
* The buffer holds VOUT at VCML while FB is low, so the coil sits at the sampling reference
* through R_fb in calibration. R_fb of 380 ohm a side with the coil's 40 ohm makes R_loop 800 ohm,
* which carries the 0.5 mA of full scale on 0.4 V.
xfbbuf out_p out_n fb vcml VOUT_P VOUT_N VDD VSS fb_buffer
xrfb_p VOUT_P COIL_P VSS sky130_fd_pr__res_high_po w=5.73 l=5.55
xrfb_n VOUT_N COIL_N VSS sky130_fd_pr__res_high_po w=5.73 l=5.55
.ends mi_analog
