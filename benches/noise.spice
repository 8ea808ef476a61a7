Detector noise estimate from .noise, one run for each phase that freezes noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
* the switched detector is estimated here. Each phase that leaves noise on a capacitor gets its own
* .noise run with the switches held in that phase, integrated over the whole band and referred to
* the channel input.

.include spice/sampler.spice

vdd vdd 0 {vdd}

* Phase levels, set to 0 or 1 for each run
vhold hold_on 0 0
vrst rst_on 0 0
vamp amp_on 0 0
vsmp smp_on 0 0
vcmc cmc_on 0 0
bhold hold_s 0 v = {vdd} * v(hold_on)
brst rst_s 0 v = {vdd} * v(rst_on)
bamp amp_s 0 v = {vdd} * v(amp_on)
bsmp smp_s 0 v = {vdd} * v(smp_on)
bcmc cmc_s 0 v = {vdd} * v(cmc_on)
vpol pol_on 0 0
vce ce_on 0 1
vfb fb_on 0 0
bpol pol_s 0 v = {vdd} * v(pol_on)
bce ce_s 0 v = {vdd} * v(ce_on)
bfb fb_s 0 v = {vdd} * v(fb_on)
vstb stb_s 0 0

* Buffer the phases as the channel does
xbhold hold_s 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbrst rst_s 0 0 vdd vdd rst2 sky130_fd_sc_hd__buf_2
xbamp amp_s 0 0 vdd vdd amp sky130_fd_sc_hd__buf_2
xbpol pol_s 0 0 vdd vdd pol sky130_fd_sc_hd__buf_2
xbstb stb_s 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbce ce_s 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xbfb fb_s 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
xbcmc cmc_s 0 0 vdd vdd cmclk sky130_fd_sc_hd__buf_2
xicmc cmclk 0 0 vdd vdd cmclk_b sky130_fd_sc_hd__inv_2
xbsmp smp_s 0 0 vdd vdd smpl sky130_fd_sc_hd__buf_4
xismp smpl 0 0 vdd vdd smpl_b sky130_fd_sc_hd__inv_2

* Coil behind its 40 ohm, loaded by R_fb and the feedback buffer as in the channel
vcoil coil_a coil_b dc 0 ac 1
rcoil_p coil_a coil_p 20
rcoil_n coil_b coil_n 20
xrfb_p vout_p coil_p 0 sky130_fd_pr__res_high_po w=5.73 l=5.55
xrfb_n vout_n coil_n 0 sky130_fd_pr__res_high_po w=5.73 l=5.55
xfbbuf out_p out_n fb vcml vout_p vout_n vdd 0 fb_buffer

* Detector, with a probe in series with each op-amp input
* The op-amp keeps the bench's own clock for each phase; the sampler's gated copy is unused.
xsampler coil_p coil_n smpl smpl_b hold amp pol rst2 ce fb cmclk sum_p sum_n out_p out_n ock ock_b vcml vdd 0
+ sampler
vprobe_p in_p sum_p dc 0 ac 0
vprobe_n in_n sum_n dc 0 ac 0
xota in_p in_n out_p out_n buf_p buf_n vcm vcml cmclk cmclk_b vdd 0 ota
xcomp buf_p buf_n strobe comp comp_b vdd 0 comparator

* Fix the DC level of every capacitive node
* Noiseless 1 Gohm paths, from each op-amp output to the opposite input and from each floating
* plate to VCML, set the operating point of every run and add nothing above a few hertz.
rdc_p out_n sum_p 1e9 noisy=0
rdc_n out_p sum_n 1e9 noisy=0
rdc_vgp xsampler.vgp vcml 1e9 noisy=0
rdc_vgn xsampler.vgn vcml 1e9 noisy=0
rdc_xp xsampler.xp vcml 1e9 noisy=0
rdc_xn xsampler.xn vcml 1e9 noisy=0
rdc_yp xsampler.yp vcml 1e9 noisy=0
rdc_yn xsampler.yn vcml 1e9 noisy=0
rdc_c2p xsampler.c2p vcml 1e9 noisy=0
rdc_c2n xsampler.c2n vcml 1e9 noisy=0
rdc_i2p xsampler.i2p vcml 1e9 noisy=0
rdc_i2n xsampler.i2n vcml 1e9 noisy=0

* Start the common-mode feedback at its settled charge
* The op-amp's switched-capacitor sense nodes have no DC path. Each is tied through 1 Gohm to
* the level that its capacitors settle to.
bsettle1 settled1 0 v = (v(xota.v1p) + v(xota.v1n))/2 - v(xota.vref1) + v(xota.vbp1)
rsettle1 settled1 xota.cmc1s 1e9 noisy=0
bsettle2 settled2 0 v = (v(out_p) + v(out_n))/2 - v(vcm) + v(xota.vbp2)
rsettle2 settled2 xota.cmc2s 1e9 noisy=0
.nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(sum_p)={vdd/2} v(sum_n)={vdd/2}

* Differential voltages that each phase freezes
bc1 c1_diff 0 v = v(xsampler.xp) - v(xsampler.yp) - v(xsampler.xn) + v(xsampler.yn)
bc0 c0_diff 0 v = v(xsampler.vgp) - v(sum_p) - v(xsampler.vgn) + v(sum_n)
bc2c c2c_diff 0 v = v(xsampler.c2p) - v(out_n) - v(xsampler.c2n) + v(out_p)
bout out_diff 0 v = v(out_p) - v(out_n)
bbuf buf_diff 0 v = v(buf_p) - v(buf_n)

