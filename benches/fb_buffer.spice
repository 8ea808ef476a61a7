Feedback buffer swing into the coil's loop, gain, rest current and stability

vdd vdd 0 {vdd}
vcml vcml 0 {vdd/4}
vfbon fbon 0 1
bfb fb 0 v = {vdd} * v(fbon)

* Drive the inputs from the op-amp's output common mode through 1 kohm
vcm cm 0 {vdd/2}
vdiff diff 0 dc 0 ac 1
binp inp_s 0 v = v(cm) + v(diff)/2
binn inn_s 0 v = v(cm) - v(diff)/2
rinp inp_s inp 1k
rinn inn_s inn 1k

* Load with R_fb, the coil's resistance and 2 pF a side, as in the channel
xdut inp inn fb vcml outp outn vdd 0 fb_buffer
xrfb_p outp coil_p 0 sky130_fd_pr__res_high_po w=5.73 l=5.55
xrfb_n outn coil_n 0 sky130_fd_pr__res_high_po w=5.73 l=5.55
vsense coil_p coil_s 0
rcoil coil_s coil_n 40
xcload_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcload_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.control
set num_threads=1

* Take the rest current from a transient
save i(vdd)
tran 2n 2u
meas tran rest avg i(vdd) from=1.5u to=2u
let iq_ua = -rest * 1e6
print iq_ua

* Sweep the input across full scale both ways
save v(outp) v(outn) v(vcml) i(vsense) v(vdd)
dc vdiff -0.6 0.6 5m
let current = i(vsense)
let vout = v(outp) - v(outn)
meas dc gain_low find vout at=-0.05
meas dc gain_high find vout at=0.05
let gain = (gain_high - gain_low) / 0.1
print gain

* Take the secant gain over the first frame of a full-scale step, about 0.25 V at the input
meas dc step_low find vout at=0
meas dc step_high find vout at=0.25
let gain_step = (step_high - step_low) / 0.25
print gain_step
meas dc source_ma find current at=0.6
meas dc sink_ma find current at=-0.6
let full_scale_ma = min(abs(source_ma), abs(sink_ma)) * 1e3
print full_scale_ma

* Take each output's distance to its rails where the loop carries 0.5 mA either way
meas dc at_source when current=0.5m rise=1
meas dc at_sink when current=-0.5m rise=1
meas dc p_high find v(outp) at=at_source
meas dc n_low find v(outn) at=at_source
meas dc p_low find v(outp) at=at_sink
meas dc n_high find v(outn) at=at_sink
let headroom_high_mv = (v(vdd)[0] - max(p_high, n_high)) * 1e3
let headroom_low_mv = min(n_low, p_low) * 1e3
print headroom_high_mv
print headroom_low_mv

* Check the outputs on VCML while FB is low, with the inputs 0.4 V apart either way
alter vfbon dc=0
dc vdiff -0.4 0.4 0.4
let follow = max(abs(v(outp) - v(vcml)), abs(v(outn) - v(vcml)))
let follow_mv = vecmax(follow) * 1e3
print follow_mv
alter vfbon dc=1

* Take the closed-loop peaking at rest and at full scale
* A half with no peaking over its DC gain has a phase margin above about 65 degrees.
save v(outp) v(outn) v(diff)
ac dec 20 1k 1g
let response = db((v(outp) - v(outn)) / v(diff))
let peak_rest = vecmax(response) - response[0]
set peak_rest = "$&peak_rest"
alter vdiff dc=0.4
ac dec 20 1k 1g
let response = db((v(outp) - v(outn)) / v(diff))
let peak_full = vecmax(response) - response[0]
let peaking_db = max($peak_rest, peak_full)
print peaking_db
.endc
.end
