Comparator decision time at 1 mV of differential input

.param vcm_in = {vdd/2 + 0.5}
.param vstep = 1m

vdd vdd 0 {vdd}

* Inputs
* The source followers of the op-amp's buffer sit about 0.5 V above VCM and drive through 2 kohm.
* A first strobe at -20 mV leaves Q low. The second strobe at +1 mV must raise Q, the third at
* -1 mV must raise QB. Each step comes while the clock is low.
vdiff diff 0 pwl 0 -20m 120n -20m 121n {vstep} 220n {vstep} 221n {-vstep}
bin_p src_p 0 v = {vcm_in} + v(diff)/2
bin_n src_n 0 v = {vcm_in} - v(diff)/2
rin_p src_p inp 2k
rin_n src_n inn 2k

* Clock through a kit buffer, strobes at 50, 150 and 250 ns
vclk clk_s 0 pulse 0 {vdd} 50n 0.2n 0.2n 50n 100n
xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Comparator with the logic's input on each output
xcomp inp inn clk q qb vdd 0 comparator
xload_q q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_1
xload_qb qb 0 0 vdd vdd qb_load sky130_fd_sc_hd__inv_1

.csparam half = {vdd/2}

.control
set num_threads=1
save v(clk) v(q) v(qb)
tran 10p 300n

* Time each decision from the clock's 50 % rise
meas tran clk_pos when v(clk)=$&half rise=2
meas tran clk_neg when v(clk)=$&half rise=3
meas tran q_pos when v(q)=$&half rise=1 td=140n
meas tran qb_neg when v(qb)=$&half rise=1 td=240n
let decision_pos_ns = (q_pos - clk_pos) * 1e9
let decision_neg_ns = (qb_neg - clk_neg) * 1e9

* Check the sign of each decision before the next strobe
* A wrong sign leaves the expected output low. Its crossing is then missing, which voids the run,
* and the level check sets the figure far above the limit as well.
meas tran q_end_pos find v(q) at=195n
meas tran qb_end_neg find v(qb) at=295n
let sign_ok = (q_end_pos gt half) and (qb_end_neg gt half)
let decision_ns = decision_pos_ns
if decision_neg_ns gt decision_pos_ns
  let decision_ns = decision_neg_ns
end
if sign_ok eq 0
  let decision_ns = 1000
end
print decision_pos_ns decision_neg_ns
print decision_ns
.endc
.end