* Comparator at the start of evaluation
* A second comparator has its clock high and both latch outputs held at VDD, so its input pair
* carries the tail current into the held nodes. The difference of those currents is its output.
vcin_p cin_p cin_n dc 0 ac 1
vcin_n cin_n 0 {vdd/2}
vclk_on clk_on 0 {vdd}
xcnoise cin_p cin_n clk_on cq cqb vdd 0 comparator
vheld_a xcnoise.xa 0 {vdd}
vheld_b xcnoise.xb 0 {vdd}
bcmp cmp_diff 0 v = i(vheld_a) - i(vheld_b)

* Comparator integration time
* A third comparator is strobed once. The time from the clock edge until one latch output has
* fallen by a PMOS threshold sets the bandwidth over which the input pair's noise is integrated.
vtp_p tin_p 0 {vdd/2 + 0.5m}
vtp_n tin_n 0 {vdd/2}
vclk_t clk_t0 0 pulse 0 {vdd} 1n 0.1n 0.1n 20n 40n
xbclk_t clk_t0 0 0 vdd vdd clk_t sky130_fd_sc_hd__buf_2
xctime tin_p tin_n clk_t tq tqb vdd 0 comparator

.control
set num_threads=1
save v(clk_t) v(xctime.xa) v(vdd)

* Measure the comparator's integration time
tran 10p 6n
let clock_level = v(clk_t) - 0.5 * v(vdd)
let latch_level = v(xctime.xa) - v(vdd) + 0.4
meas tran clock_edge when clock_level=0 rise=1
meas tran latch_fall when latch_level=0 fall=1
let band_edge = 0.5 / (latch_fall - clock_edge)
set band_edge = $&band_edge

* Clear the save list, which would stop every noise run
delete all

* Track C1 through the coil and both switches
alter vsmp dc=1
noise v(c1_diff) vcoil dec 10 1k 100G
let track = onoise_total
set track = $&track

* Store the op-amp offset on C0, frame A with the C2c reset
alter vsmp dc=0
alter vhold dc=1
alter vrst dc=1
alter vcmc dc=1
noise v(c0_diff) vcoil dec 10 1k 100G
let hold_a = onoise_total
set hold_a = $&hold_a
noise v(c2c_diff) vcoil dec 10 1k 100G
let reset = onoise_total
set reset = $&reset

* Store it again in frame B, without the reset
alter vrst dc=0
noise v(c0_diff) vcoil dec 10 1k 100G
let hold_b = onoise_total
set hold_b = $&hold_b

* Move C1 into C2c
alter vhold dc=0
alter vcmc dc=0
alter vamp dc=1
noise v(out_diff) vcoil dec 10 1k 100G
let amp = onoise_total
set amp = $&amp

* Read frame B's AMP at the buffer outputs, over the comparator's band
noise v(buf_diff) vcoil dec 10 1k $band_edge
let amp_buffer = onoise_total
set amp_buffer = $&amp_buffer

* Find the noise gain of the op-amp input in AMP
alter vprobe_p acmag=0.5
alter vprobe_n acmag=0.5
alter vprobe_n acphase=180
alter vcoil acmag=0
save v(out_p) v(out_n)
ac lin 1 10k 10k
let noise_gain = abs(v(out_p) - v(out_n))
set noise_gain = $&noise_gain
delete all

* Integrate the comparator's input noise up to its band edge
noise v(cmp_diff) vcin_p dec 20 1k $band_edge
let comp = inoise_total
set comp = $&comp

* Refer every term to the channel input
* A pair samples C1 twice, stores C0 twice and runs AMP twice, and resets C2c once. The error that
* frame B leaves on C0 reaches the output with the AMP noise gain, the one from frame A with one
* less, because C1 keeps its share of that error when AMP A ends. Frame A's AMP noise is frozen in
* C2c at the op-amp outputs. Frame B's reaches the comparator through the buffer, which adds its own
* noise within the comparator's band.
let gain = 4
let ng = $noise_gain
let noise_c1_uv = sqrt(2) * $track * 1e6
let noise_hold_uv = sqrt(($hold_a * (ng - 1) / gain)^2 + ($hold_b * ng / gain)^2) * 1e6
let noise_reset_uv = $reset / gain * 1e6
let noise_amp_uv = sqrt($amp^2 + $amp_buffer^2) / gain * 1e6
let noise_comp_uv = $comp / gain * 1e6
let noise_uv = sqrt(noise_c1_uv^2 + noise_hold_uv^2 + noise_reset_uv^2 + noise_amp_uv^2 + noise_comp_uv^2)
print noise_c1_uv
print noise_hold_uv
print noise_reset_uv
print noise_amp_uv
print noise_comp_uv
print noise_uv

* Sense: C1 tracked once at the tap, then moved into C2 with its coil plates on the coil
* With FB high, POL high and CE low, and the op-amp's compensation in as OCK holds it in sensing,
* AMP leaves on C2 the op-amp's noise and the coil's second sample together. The integrator moves its output by C1/C2 = 1/2 of the sample, so that noise
* is referred to the coil at twice its size. No HOLD term is left, because C0 keeps the offset
* that the last HOLD before sensing stored.
alter vce dc=0
alter vfb dc=1
alter vpol dc=1
alter vcmc dc=1
alter vcoil acmag=1
alter vprobe_p acmag=0
alter vprobe_n acmag=0
noise v(out_diff) vcoil dec 10 1k 100G
let sense_amp = onoise_total
let noise_sense_track_uv = $track * 1e6
let noise_sense_amp_uv = sense_amp * 2 * 1e6
let noise_sense_uv = sqrt(noise_sense_track_uv^2 + noise_sense_amp_uv^2)
print noise_sense_track_uv
print noise_sense_amp_uv
print noise_sense_uv
.endc
.end
