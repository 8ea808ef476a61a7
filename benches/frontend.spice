Wire edge, coil ring, C1 tracking and hold for the channel model

.include spice/sampler.spice
.include benches/mi_head.spice

vdd vdd 0 {vdd}
vdd_drv vdd_drv 0 {vdd_drv}

* FIRE through the channel's buffer
* The delay line's first stage, about 2 fF of gate, shares the net with the wire driver.
vfire fire_l 0 pulse 0 {vdd} 10n 100p 100p 62.3n 500n
xbfire fire_l 0 0 vdd vdd fire sky130_fd_sc_hd__buf_8
cfire_line fire 0 2f

* Wire driver and head
xdriver fire wire vdd vdd_drv 0 wire_driver
vwire wire wire_head 0
xhead wire_head coil_p coil_n field 0 mi_head
vfield field 0 10

* Load the coil as the channel does
* With FB low the feedback buffer holds both ends of R_fb at VCML, so the ring sees R_loop.
vcml vcml 0 {vdd/4}
xfbbuf out_p out_n fb vcml vout_p vout_n vdd 0 fb_buffer
xrfb_p vout_p coil_p 0 sky130_fd_pr__res_high_po w=5.73 l=5.55
xrfb_n vout_n coil_n 0 sky130_fd_pr__res_high_po w=5.73 l=5.55

* Measure one R_fb on its own
vrtest rtest_a 0 1
xrtest rtest_a rtest_b 0 sky130_fd_pr__res_high_po w=5.73 l=5.55
vrsense rtest_b 0 0

* Sampler through one frame
* C1 tracks the coil until SMPL falls 8 ns after FIRE, past the ring's first peak, and its coil
* side opens when HOLD rises at mid-s1, as in the channel. The op-amp is left out: AMP never
* comes, and the summing nodes and outputs sit at their settled levels behind resistors.
vsmp smp_s 0 pwl 0 {vdd} 18n {vdd} 18.1n 0
xbsmp smp_s 0 0 vdd vdd smpl sky130_fd_sc_hd__buf_4
xismp smpl 0 0 vdd vdd smpl_b sky130_fd_sc_hd__inv_2
vhold hold_s 0 pwl 0 0 103.75n 0 103.85n {vdd}
xbhold hold_s 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
vamp amp 0 0
vpol pol 0 0
vrst2 rst2 0 0
vce ce 0 {vdd}
vfb fb 0 0
vcmclk cmclk 0 0
rsum_p sum_p vcml 10k
rsum_n sum_n vcml 10k
vout out 0 {vdd/2}
rout_p out_p out 10k
rout_n out_n out 10k
xsampler coil_p coil_n smpl smpl_b hold amp pol rst2 ce fb cmclk sum_p sum_n out_p out_n ock ock_b vcml vdd 0
+ sampler

* Give the floating plates a DC path
* C1 floats on both plates once HOLD opens its coil side, and the feedback capacitors' switched
* plates float too, which stalls the time step. 1 Gohm to VCML moves a held plate by under 10 uV
* in this run.
rdc_xp xsampler.xp vcml 1e9
rdc_xn xsampler.xn vcml 1e9
rdc_yp xsampler.yp vcml 1e9
rdc_yn xsampler.yn vcml 1e9
rdc_c2p xsampler.c2p vcml 1e9
rdc_c2n xsampler.c2n vcml 1e9
rdc_i2p xsampler.i2p vcml 1e9
rdc_i2n xsampler.i2n vcml 1e9

.control
set num_threads=1
save v(fire) v(smpl) v(hold) i(vwire) v(xhead.res_b) v(coil_p) v(coil_n) v(xsampler.xp) v(xsampler.yp) v(xsampler.xn)
+ v(xsampler.yn) i(vrsense)
tran 10p 140n 0 10p
set wr_singlescale
set wr_vecnames
wrdata frontend.txt v(fire) v(smpl) v(hold) i(vwire) v(xhead.res_b) v(coil_p) v(coil_n) v(xsampler.xp) v(xsampler.yp)
+ v(xsampler.xn) v(xsampler.yn)
let r_fb_ohm = 1 / i(vrsense)[0]
echo "r_fb_ohm = $&r_fb_ohm"
.endc
.end
