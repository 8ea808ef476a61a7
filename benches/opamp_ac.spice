Op-amp loop gains in the channel's feedback configurations

.include benches/opamp_loads.spice

vdd vdd 0 {vdd}

* Calibration AMP, C2c
xcala inp1 inn1 outp1 outn1 vcm1 vcml1 vdd 0 bench_opamp clock=0
xfa1 outp1 xa1 vcml1 vdd 0 bench_amp feedback=1
xfb1 outn1 xb1 vcml1 vdd 0 bench_amp feedback=1
rda1 outp1 xa1 1e9
rdb1 outn1 xb1 1e9

* Calibration HOLD with C2c reset
xcalh inp2 inn2 outp2 outn2 vcm2 vcml2 vdd 0 bench_opamp clock=1
xfa2 outp2 xa2 vcml2 vdd 0 bench_hold feedback=1
xfb2 outn2 xb2 vcml2 vdd 0 bench_hold feedback=1

* Calibration HOLD with C2c reset, the HOLD compensation left out as in AMP
xcalo inp9 inn9 outp9 outn9 vcm9 vcml9 vdd 0 bench_opamp clock=0
xfa9 outp9 xa9 vcml9 vdd 0 bench_hold feedback=1
xfb9 outn9 xb9 vcml9 vdd 0 bench_hold feedback=1

* Integrator AMP, C2
xinta inp3 inn3 outp3 outn3 vcm3 vcml3 vdd 0 bench_opamp clock=0
xfa3 outp3 xa3 vcml3 vdd 0 bench_amp feedback=8
xfb3 outn3 xb3 vcml3 vdd 0 bench_amp feedback=8
rda3 outp3 xa3 1e9
rdb3 outn3 xb3 1e9

* Integrator AMP in sensing, with the compensation that OCK holds in
xinth inp4 inn4 outp4 outn4 vcm4 vcml4 vdd 0 bench_opamp clock=1
xfa4 outp4 xa4 vcml4 vdd 0 bench_amp feedback=8
xfb4 outn4 xb4 vcml4 vdd 0 bench_amp feedback=8
rda4 outp4 xa4 1e9
rdb4 outn4 xb4 1e9

* Differential probes at the op-amp inputs
vpa1 inn1 xa1 dc 0 ac 1
vpb1 inp1 xb1 dc 0 ac 1 180
vpa2 inn2 xa2 dc 0 ac 1
vpb2 inp2 xb2 dc 0 ac 1 180
vpa3 inn3 xa3 dc 0 ac 1
vpb3 inp3 xb3 dc 0 ac 1 180
vpa4 inn4 xa4 dc 0 ac 1
vpb4 inp4 xb4 dc 0 ac 1 180
vpa9 inn9 xa9 dc 0 ac 1
vpb9 inp9 xb9 dc 0 ac 1 180
ia1 0 xa1 dc 0 ac 0
ib1 0 xb1 dc 0 ac 0 180
ia2 0 xa2 dc 0 ac 0
ib2 0 xb2 dc 0 ac 0 180
ia3 0 xa3 dc 0 ac 0
ib3 0 xb3 dc 0 ac 0 180
ia4 0 xa4 dc 0 ac 0
ib4 0 xb4 dc 0 ac 0 180
ia9 0 xa9 dc 0 ac 0
ib9 0 xb9 dc 0 ac 0 180

* Common-mode probes across the control-line resistors RF2 and RF1
vpc1 xcala.xdut.cmc2g xcala.xdut.cmc2s dc 0 ac 1
vpc2 xcalh.xdut.cmc2g xcalh.xdut.cmc2s dc 0 ac 1
vpc3 xinta.xdut.cmc1g xinta.xdut.cmc1s dc 0 ac 1
vpc4 xinth.xdut.cmc1g xinth.xdut.cmc1s dc 0 ac 1
ic1 0 xcala.xdut.cmc2s dc 0 ac 0
ic2 0 xcalh.xdut.cmc2s dc 0 ac 0
ic3 0 xinta.xdut.cmc1s dc 0 ac 0
ic4 0 xinth.xdut.cmc1s dc 0 ac 0

* Settled CMFB control nodes
xs1a xcala.xdut.v1p xcala.xdut.v1n xcala.xdut.vref1 xcala.xdut.vbp1 xcala.xdut.cmc1s bench_settle
xs1b outp1 outn1 vcm1 xcala.xdut.vbp2 xcala.xdut.cmc2s bench_settle
xs2a xcalh.xdut.v1p xcalh.xdut.v1n xcalh.xdut.vref1 xcalh.xdut.vbp1 xcalh.xdut.cmc1s bench_settle
xs2b outp2 outn2 vcm2 xcalh.xdut.vbp2 xcalh.xdut.cmc2s bench_settle
xs3a xinta.xdut.v1p xinta.xdut.v1n xinta.xdut.vref1 xinta.xdut.vbp1 xinta.xdut.cmc1s bench_settle
xs3b outp3 outn3 vcm3 xinta.xdut.vbp2 xinta.xdut.cmc2s bench_settle
xs4a xinth.xdut.v1p xinth.xdut.v1n xinth.xdut.vref1 xinth.xdut.vbp1 xinth.xdut.cmc1s bench_settle
xs4b outp4 outn4 vcm4 xinth.xdut.vbp2 xinth.xdut.cmc2s bench_settle
xs9a xcalo.xdut.v1p xcalo.xdut.v1n xcalo.xdut.vref1 xcalo.xdut.vbp1 xcalo.xdut.cmc1s bench_settle
xs9b outp9 outn9 vcm9 xcalo.xdut.vbp2 xcalo.xdut.cmc2s bench_settle

