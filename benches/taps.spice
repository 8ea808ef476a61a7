Tap steps of the delay line through the MUX and SMPL gate

.include spice/delay_line.spice

* Supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
cibias ibias 0 50f

* Drive FIRE and SW from kit buffers, as the logic does
* Each slot ends once its own tap has risen, which keeps the run short. FIRE stays high until SW
* has fallen, and SEL changes only while SW is low, as in the channel.
vfire fire_l 0 PWL(0 0 5n 0 5.1n {vdd} 11n {vdd} 11.1n 0 17n 0 17.1n {vdd} 25n {vdd} 25.1n 0 31.7n 0
+ 31.8n {vdd} 41.7n {vdd} 41.8n 0 49.1n 0 49.2n {vdd} 61.1n {vdd} 61.2n 0 69.2n 0 69.3n {vdd} 83.2n
+ {vdd} 83.3n 0 92n 0 92.1n {vdd} 108n {vdd} 108.1n 0 117.5n 0 117.6n {vdd} 135.5n {vdd} 135.6n 0
+ 145.7n 0 145.8n {vdd} 165.7n {vdd} 165.8n 0 176.6n 0 176.7n {vdd} 198.6n {vdd} 198.7n 0 210.2n 0
+ 210.3n {vdd} 234.2n {vdd} 234.3n 0 246.5n 0 246.6n {vdd} 272.5n {vdd} 272.6n 0 285.5n 0 285.6n
+ {vdd} 313.5n {vdd} 313.6n 0 327.2n 0 327.3n {vdd} 357.2n {vdd} 357.3n 0 371.6n 0 371.7n {vdd}
+ 403.6n {vdd} 403.7n 0 418.7n 0 418.8n {vdd} 452.7n {vdd} 452.8n 0 468.5n 0 468.6n {vdd} 504.5n
+ {vdd} 504.6n 0)
xbfire fire_l 0 0 vdd vdd fire sky130_fd_sc_hd__buf_8
vsw sw_l 0 PWL(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd} 24n {vdd} 24.1n 0 28.7n 0
+ 28.8n {vdd} 40.7n {vdd} 40.8n 0 46.1n 0 46.2n {vdd} 60.1n {vdd} 60.2n 0 66.2n 0 66.3n {vdd} 82.2n
+ {vdd} 82.3n 0 89n 0 89.1n {vdd} 107n {vdd} 107.1n 0 114.5n 0 114.6n {vdd} 134.5n {vdd} 134.6n 0
+ 142.7n 0 142.8n {vdd} 164.7n {vdd} 164.8n 0 173.6n 0 173.7n {vdd} 197.6n {vdd} 197.7n 0 207.2n 0
+ 207.3n {vdd} 233.2n {vdd} 233.3n 0 243.5n 0 243.6n {vdd} 271.5n {vdd} 271.6n 0 282.5n 0 282.6n
+ {vdd} 312.5n {vdd} 312.6n 0 324.2n 0 324.3n {vdd} 356.2n {vdd} 356.3n 0 368.6n 0 368.7n {vdd}
+ 402.6n {vdd} 402.7n 0 415.7n 0 415.8n {vdd} 451.7n {vdd} 451.8n 0 465.5n 0 465.6n {vdd} 503.5n
+ {vdd} 503.6n 0)
xbsw sw_l 0 0 vdd vdd sw sky130_fd_sc_hd__buf_2

* Drive the select lines through the output resistance of a kit buffer
* They do not move while a tap edge passes, so a source resistance is enough here.
vsel3 sel3_l 0 PWL(0 0 166.7n 0 166.8n {vdd})
rsel3 sel3_l sel3 1k
vsel2 sel2_l 0 PWL(0 0 62.1n 0 62.2n {vdd} 166.7n {vdd} 166.8n 0 314.5n 0 314.6n {vdd})
rsel2 sel2_l sel2 1k
vsel1 sel1_l 0 PWL(0 0 26n 0 26.1n {vdd} 62.1n {vdd} 62.2n 0 109n 0 109.1n {vdd} 166.7n {vdd} 166.8n
+ 0 235.2n 0 235.3n {vdd} 314.5n {vdd} 314.6n 0 404.6n 0 404.7n {vdd})
rsel1 sel1_l sel1 1k
vsel0 sel0_l 0 PWL(0 0 12n 0 12.1n {vdd} 26n {vdd} 26.1n 0 42.7n 0 42.8n {vdd} 62.1n {vdd} 62.2n 0
+ 84.2n 0 84.3n {vdd} 109n {vdd} 109.1n 0 136.5n 0 136.6n {vdd} 166.7n {vdd} 166.8n 0 199.6n 0
+ 199.7n {vdd} 235.2n {vdd} 235.3n 0 273.5n 0 273.6n {vdd} 314.5n {vdd} 314.6n 0 358.2n 0 358.3n
+ {vdd} 404.6n {vdd} 404.7n 0 453.7n 0 453.8n {vdd})
rsel0 sel0_l sel0 1k

* Line, MUX and SMPL gate
xline fire tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ ibias vdd 0 delay_line
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 sel3 sel2
+ sel1 sel0 sw smpl smpl_b vdd 0 tap_mux

* Load FIRE with the wire driver's input gates, an estimate
cfire_driver fire 0 5f

* Load SMPL with the two tap-timed switches and their wire
xsw_p plate_p vcml smpl smpl_b vdd 0 tgate wn=60 wp=1
xsw_n plate_n vcml smpl smpl_b vdd 0 tgate wn=60 wp=1
cplate_p plate_p 0 1.5p
cplate_n plate_n 0 1.5p
vcml vcml 0 {vdd/4}
cwire_smpl smpl 0 20f
cwire_smpl_b smpl_b 0 20f

* Relax the solver and the time step, which moves a step by up to 55 ps, so the run stays short
.option klu

.control
set num_threads=1
save v(vdd) v(fire) v(smpl)
tran 0.15n 521n

* Time each code from its FIRE edge to the fall of SMPL
* A measure that fails keeps its old value, so each starts from a value that marks it missing.
let half = v(vdd)[0]/2
let delays = vector(16)
let code = 0
while code < 16
  let count = code + 1
  let fire_rise = 1
  let smpl_fall = 0
  meas tran fire_rise when v(fire)=$&half rise=$&count
  meas tran smpl_fall when v(smpl)=$&half fall=$&count
  let delays[code] = smpl_fall - fire_rise
  let code = code + 1
end

* Print the steps and the delay of tap 0
if vecmin(delays) le 0
  echo "taps: SMPL did not fall after every FIRE edge"
else
  let code = 0
  while code < 15
    let step_ns = (delays[code + 1] - delays[code])*1e9
    print step_ns
    let code = code + 1
  end
  let tap0_ns = delays[0]*1e9
  print tap0_ns
end
.endc
.end
