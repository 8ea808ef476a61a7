Detector offset by successive approximation in one transient

.include spice/sampler.spice

.param s_first = 8m
.param level_a = 0.1

vdd vdd 0 {vdd}

* Phases of the channel
* Time 0 lies 150 ns into a frame B, inside HOLD, so the operating point has the op-amp at unity
* feedback. The first frame A starts at 350 ns.
vhold hold_s 0 pulse {vdd} 0 37.5n 0.5n 0.5n 405.75n 500n
vrst rst_s 0 pulse 0 {vdd} 443.75n 0.5n 0.5n 93.25n 1000n
vamp amp_s 0 pulse 0 {vdd} 68.75n 0.5n 0.5n 155.75n 500n
vpol pol_s 0 pulse {vdd} 0 412.5n 0.5n 0.5n 499.5n 1000n
vstb stb_s 0 pulse 0 {vdd} 225n 0.5n 0.5n 62n 1000n
vsmp smp_s 0 pulse 0 {vdd} 256.25n 0.5n 0.5n 103.25n 500n
vcmc cmc_s 0 pulse {vdd} 0 68.75n 0.5n 0.5n 405.75n 500n
vce ce_s 0 {vdd}
vfb fb 0 0

* Buffer the phases as the channel does
xbhold hold_s 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbrst rst_s 0 0 vdd vdd rst2 sky130_fd_sc_hd__buf_2
xbamp amp_s 0 0 vdd vdd amp sky130_fd_sc_hd__buf_2
xbpol pol_s 0 0 vdd vdd pol sky130_fd_sc_hd__buf_2
xbstb stb_s 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbce ce_s 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xbcmc cmc_s 0 0 vdd vdd cmclk sky130_fd_sc_hd__buf_2
xbsmp smp_s 0 0 vdd vdd smpl sky130_fd_sc_hd__buf_4
xismp smpl 0 0 vdd vdd smpl_b sky130_fd_sc_hd__inv_2

* Coil levels
* Frame A holds level_a and frame B level_a plus the search's step. The level changes only while
* the envelope is zero, and the envelope spans the sample with 5 ns edges.
venv env 0 pulse 0 1 290n 5n 5n 210n 500n
vsel sel 0 pulse 0 1 650n 5n 5n 495n 1000n
bcoil coil_a coil_b v = v(env) * ({level_a} + v(sel) * v(diff))
rcoil_p coil_a coil_p 20
rcoil_n coil_b coil_n 20
xrfb_p coil_p vcml 0 sky130_fd_pr__res_high_po w=0.35 l=19.8
xrfb_n coil_n vcml 0 sky130_fd_pr__res_high_po w=0.35 l=19.8

* Detector
* The sampler ends the op-amp's clock with its HOLD switches, as in the channel.
xsampler coil_p coil_n smpl smpl_b hold amp pol rst2 ce fb cmclk sum_p sum_n out_p out_n ock ock_b vcml vdd 0
+ sampler
xota sum_p sum_n out_p out_n buf_p buf_n vcm vcml ock ock_b vdd 0 ota
xcomp buf_p buf_n strobe comp comp_b vdd 0 comparator
xload comp 0 0 vdd vdd comp_l sky130_fd_sc_hd__buf_1

* Start the common-mode feedback at its settled charge
* The op-amp's switched-capacitor sense nodes have no DC path. Each is tied through 1 Gohm to
* the level that its capacitors settle to, which fixes the operating point and fades in transient.
bsettle1 settled1 0 v = (v(xota.v1p) + v(xota.v1n))/2 - v(xota.vref1) + v(xota.vbp1)
rsettle1 settled1 xota.cmc1s 1e9
bsettle2 settled2 0 v = (v(out_p) + v(out_n))/2 - v(vcm) + v(xota.vbp2)
rsettle2 settled2 xota.cmc2s 1e9

* Give the floating plates a DC path
* C1, C2 and C2c float at time 0. A 1 Gohm path from each to VCML lets the operating point
* converge, so the first strobe starts from a settled latch, and it moves a held plate by under
* 0.1 mV over a whole run.
rdc_xp xsampler.xp vcml 1e9
rdc_xn xsampler.xn vcml 1e9
rdc_yp xsampler.yp vcml 1e9
rdc_yn xsampler.yn vcml 1e9
rdc_c2p xsampler.c2p vcml 1e9
rdc_c2n xsampler.c2n vcml 1e9
rdc_i2p xsampler.i2p vcml 1e9
rdc_i2n xsampler.i2n vcml 1e9
.nodeset v(out_p)={vdd/2} v(out_n)={vdd/2} v(sum_p)={vdd/2} v(sum_n)={vdd/2}
.nodeset v(xcomp.xa)={vdd} v(xcomp.xb)={vdd} v(xcomp.dp)={vdd} v(xcomp.dn)={vdd} v(comp)=0 v(comp_b)={vdd}

* Successive approximation
* COMP is read early in s7 of frame B. A 1 lowers the next frame B step, a 0 raises it, and the
* step halves with each decision. Five decisions from 8 mV cover +-15.5 mV and leave the
* threshold within 0.5 mV of the result, which adds under 0.3 mV rms to each sample. Master and
* slave holds keep the update free of a loop. Both holds switch on edges that the phases already
* have (the coil envelope's rise and HOLD's), so they add few time points.
* The first decision is taken in the second whole frame pair, because the decision of the first
* pair after the operating point can be wrong, and a wrong first decision hides a negative
* threshold. With the search held, COMP's input in the second pair lies within 0.3 mV of its
* later value at tt, ss_cold and ff_hot, under 0.1 mV referred to the coil.
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15
vupd upd 0 pulse 0 1 290n 0.5n 0.5n 5n 1000n
vcpy cpy 0 pulse 0 1 443.75n 0.5n 0.5n 5n 1000n
bnext next 0 v = v(diff) - (2*u(v(comp) - {vdd/2}) - 1) * {s_first}
+ * u(time - 1820n) * pow(0.5, floor((time - 1820n)/1u))
smaster next master upd 0 hold_switch
cmaster master 0 1p
emaster master_buf 0 master 0 1
sslave master_buf diff cpy 0 hold_switch
cslave diff 0 1p
rmaster master 0 1e12
rslave diff 0 1e12

* Loosen the truncation-error tolerance to fit the run budget
* The found threshold moved by under 0.001 mV against the default in trial runs.
.options trtol=10

.control
set num_threads=1
* KLU factors the matrix in less time; a trial run found the same threshold to 1 uV.
option klu
* The last decision is in the master hold until the slave copies it in the next HOLD.
* Steps of up to 10 ns between the phases' edges found the same thresholds as 5 ns steps at
* tt, ss_cold and ff_hot, in 8 to 11 % less time.
save v(master)
tran 5n 6.36u 0 10n
meas tran final_diff find v(master) at=6.35u
let offset_mv = final_diff * 1000
print offset_mv
.endc
.end
