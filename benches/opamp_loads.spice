* Op-amp bench loads: the sampler's own gates and capacitors around the op-amp, and its comparator

* Kit MIM capacitor in 375 fF units, as in the capacitor bank
.subckt bench_cap top bottom units=1
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 mf={units} m={units}
.ends

* One side in HOLD, with the sampler's own gates
* The output feeds the input through the unity-feedback gate, C0 turns its bottom plate to the
* input, its top plate goes to VCML, and the feedback capacitor floats.
.subckt bench_hold out x vcml vdd vss feedback=1
xhold x out vdd vss vdd vss tgate wn=40 wp=70
xc0 sum x bench_cap units=8
xref sum vcml vdd vss vdd vss tgate wn=5 wp=1
xfeedback top out bench_cap units={feedback}
xopen top sum vss vdd vdd vss tgate wn=5 wp=1
rfloat top vcml 1e9
.ends

* One side in AMP, with the sampler's own gates
* C1 is moved from VCML into the summing node, and the feedback capacitor closes the loop.
.subckt bench_amp out x vcml vdd vss feedback=1 step=0
xc0 sum x bench_cap units=8
xc1 top bottom bench_cap units=4
xsign top sum vdd vss vdd vss tgate wn=5 wp=1
xbottom bottom reference vdd vss vdd vss tgate wn=10 wp=1
vstep reference vcml pwl(0 0 20n 0 21n {step})
xfeedback plate out bench_cap units={feedback}
xclose plate sum vdd vss vdd vss tgate wn=5 wp=1
rsum sum vcml 1e9
.ends

* Settled charge of the CMFB capacitors
* The SC CMFB has no DC path in an AC analysis. Each control node is pulled through 1 Gohm
* to the voltage that the switched capacitors settle to, so the path is open at loop frequencies.
.subckt bench_settle sense_p sense_n reference bias node
bheld held 0 v=v(sense_p)/2+v(sense_n)/2-v(reference)+v(bias)
rheld held node 1e9
.ends

* Op-amp with its comparator load and clock phase
* CMCLK is high in HOLD, which adds the HOLD compensation, and low in AMP.
.subckt bench_opamp inp inn outp outn vcm vcml vdd vss clock=0
xdut inp inn outp outn bufp bufn vcm vcml clk clk_b vdd vss ota
vclk clk vss {clock * vdd}
vclk_b clk_b vss {(1 - clock) * vdd}
vstrobe strobe vss 0
xcomp bufp bufn strobe q qb vdd vss comparator
.ends
