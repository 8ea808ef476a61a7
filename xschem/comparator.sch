v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -340 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -320 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
T {StrongARM latch. XA falls first when INP is above INN, which sets Q} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M0 L=1 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 320 430 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 320 400 0 0 {name=l4 lab=VSS}
T {W 1 L 1: weak tail, a 2 ns integration keeps the input noise near 160 uV} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M1 L=0.5 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 220 0 0 {name=l5 lab=DP}
C {lab_pin.sym} 220 280 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 180 250 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 220 250 0 0 {name=l8 lab=VSS}
T {W 32 L 0.5: input pair near weak inversion for gm/I, 16 um2 for offset} 240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M2 L=0.5 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 220 0 0 {name=l9 lab=DN}
C {lab_pin.sym} 520 280 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 480 250 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 520 250 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=XA}
C {lab_pin.sym} 220 130 0 0 {name=l14 lab=DP}
C {lab_pin.sym} 180 100 0 0 {name=l15 lab=XB}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=VSS}
T {W 2 L 0.3: latch pair, its offset is divided by the input pair's gain} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 70 0 0 {name=l17 lab=XB}
C {lab_pin.sym} 520 130 0 0 {name=l18 lab=DN}
C {lab_pin.sym} 480 100 0 0 {name=l19 lab=XA}
C {lab_pin.sym} 520 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -80 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 220 -20 0 0 {name=l22 lab=XA}
C {lab_pin.sym} 180 -50 0 0 {name=l23 lab=XB}
C {lab_pin.sym} 220 -50 0 0 {name=l24 lab=VDD}
T {W 2 L 0.3: latch PMOS, restores the high side} 240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -50 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -80 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 520 -20 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 480 -50 0 0 {name=l27 lab=XA}
C {lab_pin.sym} 520 -50 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -80 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 820 -20 0 0 {name=l30 lab=XA}
C {lab_pin.sym} 780 -50 0 0 {name=l31 lab=CLK}
C {lab_pin.sym} 820 -50 0 0 {name=l32 lab=VDD}
T {W 1: precharge within the low half of the clock} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -50 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -80 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 -20 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 980 -50 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} 1020 -50 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 120 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 820 180 0 0 {name=l38 lab=DP}
C {lab_pin.sym} 780 150 0 0 {name=l39 lab=CLK}
C {lab_pin.sym} 820 150 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 120 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 180 0 0 {name=l42 lab=DN}
C {lab_pin.sym} 980 150 0 0 {name=l43 lab=CLK}
C {lab_pin.sym} 1020 150 0 0 {name=l44 lab=VDD}
T {Inverters give XA and XB equal loads at every evaluation, whatever state the latch holds} 1200 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -50 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -80 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1320 -20 0 0 {name=l46 lab=SET}
C {lab_pin.sym} 1280 -50 0 0 {name=l47 lab=XA}
C {lab_pin.sym} 1320 -50 0 0 {name=l48 lab=VDD}
T {W 1: minimum buffer, only the latch follows} 1340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 70 0 0 {name=l49 lab=SET}
C {lab_pin.sym} 1320 130 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1280 100 0 0 {name=l51 lab=XA}
C {lab_pin.sym} 1320 100 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -50 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -80 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1520 -20 0 0 {name=l54 lab=RESET}
C {lab_pin.sym} 1480 -50 0 0 {name=l55 lab=XB}
C {lab_pin.sym} 1520 -50 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 70 0 0 {name=l57 lab=RESET}
C {lab_pin.sym} 1520 130 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1480 100 0 0 {name=l59 lab=XB}
C {lab_pin.sym} 1520 100 0 0 {name=l60 lab=VSS}
T {NOR latch holds Q while CLK is low, since SET and RESET then both sit low} 1700 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -50 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -80 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1820 -20 0 0 {name=l62 lab=NQ1}
C {lab_pin.sym} 1780 -50 0 0 {name=l63 lab=RESET}
C {lab_pin.sym} 1820 -50 0 0 {name=l64 lab=VDD}
T {W 2: two PMOS in series balance the single NMOS} 1840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 70 0 0 {name=l65 lab=NQ1}
C {lab_pin.sym} 1820 130 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 1780 100 0 0 {name=l67 lab=QB}
C {lab_pin.sym} 1820 100 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 220 0 0 {name=l69 lab=Q}
C {lab_pin.sym} 1820 280 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1780 250 0 0 {name=l71 lab=RESET}
C {lab_pin.sym} 1820 250 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 250 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1970 220 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 1970 280 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1930 250 0 0 {name=l75 lab=QB}
C {lab_pin.sym} 1970 250 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -50 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -80 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2220 -20 0 0 {name=l78 lab=NQB1}
C {lab_pin.sym} 2180 -50 0 0 {name=l79 lab=SET}
C {lab_pin.sym} 2220 -50 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 70 0 0 {name=l81 lab=NQB1}
C {lab_pin.sym} 2220 130 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 2180 100 0 0 {name=l83 lab=Q}
C {lab_pin.sym} 2220 100 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 220 0 0 {name=l85 lab=QB}
C {lab_pin.sym} 2220 280 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2180 250 0 0 {name=l87 lab=SET}
C {lab_pin.sym} 2220 250 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2350 250 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2370 220 0 0 {name=l89 lab=QB}
C {lab_pin.sym} 2370 280 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2330 250 0 0 {name=l91 lab=Q}
C {lab_pin.sym} 2370 250 0 0 {name=l92 lab=VSS}
