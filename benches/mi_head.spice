* MI head bench model

* Parameters
*   r_wire   33      wire resistance, ohm
*   l_wire   5n      wire inductance, H
*   i_nom    50m     wire current of the nominal edge, A
*   f_res    50meg   coil resonance, Hz
*   q        4       coil quality factor
*   sens     10m     ring peak for a nominal edge, V per uT of error field
*   beta     0.1     field of the coil's own current, uT per uA
*   r_coil   40      coil resistance, ohm, split between the pins
* FIELD carries the applied field B_IN as a voltage, 1 V for 1 uT. The ring follows the error field
* B_IN - beta I_coil, with I_coil the current that enters COIL_P and flows through the coil. The
* node error carries that error field, 1 V for 1 uT.
.subckt mi_head WIRE COIL_P COIL_N FIELD VSS
+ r_wire=33 l_wire=5n i_nom=50m f_res=50meg q=4 sens=10m beta=0.1 r_coil=40

* Scale the coupling so that a step of i_nom in 1 uT rings to sens
.param w0 = {2*3.14159265358979*f_res}
.param alpha = {w0/(2*q)}
.param wd = {w0*sqrt(1-1/(4*q*q))}
.param t_peak = {atan(wd/alpha)/wd}
.param ring_gain = {w0*w0/wd*exp(-alpha*t_peak)*sin(wd*t_peak)}
.param m_emf = {sens/(i_nom*ring_gain)}
.param l_res = 1u
.param f_filter = 10meg

* Wire with its current sensed
lwire WIRE wire_a {l_wire}
rwire wire_a wire_b {r_wire}
vwire wire_b VSS 0

* Induce M dI/dt for 1 uT
fcopy VSS emf vwire 1
lemf emf VSS {m_emf}

* Scale by the error field
* The coil current's field is taken through two poles at 10 MHz. The ring's own 50 MHz current
* through the sampling capacitors would otherwise modulate the ring it comes from, by about 11 %
* at the peak, while a feedback step still settles within 150 ns, well before the next edge.
bsense sensed VSS v = beta*1e6*i(vcoil)
rfilter1 sensed filtered1 1k
cfilter1 filtered1 VSS {1/(2*3.14159265358979*1k*f_filter)}
efilter filtered1_buffer VSS filtered1 VSS 1
rfilter2 filtered1_buffer feedback 1k
cfilter2 feedback VSS {1/(2*3.14159265358979*1k*f_filter)}
berr error VSS v = v(FIELD, VSS) - v(feedback, VSS)
bdrive drive VSS v = v(emf, VSS)*v(error, VSS)

* Ring in the coil's own resonance
rres drive res_a {w0*l_res/q}
lres res_a res_b {l_res}
cres res_b VSS {1/(w0*w0*l_res)}

* Float the coil behind its resistance
vcoil COIL_P coil_in 0
ecoil coil_a coil_b res_b VSS 1
rcoil_p coil_in coil_a {r_coil/2}
rcoil_n coil_b COIL_N {r_coil/2}
.ends mi_head
