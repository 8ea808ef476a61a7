* MI head bench model

* Parameters
*   r_wire   33      wire resistance, ohm
*   l_wire   5n      wire inductance, H
*   i_nom    50m     wire current of the nominal edge, A
*   f_res    50meg   coil resonance, Hz
*   q        4       coil quality factor
*   v_peak   0.1     ring peak for a nominal edge, V
*   field    1       bench field, scales and signs the ring
*   r_coil   40      coil resistance, ohm, split between the pins
.subckt mi_head WIRE COIL_P COIL_N VSS
+ r_wire=33 l_wire=5n i_nom=50m f_res=50meg q=4 v_peak=0.1 field=1 r_coil=40

* Scale the coupling so that a step of i_nom rings to v_peak
.param w0 = {2*3.14159265358979*f_res}
.param alpha = {w0/(2*q)}
.param wd = {w0*sqrt(1-1/(4*q*q))}
.param t_peak = {atan(wd/alpha)/wd}
.param ring_gain = {w0*w0/wd*exp(-alpha*t_peak)*sin(wd*t_peak)}
.param m_emf = {field*v_peak/(i_nom*ring_gain)}
.param l_res = 1u

* Wire with its current sensed
lwire WIRE wire_a {l_wire}
rwire wire_a wire_b {r_wire}
vwire wire_b VSS 0

* Induce M dI/dt
fcopy VSS emf vwire 1
lemf emf VSS {m_emf}

* Ring in the coil's own resonance
eres drive VSS emf VSS 1
rres drive res_a {w0*l_res/q}
lres res_a res_b {l_res}
cres res_b VSS {1/(w0*w0*l_res)}

* Float the coil behind its resistance
ecoil coil_a coil_b res_b VSS 1
rcoil_p coil_a COIL_P {r_coil/2}
rcoil_n coil_b COIL_N {r_coil/2}
.ends mi_head
