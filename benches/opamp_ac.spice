Op-amp loop gains in the channel's feedback configurations

* Kit MIM capacitor in 375 fF units, as in the capacitor bank
.subckt bench_cap top bottom units=1
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 mf={units} m={units}
.ends

* One side in HOLD, with the sampler's own gates
* The output feeds the input through the unity-feedback gate, C0 turns its bottom plate to the
* input, its top plate goes to VCML, and the feedback capacitor floats.
.subckt bench_hold out x vcml vdd vss feedback=1
xhold x out vdd vss vdd vss tgate wn=40 wp=70
xc0 sum x bench_cap units=8
xref sum vcml vdd vss vdd vss tgate wn=5 wp=1
xfeedback top out bench_cap units={feedback}
xopen top sum vss vdd vdd vss tgate wn=5 wp=1
rfloat top vcml 1e9
.ends

* One side in AMP, with the sampler's own gates
* C1 is moved from VCML into the summing node, and the feedback capacitor closes the loop.
.subckt bench_amp out x vcml vdd vss feedback=1 step=0
xc0 sum x bench_cap units=8
xc1 top bottom bench_cap units=4
xsign top sum vdd vss vdd vss tgate wn=5 wp=1
xbottom bottom reference vdd vss vdd vss tgate wn=10 wp=1
vstep reference vcml pwl(0 0 20n 0 21n {step})
xfeedback plate out bench_cap units={feedback}
xclose plate sum vdd vss vdd vss tgate wn=5 wp=1
rsum sum vcml 1e9
.ends

* Settled charge of the CMFB capacitors
* The SC CMFB has no DC path in an AC analysis. Each control node is pulled through 1 Gohm
* to the voltage that the switched capacitors settle to, so the path is open at loop frequencies.
.subckt bench_settle sense_p sense_n reference bias node
bheld held 0 v=v(sense_p)/2+v(sense_n)/2-v(reference)+v(bias)
rheld held node 1e9
.ends

* Op-amp with its comparator load and clock phase
* CMCLK is high in HOLD, which adds the HOLD compensation, and low in AMP.
.subckt bench_opamp inp inn outp outn vcm vcml vdd vss clock=0
xdut inp inn outp outn bufp bufn vcm vcml clk clk_b vdd vss ota
vclk clk vss {clock * vdd}
vclk_b clk_b vss {(1 - clock) * vdd}
vstrobe strobe vss 0
xcomp bufp bufn strobe q qb vdd vss comparator
.ends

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

* Integrator AMP, C2
xinta inp3 inn3 outp3 outn3 vcm3 vcml3 vdd 0 bench_opamp clock=0
xfa3 outp3 xa3 vcml3 vdd 0 bench_amp feedback=4
xfb3 outn3 xb3 vcml3 vdd 0 bench_amp feedback=4
rda3 outp3 xa3 1e9
rdb3 outn3 xb3 1e9

* Integrator HOLD (CDS)
xinth inp4 inn4 outp4 outn4 vcm4 vcml4 vdd 0 bench_opamp clock=1
xfa4 outp4 xa4 vcml4 vdd 0 bench_hold feedback=4
xfb4 outn4 xb4 vcml4 vdd 0 bench_hold feedback=4

* Calibration AMP closed, for settling
* A 88 mV step on C1 moves each output by about 0.18 V, the largest swing of frame B.
xcals inp5 inn5 outp5 outn5 vcm5 vcml5 vdd 0 bench_opamp clock=0
xfa5 outp5 inn5 vcml5 vdd 0 bench_amp feedback=1 step=44m
xfb5 outn5 inp5 vcml5 vdd 0 bench_amp feedback=1 step=-44m
* Its DC paths are 1000 times weaker than the others, so their current does not move C2c's charge
* within the run.
rda5 outp5 inn5 1e12
rdb5 outn5 inp5 1e12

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
xs5a xcals.xdut.v1p xcals.xdut.v1n xcals.xdut.vref1 xcals.xdut.vbp1 xcals.xdut.cmc1s bench_settle
xs5b outp5 outn5 vcm5 xcals.xdut.vbp2 xcals.xdut.cmc2s bench_settle

* Start the operating point near the common mode
.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(inp1)={vdd/2} v(inn1)={vdd/2} v(xa1)={vdd/2} v(xb1)={vdd/2}
.nodeset v(outp2)={vdd/2} v(outn2)={vdd/2} v(inp2)={vdd/2} v(inn2)={vdd/2} v(xa2)={vdd/2} v(xb2)={vdd/2}
.nodeset v(outp3)={vdd/2} v(outn3)={vdd/2} v(inp3)={vdd/2} v(inn3)={vdd/2} v(xa3)={vdd/2} v(xb3)={vdd/2}
.nodeset v(outp4)={vdd/2} v(outn4)={vdd/2} v(inp4)={vdd/2} v(inn4)={vdd/2} v(xa4)={vdd/2} v(xb4)={vdd/2}
.nodeset v(outp5)={vdd/2} v(outn5)={vdd/2} v(inp5)={vdd/2} v(inn5)={vdd/2}

.control
set num_threads=1

* Settle the AMP step
* The window closes 156.25 ns after the step, as AMP does in the channel.
save v(outp5) v(outn5) v(xcals.bufp) v(xcals.bufn)
tran 0.5n 1.2u 0 1n
let out5 = v(outp5) - v(outn5)
let buffer5 = v(xcals.bufp) - v(xcals.bufn)
meas tran out_start find out5 at=19n
meas tran out_window find out5 at=177.25n
meas tran out_final find out5 at=1.15u
meas tran buffer_start find buffer5 at=19n
meas tran buffer_final find buffer5 at=1.15u
meas tran buffer_high max v(xcals.bufp) from=1.1u to=1.2u
* An overshoot counts as an error as much as a shortfall does.
let amp_settle_pct = 100 * (1 - abs(out_window - out_final)/abs(out_final - out_start))
let amp_step_mv = 1e3 * (out_final - out_start)
let buffer_gain = (buffer_final - buffer_start)/(out_final - out_start)
let buffer_high_v = buffer_high
print amp_settle_pct
print amp_step_mv
print buffer_gain
print buffer_high_v
delete all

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
print gbw_mhz
print amp_crossover_mhz
print hold_crossover_mhz
.endc
.end
