* Sampler with correlated double sampling

.subckt sampler COIL_P COIL_N SMPL SMPL_B HOLD AMP POL RST2 CE FB CMCLK SUM_P SUM_N OUT_P OUT_N OCK OCK_B VCML VDD
+ VSS

* Capacitors
* C1 top plates face the reference and the summing nodes. C0 turns its bottom plate, with its
* substrate capacitance, to the op-amp inputs, where it adds little to the noise gain.
* C2 and C2c keep their bottom plates on the outputs and switch at their top plates, where every
* switch opens at the summing-node level, so its charge injection does not follow the held output.
xcaps yp xp yn xn i2p OUT_N i2n OUT_P c2p OUT_N c2n OUT_P vgp SUM_P vgn SUM_N VSS cap_bank

* Track the coil
* The coil, the C1 plates and the summing nodes sit at VCML = VDD/4, where an NMOS gate has
* 0.8 V of overdrive even at 1.62 V and 0 C. The PMOS halves are off there and kept at minimum.
* The coil-side gates open after the C1 top plates are isolated, so their injection needs no balance.
xs1p COIL_P xp track track_b VDD VSS tgate wn=60 wp=1
xs1n COIL_N xn track track_b VDD VSS tgate wn=60 wp=1

* Sample on the tap edge
* The NMOS carries the tracking current and sets the instant. The plate is always at VCML when it
* opens, so its injection is the same in both frames of a pair.
xs2p yp VCML SMPL SMPL_B VDD VSS tgate wn=60 wp=1
xs2n yn VCML SMPL SMPL_B VDD VSS tgate wn=60 wp=1

* Transfer C1 with the sign that POL selects
* Narrow gates keep the summing nodes' capacitance, and with it the noise gain, low. In sensing
* the coil plates stay on the coil through AMP in place of VCML, so the charge moved is C1 times
* the coil's voltage at the tap less its voltage after the ring has died, and the coil current's
* IR drop cancels.
xs3p xp VCML ground ground_b VDD VSS tgate wn=10 wp=1
xs3n xn VCML ground ground_b VDD VSS tgate wn=10 wp=1
xstp yp vgp straight straight_b VDD VSS tgate wn=5 wp=1
xstn yn vgn straight straight_b VDD VSS tgate wn=5 wp=1
xcrp yp vgn cross cross_b VDD VSS tgate wn=5 wp=1
xcrn yn vgp cross cross_b VDD VSS tgate wn=5 wp=1

* Store the op-amp offset on C0 at unity feedback
* The output-side gates are wide because they sit at mid-rail inside the op-amp's loop.
xshp vgp VCML hs hs_b VDD VSS tgate wn=5 wp=1
xshn vgn VCML hs hs_b VDD VSS tgate wn=5 wp=1
xsfp SUM_P OUT_N hs hs_b VDD VSS tgate wn=40 wp=70
xsfn SUM_N OUT_P hs hs_b VDD VSS tgate wn=40 wp=70

* Close the feedback through C2 or C2c
xs2ip i2p vgp int_en int_en_b VDD VSS tgate wn=5 wp=1
xs2in i2n vgn int_en int_en_b VDD VSS tgate wn=5 wp=1
xs2cp c2p vgp cal_en cal_en_b VDD VSS tgate wn=5 wp=1
xs2cn c2n vgn cal_en cal_en_b VDD VSS tgate wn=5 wp=1

* Empty C2c
xsrp c2p OUT_N rst_en rst_en_b VDD VSS tgate wn=10 wp=17.5
xsrn c2n OUT_P rst_en rst_en_b VDD VSS tgate wn=10 wp=17.5

* Empty C2 while it is out of the loop before sensing
xsip i2p OUT_N int_rst int_rst_b VDD VSS tgate wn=10 wp=17.5
xsin i2n OUT_P int_rst int_rst_b VDD VSS tgate wn=10 wp=17.5

* Invert the phases
xice CE VSS VSS VDD VDD ce_b sky130_fd_sc_hd__inv_1
xirst RST2 VSS VSS VDD VDD rst_b sky130_fd_sc_hd__inv_1
xiamp AMP VSS VSS VDD VDD amp_b sky130_fd_sc_hd__inv_1
xipol POL VSS VSS VDD VDD pol_b sky130_fd_sc_hd__inv_1
xifb FB VSS VSS VDD VDD fb_b sky130_fd_sc_hd__inv_1

* Keep the integrator's output through HOLD in sensing
* With FB high, HOLD neither closes the unity-feedback switches nor takes C2 out of the loop, so
* VOUT and the feedback current stay steady all frame. C0 keeps the offset that the last HOLD
* before sensing stored.
xihold HOLD fb_b VSS VSS VDD VDD hold_b sky130_fd_sc_hd__nand2_1
xholds hold_b VSS VSS VDD VDD hold_s sky130_fd_sc_hd__inv_1

