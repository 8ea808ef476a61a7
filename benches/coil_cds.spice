Coil IR drop left in the integrator's sample after the coil's correlated double sampling

.include spice/sampler.spice

vdd vdd 0 {vdd}

* Phases of the channel in sensing
* The first frame has FB low, so HOLD stores the op-amp's offset on C0 and C2 is emptied. FB rises
* at mid-s7, as the logic raises it, and three frames of sensing follow with POL high.
vhold hold_s 0 pulse 0 {vdd} 93.75n 0.5n 0.5n 93.25n 500n
vamp amp_s 0 pulse 0 {vdd} 218.75n 0.5n 0.5n 155.75n 500n
vcmc cmc_s 0 pulse 0 {vdd} 125n 0.5n 0.5n 93.25n 500n
vsmp smp_s 0 pulse 0 {vdd} 406.25n 0.5n 0.5n 98.25n 500n
vfb fb_s 0 pwl 0 0 468.75n 0 469.25n {vdd}
vpol pol_s 0 {vdd}
vrst rst_s 0 0
vce ce_s 0 0
vstb stb_s 0 0

* Buffer the phases as the channel does
xbhold hold_s 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbamp amp_s 0 0 vdd vdd amp sky130_fd_sc_hd__buf_2
xbcmc cmc_s 0 0 vdd vdd cmclk sky130_fd_sc_hd__buf_2
xbfb fb_s 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
xbpol pol_s 0 0 vdd vdd pol sky130_fd_sc_hd__buf_2
xbrst rst_s 0 0 vdd vdd rst2 sky130_fd_sc_hd__buf_2
xbce ce_s 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xbstb stb_s 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbsmp smp_s 0 0 vdd vdd smpl sky130_fd_sc_hd__buf_4
xismp smpl 0 0 vdd vdd smpl_b sky130_fd_sc_hd__inv_2

* Coil with a steady voltage and no ring, driven through R_fb by the feedback buffer
* The steady voltage stands for the coil current's IR drop. Its first run holds 20 mV, the largest
* that full scale gives, and its second none, so their difference is the IR drop's own share.
vir coil_a coil_b dc 20m
rcoil_p coil_a coil_p 20
rcoil_n coil_b coil_n 20
xrfb_p vout_p coil_p 0 sky130_fd_pr__res_high_po w=5.73 l=5.55
xrfb_n vout_n coil_n 0 sky130_fd_pr__res_high_po w=5.73 l=5.55

* Detector and feedback buffer
xsampler coil_p coil_n smpl smpl_b hold amp pol rst2 ce fb cmclk sum_p sum_n out_p out_n ock ock_b vcml vdd 0
+ sampler
xota sum_p sum_n out_p out_n buf_p buf_n vcm vcml ock ock_b vdd 0 ota
xcomp buf_p buf_n strobe comp comp_b vdd 0 comparator
xfbbuf out_p out_n fb vcml vout_p vout_n vdd 0 fb_buffer

* Start the common-mode feedback at its settled charge
bsettle1 settled1 0 v = (v(xota.v1p) + v(xota.v1n))/2 - v(xota.vref1) + v(xota.vbp1)
rsettle1 settled1 xota.cmc1s 1e9
bsettle2 settled2 0 v = (v(out_p) + v(out_n))/2 - v(vcm) + v(xota.vbp2)
rsettle2 settled2 xota.cmc2s 1e9

* Give the floating plates a DC path
* 1 Gohm to VCML sets the operating point and moves a held plate by under 0.1 mV in this run.
rdc_xp xsampler.xp vcml 1e9
rdc_xn xsampler.xn vcml 1e9
rdc_yp xsampler.yp vcml 1e9
rdc_yn xsampler.yn vcml 1e9
rdc_c2p xsampler.c2p vcml 1e9
rdc_c2n xsampler.c2n vcml 1e9
rdc_i2p xsampler.i2p vcml 1e9
rdc_i2n xsampler.i2n vcml 1e9
.nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(sum_p)={vdd/2} v(sum_n)={vdd/2}

.control
set num_threads=1
option klu
save v(out_p) v(out_n)

* Take the integrator's output after each sensing frame's AMP, with and without the IR drop
foreach level 20m 0
  alter vir dc=$level
  tran 5n 2u 0 5n
  let out = v(out_p) - v(out_n)
  meas tran frame1 find out at=937.5n
  meas tran frame2 find out at=1437.5n
  meas tran frame3 find out at=1937.5n
  let drift = (frame3 - frame1) / 2
  set drift_$level = "$&drift"
end

* Refer the IR drop's move a frame to the coil, through C1/C2 = 1/2, against the 20 mV
let residual = ($drift_20m - $drift_0) * 2
let cds_residual_pct = abs(residual) / 20m * 100
let residual_mv = residual * 1000
print residual_mv
print cds_residual_pct
.endc
.end
