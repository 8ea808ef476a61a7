Op-amp bias and common-mode start-up

* Kit inverter for the clock buffers
.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Kit MIM capacitor in 375 fF units
.subckt bench_cap top bottom units=1
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 mf={units} m={units}
.ends

* Op-amp in HOLD with C0 to VCML and its comparator load, with the sampler's own gates
* CMFB clocks are buffered from a copy of the supply. The clock phases are scaled to the supply so
* that the ramp of run a never drives a gate above it.
.subckt bench_hold supply clocksupply outp outn clock1 clock2
xdut inp inn outp outn bufp bufn vcm vcml cmclk cmclk_b supply 0 ota
xsp inn outp supply 0 supply 0 tgate wn=40 wp=70
xsn inp outn supply 0 supply 0 tgate wn=40 wp=70
xc0p sump inn bench_cap units=8
xc0n sumn inp bench_cap units=8
xrp sump vcml supply 0 supply 0 tgate wn=5 wp=1
xrn sumn vcml supply 0 supply 0 tgate wn=5 wp=1
xcomp bufp bufn 0 q qb supply 0 comparator
bphase1 phase1 0 v=v(clocksupply)*v(clock1)/{vdd}
bphase2 phase2 0 v=v(clocksupply)*v(clock2)/{vdd}
xi1 phase1 phase1b clocksupply 0 bench_inverter
xi2 phase1b cmclk clocksupply 0 bench_inverter
xi3 phase2 phase2b clocksupply 0 bench_inverter
xi4 phase2b cmclk_b clocksupply 0 bench_inverter
.ends

* Non-overlapping 2 MHz CMFB clocks
vclock1 clock1 0 pulse(0 {vdd} 5n 1n 1n 238n 500n)
vclock2 clock2 0 pulse(0 {vdd} 255n 1n 1n 238n 500n)

* Run a: 1 us supply ramp from all nodes at zero
vramp supply_a 0 pwl(0 0 1u {vdd})
vramp_clock clocksupply_a 0 pwl(0 0 1u {vdd})
xa supply_a clocksupply_a outp_a outn_a clock1 clock2 bench_hold

* Run b: full supply with both bias gate lines in the zero-current state
vfull supply_b 0 {vdd}
vfull_clock clocksupply_b 0 {vdd}
xb supply_b clocksupply_b outp_b outn_b clock1 clock2 bench_hold
.ic v(xb.xdut.bp)={vdd} v(xb.xdut.bn)=0

.control
set num_threads=1
save v(outp_a) v(outn_a) v(xa.xdut.br) v(outp_b) v(outn_b) v(xb.xdut.br) i(vfull)
tran 10n 20u

* Take final values over the last microsecond
* The voltage across RB stands for the bias current.
let common_a = (v(outp_a)+v(outn_a))/2
let common_b = (v(outp_b)+v(outn_b))/2
let bias_a = v(xa.xdut.br)
let bias_b = v(xb.xdut.br)
meas tran common_a_final avg common_a from=19u to=20u
meas tran common_b_final avg common_b from=19u to=20u
meas tran bias_a_final avg bias_a from=19u to=20u
meas tran bias_b_final avg bias_b from=19u to=20u
meas tran supply_b_current avg i(vfull) from=19u to=20u

* Find the last instant outside a band of 1 percent of each final value
let outside_a = (abs(common_a-common_a_final) gt 0.01*common_a_final) + (abs(bias_a-bias_a_final) gt 0.01*bias_a_final)
let outside_b = (abs(common_b-common_b_final) gt 0.01*common_b_final) + (abs(bias_b-bias_b_final) gt 0.01*bias_b_final)
let last_a = vecmax(time*(outside_a gt 0))
let last_b = vecmax(time*(outside_b gt 0))

* Count run a from 90 percent of the supply ramp, run b from zero
let settle_a_us = (last_a-0.9u)*1e6
let settle_b_us = last_b*1e6
let settle_us = max(settle_a_us, settle_b_us)
let idle_ua = -supply_b_current*1e6
print settle_a_us settle_b_us
print settle_us
print idle_ua
.endc
.end
