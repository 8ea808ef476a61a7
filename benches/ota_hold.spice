Op-amp loop gain in HOLD at unity feedback

vdd vdd 0 {vdd}

* Op-amp in HOLD
* CMCLK is high, which adds the HOLD compensation, and CMCLK_B is low.
xdut inp inn outp outn bufp bufn vcm vcml clk clk_b vdd 0 ota
vclk clk 0 {vdd}
vclk_b clk_b 0 0

* Unity feedback through the sampler's wide gates, each output to the opposite input
* The kit transmission gate is NMOS LVT W 40 L 0.15 with PMOS LVT W 70 L 0.35, both on.
xfpn xb vdd outn 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfpp xb 0 outn vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58
xfnn xa vdd outp 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfnp xa 0 outp vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58

* C0, 3 pF of kit MIM in 8 units of 375 fF, bottom plate on the input
* Its top plate is held at VCML through an NMOS that is on.
xc0p sump xb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 mf=8 m=8
xc0n sumn xa sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 mf=8 m=8
xrp sump vdd vcml 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrn sumn vdd vcml 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Comparator load on the buffer, 150 fF of kit MIM on each side
xlp bufp 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1
xln bufn 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1 m=1

* Settled charge of the CMFB capacitors
* The SC CMFB has no DC path in an AC analysis. Each sense node is pulled through 1 Gohm to the
* voltage that the switched capacitors settle to, so the path is open at loop frequencies.
bheld1 held1 0 v=v(xdut.v1p)/2+v(xdut.v1n)/2-v(xdut.vref1)+v(xdut.vbp1)
rheld1 held1 xdut.cmc1s 1e9
bheld2 held2 0 v=v(outp)/2+v(outn)/2-v(vcm)+v(xdut.vbp2)
rheld2 held2 xdut.cmc2s 1e9

* Break the differential loop at the inputs
* Voltage probes in series with each input, and current probes into the feedback side.
vpa inn xa dc 0 ac 1
vpb inp xb dc 0 ac 1 180
ia 0 xa dc 0 ac 0
ib 0 xb dc 0 ac 0 180

* Start the operating point near the common mode
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(xa)={vdd/2} v(xb)={vdd/2}

.control
set num_threads=1

* Inject voltages, then currents
ac dec 20 100 3e9
alter vpa acmag=0
alter vpb acmag=0
alter ia acmag=1
alter ib acmag=1
ac dec 20 100 3e9

* Combine both injections
* With tv the voltage ratio and ti the probe current per ampere injected, Middlebrook's
* combination is rewritten so that a probe current of exactly zero does not divide.
let tv = -(ac1.v(xa) - ac1.v(xb))/(ac1.v(inn) - ac1.v(inp))
let ti = (ac2.i(vpa) - ac2.i(vpb))/2
let loop = (tv * (1 + ti) + ti)/(1 - ti - tv * ti)
let magnitude = mag(loop)
let phase = cph(loop) * 180/pi

* Take the margin at the first and last unity crossing
meas ac unity_first when magnitude=1 fall=1
meas ac unity_last when magnitude=1 fall=last
meas ac lag_first find phase at=unity_first
meas ac lag_last find phase at=unity_last
let margin_first = 180 + lag_first - 360*ceil(lag_first / 360)
let margin_last = 180 + lag_last - 360*ceil(lag_last / 360)
let pm_hold_deg = min(margin_first, margin_last)
let hold_crossover_mhz = unity_first/1e6
let gain_loop = db(loop)
meas ac loop_gain_db find gain_loop at=100
print pm_hold_deg
print hold_crossover_mhz
print loop_gain_db
.endc
.end
