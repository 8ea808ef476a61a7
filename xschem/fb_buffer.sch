v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=FB}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VCML}
C {opin.sym} -400 -320 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -300 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
T {Bias} -400 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RB
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BN}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=VSS}
T {600 um: 2 uA from the supply, no start-up to show} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l4 lab=BN}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=BN}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=VSS}
T {2/2: reference diode for every NMOS source} 260 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MBP L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l8 lab=BP}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=BN}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=VSS}
T {2 uA into the PMOS reference} 560 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MBPD L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 30 0 0 {name=l12 lab=BP}
C {lab_pin.sym} 880 0 0 1 {name=l13 lab=BP}
C {lab_pin.sym} 920 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l15 lab=VDD}
T {LVT 4/2: reference diode for every PMOS source} 860 -75 0 0 0.2 0.2 {}
T {Class-AB gate references, shared by both halves} -400 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MRP1 L=0.5 W=15 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l16 lab=R1}
C {lab_pin.sym} -20 400 0 1 {name=l17 lab=R1}
C {lab_pin.sym} 20 370 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l19 lab=VDD}
T {15/0.5 at 2 uA: 4 times the density of MP at its 8 uA rest current} -40 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MRP2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 430 0 0 {name=l20 lab=VBABP}
C {lab_pin.sym} 280 400 0 1 {name=l21 lab=VBABP}
C {lab_pin.sym} 320 370 0 0 {name=l22 lab=R1}
C {lab_pin.sym} 320 400 0 0 {name=l23 lab=VDD}
T {4/0.5: twice MFP, which carries half of 2 uA} 260 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MRPS L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 0 {name=l24 lab=VBABP}
C {lab_pin.sym} 580 400 0 1 {name=l25 lab=BN}
C {lab_pin.sym} 620 430 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l27 lab=VSS}
T {2 uA through the PMOS stack} 560 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MRN1 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 0 {name=l28 lab=R2}
C {lab_pin.sym} 880 400 0 1 {name=l29 lab=R2}
C {lab_pin.sym} 920 430 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l31 lab=VSS}
T {5/0.5 at 2 uA: a quarter of MN's density at 8 uA} 860 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MRN2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 0 {name=l32 lab=VBABN}
C {lab_pin.sym} 1180 400 0 1 {name=l33 lab=VBABN}
C {lab_pin.sym} 1220 430 0 0 {name=l34 lab=R2}
C {lab_pin.sym} 1220 400 0 0 {name=l35 lab=VSS}
T {2/0.5: twice MFN} 1160 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MRNS L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 430 0 0 {name=l36 lab=VBABN}
C {lab_pin.sym} 1480 400 0 1 {name=l37 lab=BP}
C {lab_pin.sym} 1520 370 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1520 400 0 0 {name=l39 lab=VDD}
T {2 uA through the NMOS stack} 1460 325 0 0 0.2 0.2 {}
T {Input selection: INP and INN in sensing, VCML on both while FB is low} -400 650 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MFBP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 0 {name=l40 lab=FBB}
C {lab_pin.sym} -20 800 0 1 {name=l41 lab=FB}
C {lab_pin.sym} 20 770 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l43 lab=VDD}
T {FB inverter} -40 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MFBN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 0 {name=l44 lab=FBB}
C {lab_pin.sym} 280 800 0 1 {name=l45 lab=FB}
C {lab_pin.sym} 320 830 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l47 lab=VSS}
T {} 260 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MSAPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 0 {name=l48 lab=AP}
C {lab_pin.sym} 580 800 0 1 {name=l49 lab=FB}
C {lab_pin.sym} 620 830 0 0 {name=l50 lab=INP}
C {lab_pin.sym} 620 800 0 0 {name=l51 lab=VSS}
T {LVT switches pass 0.9 V and VCML, in series with 100 kohm} 560 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 800 0 0 {name=MSAPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 830 0 0 {name=l52 lab=AP}
C {lab_pin.sym} 880 800 0 1 {name=l53 lab=FBB}
C {lab_pin.sym} 920 770 0 0 {name=l54 lab=INP}
C {lab_pin.sym} 920 800 0 0 {name=l55 lab=VDD}
T {} 860 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=MRAPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 0 {name=l56 lab=AP}
C {lab_pin.sym} 1180 800 0 1 {name=l57 lab=FBB}
C {lab_pin.sym} 1220 830 0 0 {name=l58 lab=VCML}
C {lab_pin.sym} 1220 800 0 0 {name=l59 lab=VSS}
T {} 1160 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MRAPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 830 0 0 {name=l60 lab=AP}
C {lab_pin.sym} 1480 800 0 1 {name=l61 lab=FB}
C {lab_pin.sym} 1520 770 0 0 {name=l62 lab=VCML}
C {lab_pin.sym} 1520 800 0 0 {name=l63 lab=VDD}
T {} 1460 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 800 0 0 {name=MSANN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 770 0 0 {name=l64 lab=AN}
C {lab_pin.sym} 1780 800 0 1 {name=l65 lab=FB}
C {lab_pin.sym} 1820 830 0 0 {name=l66 lab=INN}
C {lab_pin.sym} 1820 800 0 0 {name=l67 lab=VSS}
T {LVT switches pass 0.9 V and VCML, in series with 100 kohm} 1760 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 800 0 0 {name=MSANP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 830 0 0 {name=l68 lab=AN}
C {lab_pin.sym} 2080 800 0 1 {name=l69 lab=FBB}
C {lab_pin.sym} 2120 770 0 0 {name=l70 lab=INN}
C {lab_pin.sym} 2120 800 0 0 {name=l71 lab=VDD}
T {} 2060 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 800 0 0 {name=MRANN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 770 0 0 {name=l72 lab=AN}
C {lab_pin.sym} 2380 800 0 1 {name=l73 lab=FBB}
C {lab_pin.sym} 2420 830 0 0 {name=l74 lab=VCML}
C {lab_pin.sym} 2420 800 0 0 {name=l75 lab=VSS}
T {} 2360 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 800 0 0 {name=MRANP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 830 0 0 {name=l76 lab=AN}
C {lab_pin.sym} 2680 800 0 1 {name=l77 lab=FB}
C {lab_pin.sym} 2720 770 0 0 {name=l78 lab=VCML}
C {lab_pin.sym} 2720 800 0 0 {name=l79 lab=VDD}
T {} 2660 725 0 0 0.2 0.2 {}
T {Half driving OUTP: OUTP = VCML + (AP - AN) / 2} -400 1050 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RINP
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l80 lab=AN}
C {lab_pin.sym} 0 1230 0 0 {name=l81 lab=MP}
C {lab_pin.sym} -20 1200 0 1 {name=l82 lab=VSS}
T {100 kohm: a few uA from the op-amp's outputs} 20 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1200 0 0 {name=RFP
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 1170 0 0 {name=l83 lab=MP}
C {lab_pin.sym} 300 1230 0 0 {name=l84 lab=OUTP}
C {lab_pin.sym} 280 1200 0 1 {name=l85 lab=VSS}
T {half of RIN sets the gain of 1/2 a half} 320 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RIPP
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l86 lab=AP}
C {lab_pin.sym} 600 1230 0 0 {name=l87 lab=QP}
C {lab_pin.sym} 580 1200 0 1 {name=l88 lab=VSS}
T {matches RIN} 620 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1200 0 0 {name=RGP
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 1170 0 0 {name=l89 lab=QP}
C {lab_pin.sym} 900 1230 0 0 {name=l90 lab=VCML}
C {lab_pin.sym} 880 1200 0 1 {name=l91 lab=VSS}
T {matches RF, so the halves centre on VCML} 920 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MTP L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1230 0 0 {name=l92 lab=TP}
C {lab_pin.sym} 1180 1200 0 1 {name=l93 lab=BP}
C {lab_pin.sym} 1220 1170 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l95 lab=VDD}
T {2 uA tail} 1160 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=MIP1 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1230 0 0 {name=l96 lab=DP}
C {lab_pin.sym} 1480 1200 0 1 {name=l97 lab=MP}
C {lab_pin.sym} 1520 1170 0 0 {name=l98 lab=TP}
C {lab_pin.sym} 1520 1200 0 0 {name=l99 lab=VDD}
T {LVT pair: its inputs sit near 0.6 V} 1460 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=MIP2 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1230 0 0 {name=l100 lab=GNP}
C {lab_pin.sym} 1780 1200 0 1 {name=l101 lab=QP}
C {lab_pin.sym} 1820 1170 0 0 {name=l102 lab=TP}
C {lab_pin.sym} 1820 1200 0 0 {name=l103 lab=VDD}
T {} 1760 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MLP1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1170 0 0 {name=l104 lab=DP}
C {lab_pin.sym} 2080 1200 0 1 {name=l105 lab=DP}
C {lab_pin.sym} 2120 1230 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 2120 1200 0 0 {name=l107 lab=VSS}
T {2/2 mirror load} 2060 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MLP2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1170 0 0 {name=l108 lab=GNP}
C {lab_pin.sym} 2380 1200 0 1 {name=l109 lab=DP}
C {lab_pin.sym} 2420 1230 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 2420 1200 0 0 {name=l111 lab=VSS}
T {} 2360 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=MSPP L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1630 0 0 {name=l112 lab=GPP}
C {lab_pin.sym} 1180 1600 0 1 {name=l113 lab=BP}
C {lab_pin.sym} 1220 1570 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1220 1600 0 0 {name=l115 lab=VDD}
T {2 uA into the class-AB pair} 1160 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MSNP L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1570 0 0 {name=l116 lab=GNP}
C {lab_pin.sym} 1480 1600 0 1 {name=l117 lab=BN}
C {lab_pin.sym} 1520 1630 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1520 1600 0 0 {name=l119 lab=VSS}
T {2 uA out of it} 1460 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1600 0 0 {name=MFPP L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1630 0 0 {name=l120 lab=GNP}
C {lab_pin.sym} 1780 1600 0 1 {name=l121 lab=VBABP}
C {lab_pin.sym} 1820 1570 0 0 {name=l122 lab=GPP}
C {lab_pin.sym} 1820 1600 0 0 {name=l123 lab=VDD}
T {floating class-AB pair, 1 uA each at rest} 1760 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MFNP L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1570 0 0 {name=l124 lab=GPP}
C {lab_pin.sym} 2080 1600 0 1 {name=l125 lab=VBABN}
C {lab_pin.sym} 2120 1630 0 0 {name=l126 lab=GNP}
C {lab_pin.sym} 2120 1600 0 0 {name=l127 lab=VSS}
T {} 2060 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1600 0 0 {name=MPP L=0.5 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1630 0 0 {name=l128 lab=OUTP}
C {lab_pin.sym} 2380 1600 0 1 {name=l129 lab=GPP}
C {lab_pin.sym} 2420 1570 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 2420 1600 0 0 {name=l131 lab=VDD}
T {LVT 60/0.5: sources 0.5 mA with 1 V across it at 1.62 V, 8 uA at rest} 2360 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1600 0 0 {name=MNP L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 1570 0 0 {name=l132 lab=OUTP}
C {lab_pin.sym} 2680 1600 0 1 {name=l133 lab=GNP}
C {lab_pin.sym} 2720 1630 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 2720 1600 0 0 {name=l135 lab=VSS}
T {20/0.5: sinks 0.5 mA at 0.2 V from VSS} 2660 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1600 0 0 {name=CCP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 1570 0 0 {name=l136 lab=OUTP}
C {lab_pin.sym} 3000 1630 0 0 {name=l137 lab=GNP}
T {0.2 pF Miller: no overshoot into 2 pF and R_loop} 3020 1590 0 0 0.2 0.2 {}
C {capa.sym} 3300 1200 0 0 {name=CWMP value=3f m=1}
C {lab_pin.sym} 3300 1170 0 0 {name=l138 lab=MP}
C {lab_pin.sym} 3300 1230 0 0 {name=l139 lab=VSS}
C {capa.sym} 3500 1200 0 0 {name=CWQP value=3f m=1}
C {lab_pin.sym} 3500 1170 0 0 {name=l140 lab=QP}
C {lab_pin.sym} 3500 1230 0 0 {name=l141 lab=VSS}
C {capa.sym} 3700 1200 0 0 {name=CWTP value=3f m=1}
C {lab_pin.sym} 3700 1170 0 0 {name=l142 lab=TP}
C {lab_pin.sym} 3700 1230 0 0 {name=l143 lab=VSS}
C {capa.sym} 3900 1200 0 0 {name=CWDP value=3f m=1}
C {lab_pin.sym} 3900 1170 0 0 {name=l144 lab=DP}
C {lab_pin.sym} 3900 1230 0 0 {name=l145 lab=VSS}
C {capa.sym} 4100 1200 0 0 {name=CWGNP value=3f m=1}
C {lab_pin.sym} 4100 1170 0 0 {name=l146 lab=GNP}
C {lab_pin.sym} 4100 1230 0 0 {name=l147 lab=VSS}
C {capa.sym} 4300 1200 0 0 {name=CWGPP value=3f m=1}
C {lab_pin.sym} 4300 1170 0 0 {name=l148 lab=GPP}
C {lab_pin.sym} 4300 1230 0 0 {name=l149 lab=VSS}
T {wire estimates} 3300 1140 0 0 0.2 0.2 {}
T {Half driving OUTN: OUTN = VCML + (AN - AP) / 2} -400 1950 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=RINN
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2070 0 0 {name=l150 lab=AP}
C {lab_pin.sym} 0 2130 0 0 {name=l151 lab=MN}
C {lab_pin.sym} -20 2100 0 1 {name=l152 lab=VSS}
T {100 kohm: a few uA from the op-amp's outputs} 20 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 2100 0 0 {name=RFN
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 2070 0 0 {name=l153 lab=MN}
C {lab_pin.sym} 300 2130 0 0 {name=l154 lab=OUTN}
C {lab_pin.sym} 280 2100 0 1 {name=l155 lab=VSS}
T {half of RIN sets the gain of 1/2 a half} 320 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2100 0 0 {name=RIPN
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2070 0 0 {name=l156 lab=AN}
C {lab_pin.sym} 600 2130 0 0 {name=l157 lab=QN}
C {lab_pin.sym} 580 2100 0 1 {name=l158 lab=VSS}
T {matches RIN} 620 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2100 0 0 {name=RGN
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 2070 0 0 {name=l159 lab=QN}
C {lab_pin.sym} 900 2130 0 0 {name=l160 lab=VCML}
C {lab_pin.sym} 880 2100 0 1 {name=l161 lab=VSS}
T {matches RF, so the halves centre on VCML} 920 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=MTN L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2130 0 0 {name=l162 lab=TN}
C {lab_pin.sym} 1180 2100 0 1 {name=l163 lab=BP}
C {lab_pin.sym} 1220 2070 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 1220 2100 0 0 {name=l165 lab=VDD}
T {2 uA tail} 1160 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2100 0 0 {name=MIN1 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2130 0 0 {name=l166 lab=DN}
C {lab_pin.sym} 1480 2100 0 1 {name=l167 lab=MN}
C {lab_pin.sym} 1520 2070 0 0 {name=l168 lab=TN}
C {lab_pin.sym} 1520 2100 0 0 {name=l169 lab=VDD}
T {LVT pair: its inputs sit near 0.6 V} 1460 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2100 0 0 {name=MIN2 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2130 0 0 {name=l170 lab=GNN}
C {lab_pin.sym} 1780 2100 0 1 {name=l171 lab=QN}
C {lab_pin.sym} 1820 2070 0 0 {name=l172 lab=TN}
C {lab_pin.sym} 1820 2100 0 0 {name=l173 lab=VDD}
T {} 1760 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2100 0 0 {name=MLN1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2070 0 0 {name=l174 lab=DN}
C {lab_pin.sym} 2080 2100 0 1 {name=l175 lab=DN}
C {lab_pin.sym} 2120 2130 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 2120 2100 0 0 {name=l177 lab=VSS}
T {2/2 mirror load} 2060 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2100 0 0 {name=MLN2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 2070 0 0 {name=l178 lab=GNN}
C {lab_pin.sym} 2380 2100 0 1 {name=l179 lab=DN}
C {lab_pin.sym} 2420 2130 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 2420 2100 0 0 {name=l181 lab=VSS}
T {} 2360 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2500 0 0 {name=MSPN L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2530 0 0 {name=l182 lab=GPN}
C {lab_pin.sym} 1180 2500 0 1 {name=l183 lab=BP}
C {lab_pin.sym} 1220 2470 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 1220 2500 0 0 {name=l185 lab=VDD}
T {2 uA into the class-AB pair} 1160 2425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2500 0 0 {name=MSNN L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2470 0 0 {name=l186 lab=GNN}
C {lab_pin.sym} 1480 2500 0 1 {name=l187 lab=BN}
C {lab_pin.sym} 1520 2530 0 0 {name=l188 lab=VSS}
C {lab_pin.sym} 1520 2500 0 0 {name=l189 lab=VSS}
T {2 uA out of it} 1460 2425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2500 0 0 {name=MFPN L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2530 0 0 {name=l190 lab=GNN}
C {lab_pin.sym} 1780 2500 0 1 {name=l191 lab=VBABP}
C {lab_pin.sym} 1820 2470 0 0 {name=l192 lab=GPN}
C {lab_pin.sym} 1820 2500 0 0 {name=l193 lab=VDD}
T {floating class-AB pair, 1 uA each at rest} 1760 2425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2500 0 0 {name=MFNN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2470 0 0 {name=l194 lab=GPN}
C {lab_pin.sym} 2080 2500 0 1 {name=l195 lab=VBABN}
C {lab_pin.sym} 2120 2530 0 0 {name=l196 lab=GNN}
C {lab_pin.sym} 2120 2500 0 0 {name=l197 lab=VSS}
T {} 2060 2425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2500 0 0 {name=MPN L=0.5 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 2530 0 0 {name=l198 lab=OUTN}
C {lab_pin.sym} 2380 2500 0 1 {name=l199 lab=GPN}
C {lab_pin.sym} 2420 2470 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 2420 2500 0 0 {name=l201 lab=VDD}
T {LVT 60/0.5: sources 0.5 mA with 1 V across it at 1.62 V, 8 uA at rest} 2360 2425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2500 0 0 {name=MNN L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 2470 0 0 {name=l202 lab=OUTN}
C {lab_pin.sym} 2680 2500 0 1 {name=l203 lab=GNN}
C {lab_pin.sym} 2720 2530 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} 2720 2500 0 0 {name=l205 lab=VSS}
T {20/0.5: sinks 0.5 mA at 0.2 V from VSS} 2660 2425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2500 0 0 {name=CCN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 2470 0 0 {name=l206 lab=OUTN}
C {lab_pin.sym} 3000 2530 0 0 {name=l207 lab=GNN}
T {0.2 pF Miller: no overshoot into 2 pF and R_loop} 3020 2490 0 0 0.2 0.2 {}
C {capa.sym} 3300 2100 0 0 {name=CWMN value=3f m=1}
C {lab_pin.sym} 3300 2070 0 0 {name=l208 lab=MN}
C {lab_pin.sym} 3300 2130 0 0 {name=l209 lab=VSS}
C {capa.sym} 3500 2100 0 0 {name=CWQN value=3f m=1}
C {lab_pin.sym} 3500 2070 0 0 {name=l210 lab=QN}
C {lab_pin.sym} 3500 2130 0 0 {name=l211 lab=VSS}
C {capa.sym} 3700 2100 0 0 {name=CWTN value=3f m=1}
C {lab_pin.sym} 3700 2070 0 0 {name=l212 lab=TN}
C {lab_pin.sym} 3700 2130 0 0 {name=l213 lab=VSS}
C {capa.sym} 3900 2100 0 0 {name=CWDN value=3f m=1}
C {lab_pin.sym} 3900 2070 0 0 {name=l214 lab=DN}
C {lab_pin.sym} 3900 2130 0 0 {name=l215 lab=VSS}
C {capa.sym} 4100 2100 0 0 {name=CWGNN value=3f m=1}
C {lab_pin.sym} 4100 2070 0 0 {name=l216 lab=GNN}
C {lab_pin.sym} 4100 2130 0 0 {name=l217 lab=VSS}
C {capa.sym} 4300 2100 0 0 {name=CWGPN value=3f m=1}
C {lab_pin.sym} 4300 2070 0 0 {name=l218 lab=GPN}
C {lab_pin.sym} 4300 2130 0 0 {name=l219 lab=VSS}
T {wire estimates} 3300 2040 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=CWAP value=5f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l220 lab=AP}
C {lab_pin.sym} 2000 30 0 0 {name=l221 lab=VSS}
C {capa.sym} 2200 0 0 0 {name=CWAN value=5f m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l222 lab=AN}
C {lab_pin.sym} 2200 30 0 0 {name=l223 lab=VSS}
C {capa.sym} 2400 0 0 0 {name=CWFBB value=3f m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l224 lab=FBB}
C {lab_pin.sym} 2400 30 0 0 {name=l225 lab=VSS}
C {capa.sym} 2600 0 0 0 {name=CWBN value=3f m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l226 lab=BN}
C {lab_pin.sym} 2600 30 0 0 {name=l227 lab=VSS}
C {capa.sym} 2800 0 0 0 {name=CWBP value=3f m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l228 lab=BP}
C {lab_pin.sym} 2800 30 0 0 {name=l229 lab=VSS}
C {capa.sym} 3000 0 0 0 {name=CWVBABP value=3f m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l230 lab=VBABP}
C {lab_pin.sym} 3000 30 0 0 {name=l231 lab=VSS}
C {capa.sym} 3200 0 0 0 {name=CWVBABN value=3f m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l232 lab=VBABN}
C {lab_pin.sym} 3200 30 0 0 {name=l233 lab=VSS}
C {capa.sym} 3400 0 0 0 {name=CWR1 value=3f m=1}
C {lab_pin.sym} 3400 -30 0 0 {name=l234 lab=R1}
C {lab_pin.sym} 3400 30 0 0 {name=l235 lab=VSS}
C {capa.sym} 3600 0 0 0 {name=CWR2 value=3f m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l236 lab=R2}
C {lab_pin.sym} 3600 30 0 0 {name=l237 lab=VSS}
T {wire estimates} 2000 -60 0 0 0.2 0.2 {}
