Op-amp loop gains in the channel's feedback configurations

* Kit transmission gate held on, sized as the sampler's feedback switches
.subckt bench_switch a b vdd vss
xn a vdd b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp a vss b vdd sky130_fd_pr__pfet_01v8_lvt w=17.5 l=0.35 ad=5.075 as=5.075 pd=35.58 ps=35.58
.ends

* Kit MIM capacitor in 375 fF units, as in the capacitor bank
.subckt bench_cap top bottom units=1
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 mf={units} m={units}
.ends

* One side in HOLD: output on the input, C0 to VCM, feedback capacitor floating
.subckt bench_hold out x vcm vdd vss feedback=1
xhold out x vdd vss bench_switch
xc0 x sum bench_cap units=8
xref sum vcm vdd vss bench_switch
xfeedback out float bench_cap units={feedback}
rfloat float vcm 1e9
cload out vss 70f
.ends

* One side in AMP: C1 from VCM into the summing node, feedback capacitor to the output
.subckt bench_amp out x vcm vdd vss feedback=1
xc0 x sum bench_cap units=8
xc1 sum c1 bench_cap units=4
xref c1 vcm vdd vss bench_switch
xfeedback sum fb bench_cap units={feedback}
xswitch fb out vdd vss bench_switch
rsum sum vcm 1e9
cload out vss 70f
.ends

* Settled charge of the CMFB capacitors
* The SC CMFB has no DC path in an AC analysis. Each control node is pulled through 1 Gohm
* to the voltage that the switched capacitors settle to, so the path is open at loop frequencies.
.subckt bench_settle sense_p sense_n reference bias node
bheld held 0 v=v(sense_p)/2+v(sense_n)/2-v(reference)+v(bias)
rheld held node 1e9
.ends

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* Calibration AMP, C2c, CMCLK high
xcala inp1 inn1 outp1 outn1 vcm1 high 0 vdd 0 ota
xfa1 outp1 xa1 vcm1 vdd 0 bench_amp feedback=1
xfb1 outn1 xb1 vcm1 vdd 0 bench_amp feedback=1
rda1 outp1 xa1 1e9
rdb1 outn1 xb1 1e9

* Calibration HOLD with C2c reset, CMCLK_B high
xcalh inp2 inn2 outp2 outn2 vcm2 0 high vdd 0 ota
xfa2 outp2 xa2 vcm2 vdd 0 bench_hold feedback=1
xfb2 outn2 xb2 vcm2 vdd 0 bench_hold feedback=1

* Integrator AMP, C2, CMCLK_B high
xinta inp3 inn3 outp3 outn3 vcm3 0 high vdd 0 ota
xfa3 outp3 xa3 vcm3 vdd 0 bench_amp feedback=4
xfb3 outn3 xb3 vcm3 vdd 0 bench_amp feedback=4
rda3 outp3 xa3 1e9
rdb3 outn3 xb3 1e9

* Integrator HOLD (CDS), CMCLK high
xinth inp4 inn4 outp4 outn4 vcm4 high 0 vdd 0 ota
xfa4 outp4 xa4 vcm4 vdd 0 bench_hold feedback=4
xfb4 outn4 xb4 vcm4 vdd 0 bench_hold feedback=4

* Differential probes at the op-amp inputs
vpa1 inn1 xa1 dc 0 ac 1
vpb1 inp1 xb1 dc 0 ac 1 180
vpa2 inn2 xa2 dc 0 ac 1
vpb2 inp2 xb2 dc 0 ac 1 180
vpa3 inn3 xa3 dc 0 ac 1
vpb3 inp3 xb3 dc 0 ac 1 180
vpa4 inn4 xa4 dc 0 ac 1
vpb4 inp4 xb4 dc 0 ac 1 180
ia1 0 xa1 dc 0 ac 0
ib1 0 xb1 dc 0 ac 0 180
ia2 0 xa2 dc 0 ac 0
ib2 0 xb2 dc 0 ac 0 180
ia3 0 xa3 dc 0 ac 0
ib3 0 xb3 dc 0 ac 0 180
ia4 0 xa4 dc 0 ac 0
ib4 0 xb4 dc 0 ac 0 180

