v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=C1P_T}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=C1P_B}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=C1N_T}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=C1N_B}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=C2P_T}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=C2P_B}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=C2N_T}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=C2N_B}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=C2CP_T}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=C2CP_B}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=C2CN_T}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=C2CN_B}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=C0P_T}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=C0P_B}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=C0N_T}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=C0N_B}
C {iopin.sym} -400 -80 0 0 {name=p17 lab=VSS}
T {Unit capacitor 13.54 x 13.54 um: 2 fF/um2 over the drawn size plus the kit's 0.15 um edge growth gives 375 fF} -400 -520 0 0 0.25 0.25 {}
T {Every unit is its own instance, so each draws its own mismatch and the layout can place them common-centroid} -400 -490 0 0 0.25 0.25 {}
T {C1: 1.5 pF, four units} -100 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1P0 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=C1P_T}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=C1P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C1P1 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=C1P_T}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=C1P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C1P2 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=C1P_T}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=C1P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C1P3 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=C1P_T}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=C1P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1N0 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=C1N_T}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=C1N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 200 0 0 {name=C1N1 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l15 lab=C1N_T}
C {lab_pin.sym} 120 230 0 0 {name=l16 lab=C1N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=C1N2 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l17 lab=C1N_T}
C {lab_pin.sym} 240 230 0 0 {name=l18 lab=C1N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=C1N3 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l19 lab=C1N_T}
C {lab_pin.sym} 360 230 0 0 {name=l20 lab=C1N_B}
T {C2: 3 pF integrator feedback, eight units, so C1/C2 = 1/2 keeps the loop's gain a frame near 0.5} -100 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C2P0 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l25 lab=C2P_T}
C {lab_pin.sym} 0 430 0 0 {name=l26 lab=C2P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 400 0 0 {name=C2P1 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l27 lab=C2P_T}
C {lab_pin.sym} 120 430 0 0 {name=l28 lab=C2P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=C2P2 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l29 lab=C2P_T}
C {lab_pin.sym} 240 430 0 0 {name=l30 lab=C2P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 400 0 0 {name=C2P3 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l31 lab=C2P_T}
C {lab_pin.sym} 360 430 0 0 {name=l32 lab=C2P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=C2P4 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l200 lab=C2P_T}
C {lab_pin.sym} 480 430 0 0 {name=l201 lab=C2P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C2P5 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l202 lab=C2P_T}
C {lab_pin.sym} 600 430 0 0 {name=l203 lab=C2P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=C2P6 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l204 lab=C2P_T}
C {lab_pin.sym} 720 430 0 0 {name=l205 lab=C2P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 400 0 0 {name=C2P7 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l206 lab=C2P_T}
C {lab_pin.sym} 840 430 0 0 {name=l207 lab=C2P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C2N0 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=C2N_T}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=C2N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 600 0 0 {name=C2N1 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l39 lab=C2N_T}
C {lab_pin.sym} 120 630 0 0 {name=l40 lab=C2N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 600 0 0 {name=C2N2 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l41 lab=C2N_T}
C {lab_pin.sym} 240 630 0 0 {name=l42 lab=C2N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 600 0 0 {name=C2N3 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l43 lab=C2N_T}
C {lab_pin.sym} 360 630 0 0 {name=l44 lab=C2N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 600 0 0 {name=C2N4 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l208 lab=C2N_T}
C {lab_pin.sym} 480 630 0 0 {name=l209 lab=C2N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C2N5 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l210 lab=C2N_T}
C {lab_pin.sym} 600 630 0 0 {name=l211 lab=C2N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 600 0 0 {name=C2N6 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l212 lab=C2N_T}
C {lab_pin.sym} 720 630 0 0 {name=l213 lab=C2N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 600 0 0 {name=C2N7 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 0 {name=l214 lab=C2N_T}
C {lab_pin.sym} 840 630 0 0 {name=l215 lab=C2N_B}
T {C2c: 375 fF = C1/4, calibration feedback, one unit} -100 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C2CP0 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l49 lab=C2CP_T}
C {lab_pin.sym} 0 830 0 0 {name=l50 lab=C2CP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C2CN0 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l55 lab=C2CN_T}
C {lab_pin.sym} 0 1030 0 0 {name=l56 lab=C2CN_B}
T {C0: 3 pF offset storage, eight units for its kT/C share of the noise budget} -100 1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C0P0 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l61 lab=C0P_T}
C {lab_pin.sym} 0 1230 0 0 {name=l62 lab=C0P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1200 0 0 {name=C0P1 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 1170 0 0 {name=l63 lab=C0P_T}
C {lab_pin.sym} 120 1230 0 0 {name=l64 lab=C0P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1200 0 0 {name=C0P2 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l65 lab=C0P_T}
C {lab_pin.sym} 240 1230 0 0 {name=l66 lab=C0P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1200 0 0 {name=C0P3 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 1170 0 0 {name=l67 lab=C0P_T}
C {lab_pin.sym} 360 1230 0 0 {name=l68 lab=C0P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1200 0 0 {name=C0P4 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l69 lab=C0P_T}
C {lab_pin.sym} 480 1230 0 0 {name=l70 lab=C0P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C0P5 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l71 lab=C0P_T}
C {lab_pin.sym} 600 1230 0 0 {name=l72 lab=C0P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1200 0 0 {name=C0P6 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l73 lab=C0P_T}
C {lab_pin.sym} 720 1230 0 0 {name=l74 lab=C0P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1200 0 0 {name=C0P7 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1170 0 0 {name=l75 lab=C0P_T}
C {lab_pin.sym} 840 1230 0 0 {name=l76 lab=C0P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C0N0 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l81 lab=C0N_T}
C {lab_pin.sym} 0 1430 0 0 {name=l82 lab=C0N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1400 0 0 {name=C0N1 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 1370 0 0 {name=l83 lab=C0N_T}
C {lab_pin.sym} 120 1430 0 0 {name=l84 lab=C0N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1400 0 0 {name=C0N2 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 1370 0 0 {name=l85 lab=C0N_T}
C {lab_pin.sym} 240 1430 0 0 {name=l86 lab=C0N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1400 0 0 {name=C0N3 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 1370 0 0 {name=l87 lab=C0N_T}
C {lab_pin.sym} 360 1430 0 0 {name=l88 lab=C0N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1400 0 0 {name=C0N4 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 1370 0 0 {name=l89 lab=C0N_T}
C {lab_pin.sym} 480 1430 0 0 {name=l90 lab=C0N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=C0N5 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l91 lab=C0N_T}
C {lab_pin.sym} 600 1430 0 0 {name=l92 lab=C0N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1400 0 0 {name=C0N6 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l93 lab=C0N_T}
C {lab_pin.sym} 720 1430 0 0 {name=l94 lab=C0N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1400 0 0 {name=C0N7 model=cap_mim_m3_1 W=13.54 L=13.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1370 0 0 {name=l95 lab=C0N_T}
C {lab_pin.sym} 840 1430 0 0 {name=l96 lab=C0N_B}
