v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -980 0 0 {name=p1 lab=IN}
C {opin.sym} -1200 -960 0 0 {name=p2 lab=OUT}
C {ipin.sym} -1200 -940 0 0 {name=p3 lab=VBN}
C {ipin.sym} -1200 -920 0 0 {name=p4 lab=VBP}
C {iopin.sym} -1200 -900 0 0 {name=p5 lab=VDD}
C {iopin.sym} -1200 -880 0 0 {name=p6 lab=VSS}
T {Current-starved inverter and LVT inverter, non-inverting. A rising tap edge discharges X through MN1.} -1200 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=np}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {Mirrors the VBP diode 4:1. Only the untimed falling edge uses it, and a fast reset frees the line sooner} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=np}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=X}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VDD}
T {Switch, minimum size to load the previous tap lightly} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 120 0 0 {name=l9 lab=X}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 180 0 0 {name=l11 lab=nn}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=VSS}
T {Switch, minimum size} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=nn}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
T {Mirrors the VBN diode 1:1 and sets the step. Sits at the rail, so X and the taps do not kick VBN} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MC1 L=0.65 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 120 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 580 150 0 0 {name=l18 lab=X}
C {lab_pin.sym} 620 180 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l20 lab=VSS}
T {Gate capacitor on X, inverted over the whole swing. Sets the 1.4 ns step at 10 uA} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -150 0 0 {name=MP3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -180 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l22 lab=X}
C {lab_pin.sym} 620 -120 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 620 -150 0 0 {name=l24 lab=VDD}
T {LVT and wide, so the trip point follows VDD and the step moves little with supply and process} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=X}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VSS}
T {Weak pull-down. Only the falling tap edge, which is not timed, sees it} 660 -20 0 0 0.2 0.2 {}
C {capa.sym} 1200 -150 0 0 {name=CW1 value=1f m=1}
C {lab_pin.sym} 1200 -180 0 0 {name=l29 lab=X}
C {lab_pin.sym} 1200 -120 0 0 {name=l30 lab=VSS}
T {wire estimate} 1230 -160 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=CW2 value=0.5f m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l31 lab=np}
C {lab_pin.sym} 1200 30 0 0 {name=l32 lab=VSS}
T {wire estimate} 1230 -10 0 0 0.2 0.2 {}
C {capa.sym} 1200 150 0 0 {name=CW3 value=0.5f m=1}
C {lab_pin.sym} 1200 120 0 0 {name=l33 lab=nn}
C {lab_pin.sym} 1200 180 0 0 {name=l34 lab=VSS}
T {wire estimate} 1230 140 0 0 0.2 0.2 {}
C {capa.sym} 1200 300 0 0 {name=CW4 value=4f m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l35 lab=OUT}
C {lab_pin.sym} 1200 330 0 0 {name=l36 lab=VSS}
T {wire estimate, next stage and the MUX input} 1230 290 0 0 0.2 0.2 {}