* Common-mode probes across the control-line resistors RF2 and RF1
vpc1 xcala.cmc2g xcala.cmc2s dc 0 ac 1
vpc2 xcalh.cmc2g xcalh.cmc2s dc 0 ac 1
vpc3 xinta.cmc1g xinta.cmc1s dc 0 ac 1
vpc4 xinth.cmc1g xinth.cmc1s dc 0 ac 1
ic1 0 xcala.cmc2s dc 0 ac 0
ic2 0 xcalh.cmc2s dc 0 ac 0
ic3 0 xinta.cmc1s dc 0 ac 0
ic4 0 xinth.cmc1s dc 0 ac 0

* Settled CMFB control nodes
xs1a xcala.v1p xcala.v1n xcala.vref1 xcala.vbp1 xcala.cmc1s bench_settle
xs1b outp1 outn1 vcm1 xcala.vbp2 xcala.cmc2s bench_settle
xs2a xcalh.v1p xcalh.v1n xcalh.vref1 xcalh.vbp1 xcalh.cmc1s bench_settle
xs2b outp2 outn2 vcm2 xcalh.vbp2 xcalh.cmc2s bench_settle
xs3a xinta.v1p xinta.v1n xinta.vref1 xinta.vbp1 xinta.cmc1s bench_settle
xs3b outp3 outn3 vcm3 xinta.vbp2 xinta.cmc2s bench_settle
xs4a xinth.v1p xinth.v1n xinth.vref1 xinth.vbp1 xinth.cmc1s bench_settle
xs4b outp4 outn4 vcm4 xinth.vbp2 xinth.cmc2s bench_settle

* Start the operating point near the common mode
.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(inp1)={vdd/2} v(inn1)={vdd/2} v(xa1)={vdd/2} v(xb1)={vdd/2}
.nodeset v(outp2)={vdd/2} v(outn2)={vdd/2} v(inp2)={vdd/2} v(inn2)={vdd/2} v(xa2)={vdd/2} v(xb2)={vdd/2}
.nodeset v(outp3)={vdd/2} v(outn3)={vdd/2} v(inp3)={vdd/2} v(inn3)={vdd/2} v(xa3)={vdd/2} v(xb3)={vdd/2}
.nodeset v(outp4)={vdd/2} v(outn4)={vdd/2} v(inp4)={vdd/2} v(inn4)={vdd/2} v(xa4)={vdd/2} v(xb4)={vdd/2}

.control
set num_threads=1

* Inject voltages, then currents
ac dec 20 100 3e9
foreach source vpa1 vpb1 vpa2 vpb2 vpa3 vpb3 vpa4 vpb4 vpc1 vpc2 vpc3 vpc4
  alter $source acmag=0
end
foreach source ia1 ib1 ia2 ib2 ia3 ib3 ia4 ib4 ic1 ic2 ic3 ic4
  alter $source acmag=1
end
ac dec 20 100 3e9

* Voltage ratios and probe currents of the differential loops
foreach k 1 2 3 4
  let tv$k = -(ac1.v(xa$k) - ac1.v(xb$k))/(ac1.v(inn$k) - ac1.v(inp$k))
  let ti$k = (ac2.i(vpa$k) - ac2.i(vpb$k))/2
end

* Voltage ratios and probe currents of the common-mode loops
let tv5 = -ac1.v(xcala.cmc2s)/ac1.v(xcala.cmc2g)
let tv6 = -ac1.v(xcalh.cmc2s)/ac1.v(xcalh.cmc2g)
let tv7 = -ac1.v(xinta.cmc1s)/ac1.v(xinta.cmc1g)
let tv8 = -ac1.v(xinth.cmc1s)/ac1.v(xinth.cmc1g)
let ti5 = ac2.i(vpc1)
let ti6 = ac2.i(vpc2)
let ti7 = ac2.i(vpc3)
let ti8 = ac2.i(vpc4)

* Combine both injections and take the margin at the first and last unity crossing
* With tv the voltage ratio and ti the probe current per ampere injected, Middlebrook's
* combination is rewritten so that a probe current of exactly zero does not divide.
foreach k 1 2 3 4 5 6 7 8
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

* Print the margins, gain and bandwidth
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
let gain_hold = db(loop2)
meas ac gain_db find gain_hold at=100
let gbw_mhz = unity_first2/1e6
print gbw_mhz
.endc
.end
