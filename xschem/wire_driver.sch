v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -980 0 0 {name=p1 lab=FIRE}
C {opin.sym} -1200 -960 0 0 {name=p2 lab=WIRE}
C {iopin.sym} -1200 -940 0 0 {name=p3 lab=VDD}
C {iopin.sym} -1200 -920 0 0 {name=p4 lab=VDD_DRV}
C {iopin.sym} -1200 -900 0 0 {name=p5 lab=VSS}
T {Tapered chain, non-inverting. Only the output pair runs on VDD_DRV.} -1200 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=FIRE}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
T {Input stage, light load on FIRE} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=a1}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=FIRE}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=a2}
C {lab_pin.sym} 320 -60 0 0 {name=l12 lab=VDD}
T {Taper of four} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=a2}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 320 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=l18 lab=a2}
C {lab_pin.sym} 620 -30 0 0 {name=l19 lab=a3}
C {lab_pin.sym} 620 -60 0 0 {name=l20 lab=VDD}
T {Taper of four} 660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN3 L=0.15 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=a3}
C {lab_pin.sym} 580 60 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 620 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 60 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=32 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 -60 0 0 {name=l26 lab=a3}
C {lab_pin.sym} 920 -30 0 0 {name=l27 lab=a4}
C {lab_pin.sym} 920 -60 0 0 {name=l28 lab=VDD}
T {Taper of four} 960 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN4 L=0.15 W=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 30 0 0 {name=l29 lab=a4}
C {lab_pin.sym} 880 60 0 0 {name=l30 lab=a3}
C {lab_pin.sym} 920 90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 60 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -360 0 0 {name=MP5 L=0.15 W=4 nf=1 mult=64 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -390 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 -360 0 0 {name=l34 lab=a4}
C {lab_pin.sym} 1220 -330 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 1220 -360 0 0 {name=l36 lab=VDD}
T {Drives the 7 pF gate of MP0. Strong pull-up turns MP0 off before MN0 turns on} 1260 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=MN5 L=0.15 W=4 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -270 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 1180 -240 0 0 {name=l38 lab=a4}
C {lab_pin.sym} 1220 -210 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 -240 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MP6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 210 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 240 0 0 {name=l42 lab=a4}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=ng}
C {lab_pin.sym} 1220 240 0 0 {name=l44 lab=VDD}
T {Weak pull-up delays MN0's turn-on, strong pull-down turns it off before MP0 turns on} 1260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MN6 L=0.15 W=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 330 0 0 {name=l45 lab=ng}
C {lab_pin.sym} 1180 360 0 0 {name=l46 lab=a4}
C {lab_pin.sym} 1220 390 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 360 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MP0 L=0.15 W=6 nf=1 mult=640 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -330 0 0 {name=l49 lab=VDD_DRV}
C {lab_pin.sym} 1780 -300 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 1820 -270 0 0 {name=l51 lab=WIRE}
C {lab_pin.sym} 1820 -300 0 0 {name=l52 lab=VDD_DRV}
T {3840 um for 1 ohm on-resistance. The wire current flows here one slot in eight} 1860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MN0 L=0.15 W=5 nf=1 mult=40 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 270 0 0 {name=l53 lab=WIRE}
C {lab_pin.sym} 1780 300 0 0 {name=l54 lab=ng}
C {lab_pin.sym} 1820 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 300 0 0 {name=l56 lab=VSS}
T {200 um. Takes the wire current back at the untimed falling edge} 1860 280 0 0 0.2 0.2 {}
C {capa.sym} 2400 -450 0 0 {name=CW1 value=1f m=1}
C {lab_pin.sym} 2400 -480 0 0 {name=l57 lab=a1}
C {lab_pin.sym} 2400 -420 0 0 {name=l58 lab=VSS}
T {wire estimate} 2430 -460 0 0 0.2 0.2 {}
C {capa.sym} 2400 -300 0 0 {name=CW2 value=3f m=1}
C {lab_pin.sym} 2400 -330 0 0 {name=l59 lab=a2}
C {lab_pin.sym} 2400 -270 0 0 {name=l60 lab=VSS}
T {wire estimate} 2430 -310 0 0 0.2 0.2 {}
C {capa.sym} 2400 -150 0 0 {name=CW3 value=8f m=1}
C {lab_pin.sym} 2400 -180 0 0 {name=l61 lab=a3}
C {lab_pin.sym} 2400 -120 0 0 {name=l62 lab=VSS}
T {wire estimate} 2430 -160 0 0 0.2 0.2 {}
C {capa.sym} 2400 0 0 0 {name=CW4 value=20f m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l63 lab=a4}
C {lab_pin.sym} 2400 30 0 0 {name=l64 lab=VSS}
T {wire estimate} 2430 -10 0 0 0.2 0.2 {}
C {capa.sym} 2400 150 0 0 {name=CW5 value=40f m=1}
C {lab_pin.sym} 2400 120 0 0 {name=l65 lab=pg}
C {lab_pin.sym} 2400 180 0 0 {name=l66 lab=VSS}
T {wire estimate} 2430 140 0 0 0.2 0.2 {}
C {capa.sym} 2400 300 0 0 {name=CW6 value=10f m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l67 lab=ng}
C {lab_pin.sym} 2400 330 0 0 {name=l68 lab=VSS}
T {wire estimate} 2430 290 0 0 0.2 0.2 {}
C {capa.sym} 2400 450 0 0 {name=CW7 value=30f m=1}
C {lab_pin.sym} 2400 420 0 0 {name=l69 lab=WIRE}
C {lab_pin.sym} 2400 480 0 0 {name=l70 lab=VSS}
T {wire estimate} 2430 440 0 0 0.2 0.2 {}
