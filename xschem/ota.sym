v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP dir=in}
L 4 -120 -80 -100 -80 {}
T {INP} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INN dir=in}
L 4 -120 -60 -100 -60 {}
T {INN} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTP dir=out}
L 4 100 -40 120 -40 {}
T {OUTP} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTN dir=out}
L 4 100 -20 120 -20 {}
T {OUTN} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=BUFP dir=out}
L 4 100 20 120 20 {}
T {BUFP} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=BUFN dir=out}
L 4 100 40 120 40 {}
T {BUFN} 95 34 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VCM dir=out}
L 4 100 0 120 0 {}
T {VCM} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VCML dir=out}
L 4 100 60 120 60 {}
T {VCML} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=CMCLK dir=in}
L 4 -120 20 -100 20 {}
T {CMCLK} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CMCLK_B dir=in}
L 4 -120 40 -100 40 {}
T {CMCLK_B} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VDD dir=inout}
L 4 -120 60 -100 60 {}
T {VDD} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VSS dir=inout}
L 4 -120 80 -100 80 {}
T {VSS} -95 74 0 0 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {@name} -40 105 0 0 0.2 0.2 {}
