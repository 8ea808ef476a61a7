Capacitor bank ratios C1 over C2c and C1 over C2 at the top plates

* Port order of cap_bank
* C1P_T C1P_B C1N_T C1N_B C2P_T C2P_B C2N_T C2N_B C2CP_T C2CP_B C2CN_T C2CN_B C0P_T C0P_B C0N_T C0N_B VSS

* Drive in phase and in antiphase
vdrive drive 0 dc 0 ac 1
vanti anti 0 dc 0 ac -1

* C1 and C2c alone
* Each copy drives one bottom plate with every other port at AC ground and reads the current
* into that capacitor's top plate through a 0 V source, as into a virtual ground.
xc1p c1p_t drive 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cap_bank
vc1p c1p_t 0 0
xc2cp 0 0 0 0 0 0 0 0 c2cp_t drive 0 0 0 0 0 0 0 cap_bank
vc2cp c2cp_t 0 0
xc1n 0 0 c1n_t drive 0 0 0 0 0 0 0 0 0 0 0 0 0 cap_bank
vc1n c1n_t 0 0
xc2cn 0 0 0 0 0 0 0 0 0 0 c2cn_t drive 0 0 0 0 0 cap_bank
vc2cn c2cn_t 0 0

* C2 alone, each side
xc2p 0 0 0 0 c2p_t drive 0 0 0 0 0 0 0 0 0 0 0 cap_bank
vc2p c2p_t 0 0
xc2n 0 0 0 0 0 0 c2n_t drive 0 0 0 0 0 0 0 0 0 cap_bank
vc2n c2n_t 0 0

* Calibration amplifier connections
* In calibration the summing node of a side joins the tops of C1 and C2c with both plates of C0, the
* feedback output joins the bottoms of C2c and C2, and C2 floats on the output with its switch open.
* These copies take the input and the feedback charge into each summing node, so the gain also
* counts every coupling between the plates' wiring.
xinput sum_p drive sum_n anti 0 0 0 0 sum_p 0 sum_n 0 sum_p sum_p sum_n sum_n 0 cap_bank
vinput_p sum_p 0 0
vinput_n sum_n 0 0
xfeedback fb_p 0 fb_n 0 drive drive anti anti fb_p drive fb_n anti fb_p fb_p fb_n fb_n 0 cap_bank
vfeedback_p fb_p 0 0
vfeedback_n fb_n 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg

* Take each capacitance from its top-plate current
let scale = 1e15 / (2 * pi * 1e6)
let c1p_ff = imag(i(vc1p)) * scale
let c2cp_ff = imag(i(vc2cp)) * scale
let c1n_ff = imag(i(vc1n)) * scale
let c2cn_ff = imag(i(vc2cn)) * scale
let ratio_p = c1p_ff / c2cp_ff
let ratio_n = c1n_ff / c2cn_ff
let c2p_ff = imag(i(vc2p)) * scale
let c2n_ff = imag(i(vc2n)) * scale
let integrator_p = c1p_ff / c2p_ff
let integrator_n = c1n_ff / c2n_ff

* Take the gain from the summing-node charges
let gain_p = imag(i(vinput_p)) / imag(i(vfeedback_p))
let gain_n = imag(i(vinput_n)) / imag(i(vfeedback_n))

* Print both sides under one name
echo "c1p_ff = $&c1p_ff"
echo "c2cp_ff = $&c2cp_ff"
echo "c1n_ff = $&c1n_ff"
echo "c2cn_ff = $&c2cn_ff"
echo "c1_c2c_ratio = $&ratio_p"
echo "c1_c2c_ratio = $&ratio_n"
echo "calibration_gain = $&gain_p"
echo "calibration_gain = $&gain_n"
echo "c2p_ff = $&c2p_ff"
echo "c2n_ff = $&c2n_ff"
echo "integrator_gain = $&integrator_p"
echo "integrator_gain = $&integrator_n"
.endc
.end
