v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -980 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -1200 -960 0 0 {name=p2 lab=VBN}
C {opin.sym} -1200 -940 0 0 {name=p3 lab=VBP}
C {iopin.sym} -1200 -920 0 0 {name=p4 lab=VDD}
C {iopin.sym} -1200 -900 0 0 {name=p5 lab=VSS}
T {The bench sources 10 uA from VDD into IBIAS.} -1200 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=VSS}
T {Input diode, same size as MN4} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 270 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 280 300 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 320 330 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l8 lab=VSS}
T {Copies IBIAS into the VBP diode} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP0 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=VDD}
T {VBP diode. The starving MP1 is four times as wide} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP4 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 620 -270 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=VDD}
T {Copies the VBP branch into the VBN diode} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN5 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 580 300 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 620 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l20 lab=VSS}
T {VBN diode, same size as the starving MN1} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 900 330 0 0 {name=l22 lab=VSS}
T {200 fF holds VBN while 16 stages switch} 930 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 900 -270 0 0 {name=l24 lab=VBP}
T {200 fF holds VBP} 930 -310 0 0 0.2 0.2 {}
C {capa.sym} 1200 -150 0 0 {name=CW1 value=5f m=1}
C {lab_pin.sym} 1200 -180 0 0 {name=l25 lab=IBIAS}
C {lab_pin.sym} 1200 -120 0 0 {name=l26 lab=VSS}
T {wire estimate} 1230 -160 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=CW2 value=20f m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 1200 30 0 0 {name=l28 lab=VSS}
T {wire estimate along 16 stages} 1230 -10 0 0 0.2 0.2 {}
C {capa.sym} 1200 150 0 0 {name=CW3 value=20f m=1}
C {lab_pin.sym} 1200 120 0 0 {name=l29 lab=VBP}
C {lab_pin.sym} 1200 180 0 0 {name=l30 lab=VSS}
T {wire estimate along 16 stages} 1230 140 0 0 0.2 0.2 {}