* Interlock HOLD with the feedback capacitor
* Each enable waits for the driven gate of the other, so C2c leaves the summing node before
* the unity-feedback switches close and returns only after they have opened.
xhs hold_b cal_en int_en VSS VSS VDD VDD hs0 sky130_fd_sc_hd__nor3_1
xihs hs0 VSS VSS VDD VDD hs_b sky130_fd_sc_hd__inv_2
xhsd hs_b VSS VSS VDD VDD hs sky130_fd_sc_hd__inv_2
xcal HOLD hs ce_b VSS VSS VDD VDD cal_en0 sky130_fd_sc_hd__nor3_1
xical cal_en0 VSS VSS VDD VDD cal_en_b sky130_fd_sc_hd__inv_1
xcald cal_en_b VSS VSS VDD VDD cal_en sky130_fd_sc_hd__inv_1
xint hold_s hs CE VSS VSS VDD VDD int_en0 sky130_fd_sc_hd__nor3_1
xiint int_en0 VSS VSS VDD VDD int_en_b sky130_fd_sc_hd__inv_1
xintd int_en_b VSS VSS VDD VDD int_en sky130_fd_sc_hd__inv_1
xrst rst_b cal_en VSS VSS VDD VDD rst_en sky130_fd_sc_hd__nor2_1
xirsten rst_en VSS VSS VDD VDD rst_en_b sky130_fd_sc_hd__inv_1

* Reset C2 whenever it is out of the loop and FB is low
* FB's rise opens the reset one gate after it, before CE's fall brings C2 in, so sensing starts
* from an empty C2.
xirst2 FB int_en VSS VSS VDD VDD int_rst sky130_fd_sc_hd__nor2_1
xiirst2 int_rst VSS VSS VDD VDD int_rst_b sky130_fd_sc_hd__inv_1

* End the op-amp's clock with the unity-feedback switches
* CMCLK from the logic runs from s2 to mid-s3. The op-amp's clock OCK falls when hs has opened
* the unity-feedback switches, before C2c returns, so the HOLD compensation always stores the
* HOLD level and never an output that C2c holds. The NMOS of the HOLD-compensation switch opens
* one inverter after the PMOS. In sensing OCK stays high, so the same compensation narrows the
* integrator's noise band, which its AMP settles within. FB enters through OR gates ahead of the
* NAND, because an AND-OR-invert cell's slower edges on the compensation and CMFB clocks made
* the offset bench five times slower.
xckf CMCLK FB VSS VSS VDD VDD clock_fb sky130_fd_sc_hd__or2_1
xhsf hs FB VSS VSS VDD VDD hs_fb sky130_fd_sc_hd__or2_1
xgck clock_fb hs_fb VSS VSS VDD VDD OCK_B sky130_fd_sc_hd__nand2_2
xick OCK_B VSS VSS VDD VDD OCK sky130_fd_sc_hd__inv_2

* Select the sign
xstr amp_b POL VSS VSS VDD VDD straight sky130_fd_sc_hd__nor2_1
xistr straight VSS VSS VDD VDD straight_b sky130_fd_sc_hd__inv_1
xcrs amp_b pol_b VSS VSS VDD VDD cross sky130_fd_sc_hd__nor2_1
xicrs cross VSS VSS VDD VDD cross_b sky130_fd_sc_hd__inv_1

* Ground the coil plates in calibration AMP only
* In the wait neither CE nor FB is high, so the coil plates float through AMP and C1 moves no
* charge into C2, which then holds no sample of the wait when a MANUAL skip starts sensing.
xgnd amp_b ce_b VSS VSS VDD VDD ground sky130_fd_sc_hd__nor2_1
xignd ground VSS VSS VDD VDD ground_b sky130_fd_sc_hd__inv_1

* Interlock the coil-side gates with the transfer
* In calibration the coil-side gates close only after both sign switches have opened. In sensing
* they stay closed through AMP, since the coil plates never go to VCML then.
xxfer straight cross VSS VSS VDD VDD transfer sky130_fd_sc_hd__or2_1
xtrk transfer fb_b HOLD VSS VSS VDD VDD track0 sky130_fd_sc_hd__a21oi_1
xitrk track0 VSS VSS VDD VDD track_b sky130_fd_sc_hd__inv_2
xtrkd track_b VSS VSS VDD VDD track sky130_fd_sc_hd__inv_2

* Wire loads, estimates
cwxp xp VSS 10f
cwxn xn VSS 10f
cwyp yp VSS 10f
cwyn yn VSS 10f
cwvgp vgp VSS 15f
cwvgn vgn VSS 15f
cwi2p i2p VSS 5f
cwi2n i2n VSS 5f
cwc2p c2p VSS 5f
cwc2n c2n VSS 5f
cwsump SUM_P VSS 5f
cwsumn SUM_N VSS 5f
cwtrack track VSS 10f
cwtrackb track_b VSS 10f
cwhs hs VSS 10f
cwhsb hs_b VSS 10f
cwcal cal_en VSS 5f
cwcalb cal_en_b VSS 5f
cwint int_en VSS 5f
cwintb int_en_b VSS 5f
cwrst rst_en VSS 3f
cwrstb rst_en_b VSS 3f
cwstr straight VSS 3f
cwstrb straight_b VSS 3f
cwcrs cross VSS 3f
cwcrsb cross_b VSS 3f
cwground ground VSS 3f
cwgroundb ground_b VSS 3f
cwirst int_rst VSS 3f
cwirstb int_rst_b VSS 3f
cwholdb hold_b VSS 2f
cwholds hold_s VSS 2f
cwfbb fb_b VSS 3f
cwxfer transfer VSS 2f
cwckf clock_fb VSS 2f
cwhsf hs_fb VSS 2f
cwceb ce_b VSS 2f
cwrstb0 rst_b VSS 2f
cwampb0 amp_b VSS 2f
cwpolb pol_b VSS 2f
cwhs0 hs0 VSS 2f
cwcal0 cal_en0 VSS 2f
cwint0 int_en0 VSS 2f
cwtrack0 track0 VSS 2f
.ends sampler
