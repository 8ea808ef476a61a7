Op-amp settling in AMP, calibration configuration closed

.include benches/opamp_loads.spice

vdd vdd 0 {vdd}

* Calibration AMP closed
* A 88 mV step on C1 moves each output by about 0.18 V, the largest swing of frame B.
xcals inp inn outp outn vcm vcml vdd 0 bench_opamp clock=0
xfa outp inn vcml vdd 0 bench_amp feedback=1 step=44m
xfb outn inp vcml vdd 0 bench_amp feedback=1 step=-44m
* DC paths from each output to the opposite input
* They hold 1 Gohm for the operating point, as in opamp_ac, and 1 Tohm from 5 ns on, so their
* current does not move C2c's charge within the run. No current flows in them at the operating
* point, so the change itself moves nothing. Plain 1 Tohm resistors reached the operating point
* only by true gmin or source stepping at 18 of the 27 supply and temperature points.
bda outp inn i = (v(outp) - v(inn)) * (1e-9 - (1e-9 - 1e-12) * u(time - 5n))
bdb outn inp i = (v(outn) - v(inp)) * (1e-9 - (1e-9 - 1e-12) * u(time - 5n))

* Settled CMFB control nodes
xsa xcals.xdut.v1p xcals.xdut.v1n xcals.xdut.vref1 xcals.xdut.vbp1 xcals.xdut.cmc1s bench_settle
xsb outp outn vcm xcals.xdut.vbp2 xcals.xdut.cmc2s bench_settle

* Start the operating point near the common mode
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}

.control
set num_threads=1
* The default solver: with KLU, Newton took about 40 iterations a time point at ss, 1.98 V and 0 C.

* Settle the AMP step
* The window closes 156.25 ns after the step, as AMP does in the channel.
save v(outp) v(outn) v(xcals.bufp) v(xcals.bufn) v(vdd)
tran 0.5n 1.2u 0 1n
let out = v(outp) - v(outn)
let buffer = v(xcals.bufp) - v(xcals.bufn)
meas tran out_start find out at=19n
meas tran out_window find out at=177.25n
meas tran out_final find out at=1.15u
meas tran buffer_start find buffer at=19n
meas tran buffer_final find buffer at=1.15u
meas tran buffer_high max v(xcals.bufp) from=1.1u to=1.2u

* Take both follower outputs' headroom to each rail, one moving up and one down
meas tran p_max max v(xcals.bufp) from=1.1u to=1.2u
meas tran n_max max v(xcals.bufn) from=1.1u to=1.2u
meas tran p_min min v(xcals.bufp) from=1.1u to=1.2u
meas tran n_min min v(xcals.bufn) from=1.1u to=1.2u
* An overshoot counts as an error as much as a shortfall does.
let amp_settle_pct = 100 * (1 - abs(out_window - out_final)/abs(out_final - out_start))
let amp_step_mv = 1e3 * (out_final - out_start)
let buffer_gain = (buffer_final - buffer_start)/(out_final - out_start)
let buffer_high_v = buffer_high
print amp_settle_pct
print amp_step_mv
print buffer_gain
print buffer_high_v
let buffer_headroom_high_mv = (v(vdd)[0] - max(p_max, n_max)) * 1e3
let buffer_headroom_low_mv = min(p_min, n_min) * 1e3
print buffer_headroom_high_mv
print buffer_headroom_low_mv
.endc
.end
