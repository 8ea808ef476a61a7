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
* CMCLK is buffered from a copy of the supply, and CMCLK_B is its inverse, as in the channel. The
* clock is scaled to the supply so that the ramp of run a never drives a gate above it.
.subckt bench_hold supply clocksupply outp outn clock
xdut inp inn outp outn bufp bufn vcm vcml cmclk cmclk_b supply 0 ota
xsp inn outp supply 0 supply 0 tgate wn=40 wp=70
xsn inp outn supply 0 supply 0 tgate wn=40 wp=70
xc0p sump inn bench_cap units=8
xc0n sumn inp bench_cap units=8
xrp sump vcml supply 0 supply 0 tgate wn=5 wp=1
xrn sumn vcml supply 0 supply 0 tgate wn=5 wp=1
xcomp bufp bufn 0 q qb supply 0 comparator
bphase phase 0 v=v(clocksupply)*v(clock)/{vdd}
xi1 phase phase_b clocksupply 0 bench_inverter
xi2 phase_b cmclk clocksupply 0 bench_inverter
xi3 cmclk cmclk_b clocksupply 0 bench_inverter
.ends

* CMCLK of the op-amp in the channel, high from s2 of each 500 ns frame until HOLD's feedback
* switches open, just after s3
vclock clock 0 pulse(0 {vdd} 5n 0.2n 0.2n 62.8n 500n)

* Run a: 1 us supply ramp from all nodes at zero
vramp supply_a 0 pwl(0 0 1u {vdd})
vramp_clock clocksupply_a 0 pwl(0 0 1u {vdd})
xa supply_a clocksupply_a outp_a outn_a clock bench_hold

* Run b: full supply with both bias gate lines in the zero-current state
vfull supply_b 0 {vdd}
vfull_clock clocksupply_b 0 {vdd}
xb supply_b clocksupply_b outp_b outn_b clock bench_hold
.ic v(xb.xdut.bp)={vdd} v(xb.xdut.bn)=0

.control
set num_threads=1
* KLU factors the matrix in less time than the default solver.
option klu
save v(outp_a) v(outn_a) v(xa.xdut.br) v(outp_b) v(outn_b) v(xb.xdut.br) i(vfull)
tran 10n 20u

* Sample once a frame, 5 ns before CMCLK rises
* The clocked op-amp repeats a pattern of levels and edge spikes every frame, so it has settled
* once that pattern stops changing. Each frame is sampled where the circuit has been still for
* 400 ns, and the voltage across RB stands for the bias current.
let common_a = (v(outp_a)+v(outn_a))/2
let common_b = (v(outp_b)+v(outn_b))/2
let bias_a = v(xa.xdut.br)
let bias_b = v(xb.xdut.br)
meas tran supply_b_current avg i(vfull) from=19u to=20u
meas tran ripple_high max common_b from=19u to=20u
meas tran ripple_low min common_b from=19u to=20u
meas tran ripple_mean avg common_b from=19u to=20u
let idle_ua = -supply_b_current*1e6
let common_ripple_pct = 100*(ripple_high - ripple_low)/ripple_mean
print idle_ua
print common_ripple_pct
linearize common_a common_b bias_a bias_b
let frames = 40
let last = (frames - 1) * 50
let common_a_final = common_a[last]
let common_b_final = common_b[last]
let bias_a_final = bias_a[last]
let bias_b_final = bias_b[last]

* Find the last sample outside a band of 1 percent of each final value
let last_a = 0
let last_b = 0
let frame = 0
while frame < frames
  let k = frame * 50
  let outside_a = (abs(common_a[k]-common_a_final) gt 0.01*common_a_final) + (abs(bias_a[k]-bias_a_final) gt 0.01*bias_a_final)
  let outside_b = (abs(common_b[k]-common_b_final) gt 0.01*common_b_final) + (abs(bias_b[k]-bias_b_final) gt 0.01*bias_b_final)
  if outside_a > 0
    let last_a = time[k]
  end
  if outside_b > 0
    let last_b = time[k]
  end
  let frame = frame + 1
end

* Count run a from 90 percent of the supply ramp, run b from zero, each up to the next sample
let settle_a_us = (last_a + 0.5u - 0.9u)*1e6
let settle_b_us = (last_b + 0.5u)*1e6
let settle_us = max(settle_a_us, settle_b_us)
print common_a_final common_b_final bias_a_final bias_b_final
print settle_a_us settle_b_us
print settle_us
.endc
.end