* Start the operating point near the common mode
.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(inp1)={vdd/2} v(inn1)={vdd/2} v(xa1)={vdd/2} v(xb1)={vdd/2}
.nodeset v(outp2)={vdd/2} v(outn2)={vdd/2} v(inp2)={vdd/2} v(inn2)={vdd/2} v(xa2)={vdd/2} v(xb2)={vdd/2}
.nodeset v(outp3)={vdd/2} v(outn3)={vdd/2} v(inp3)={vdd/2} v(inn3)={vdd/2} v(xa3)={vdd/2} v(xb3)={vdd/2}
.nodeset v(outp4)={vdd/2} v(outn4)={vdd/2} v(inp4)={vdd/2} v(inn4)={vdd/2} v(xa4)={vdd/2} v(xb4)={vdd/2}
.nodeset v(outp9)={vdd/2} v(outn9)={vdd/2} v(inp9)={vdd/2} v(inn9)={vdd/2} v(xa9)={vdd/2} v(xb9)={vdd/2}

.control
set num_threads=1
* KLU factors the matrix in less time than the default solver.
option klu

* Inject voltages, then currents
ac dec 20 100 3e9
foreach source vpa1 vpb1 vpa2 vpb2 vpa3 vpb3 vpa4 vpb4 vpa9 vpb9 vpc1 vpc2 vpc3 vpc4
  alter $source acmag=0
end
foreach source ia1 ib1 ia2 ib2 ia3 ib3 ia4 ib4 ia9 ib9 ic1 ic2 ic3 ic4
  alter $source acmag=1
end
ac dec 20 100 3e9

* Voltage ratios and probe currents of the differential loops
foreach k 1 2 3 4 9
  let tv$k = -(ac1.v(xa$k) - ac1.v(xb$k))/(ac1.v(inn$k) - ac1.v(inp$k))
  let ti$k = (ac2.i(vpa$k) - ac2.i(vpb$k))/2
end

* Voltage ratios and probe currents of the common-mode loops
let tv5 = -ac1.v(xcala.xdut.cmc2s)/ac1.v(xcala.xdut.cmc2g)
let tv6 = -ac1.v(xcalh.xdut.cmc2s)/ac1.v(xcalh.xdut.cmc2g)
let tv7 = -ac1.v(xinta.xdut.cmc1s)/ac1.v(xinta.xdut.cmc1g)
let tv8 = -ac1.v(xinth.xdut.cmc1s)/ac1.v(xinth.xdut.cmc1g)
let ti5 = ac2.i(vpc1)
let ti6 = ac2.i(vpc2)
let ti7 = ac2.i(vpc3)
let ti8 = ac2.i(vpc4)

* Combine both injections and take the margin at the first and last unity crossing
* With tv the voltage ratio and ti the probe current per ampere injected, Middlebrook's
* combination is rewritten so that a probe current of exactly zero does not divide.
foreach k 1 2 3 4 5 6 7 8 9
  let loop$k = (tv$k * (1 + ti$k) + ti$k)/(1 - ti$k - tv$k * ti$k)
  let magnitude$k = mag(loop$k)
  let phase$k = cph(loop$k) * 180/pi
  meas ac unity_first$k when magnitude$k=1 fall=1
  meas ac unity_last$k when magnitude$k=1 fall=last
  meas ac lag_first$k find phase$k at=unity_first$k
  meas ac lag_last$k find phase$k at=unity_last$k
  let margin_first$k = 180 + lag_first$k - 360*ceil(lag_first$k / 360)
  let margin_last$k = 180 + lag_last$k - 360*ceil(lag_last$k / 360)
  let margin$k = min(margin_first$k, margin_last$k)
end

* Print the margins, gain and bandwidths
foreach k 1 2
  let pm_cal_deg = margin$k
  print pm_cal_deg
end
foreach k 3 4
  let pm_int_deg = margin$k
  print pm_int_deg
end
foreach k 5 6 7 8
  let pm_cm_deg = margin$k
  print pm_cm_deg
end
let gain_amp = db(loop1)
meas ac gain_db find gain_amp at=100
let open_loop = (ac1.v(outp1) - ac1.v(outn1))/(ac1.v(inp1) - ac1.v(inn1))
let open_magnitude = mag(open_loop)
meas ac open_1mhz find open_magnitude at=1e6
let gbw_mhz = open_1mhz
let amp_crossover_mhz = unity_first1/1e6
let hold_crossover_mhz = unity_first2/1e6
let hold_open_crossover_mhz = unity_first9/1e6
let pm_hold_open_deg = margin9
let hold_compensation_ratio = unity_first2/unity_first9
print gbw_mhz
print amp_crossover_mhz
print hold_crossover_mhz
print hold_open_crossover_mhz
print hold_compensation_ratio
print pm_hold_open_deg
.endc
.end
