Operating point with a resistor at the sense node
=================================================

An early cut of the current limit, never committed, passed the sense slice's
current through a 10 kOhm res_high_po to ground and compared the voltage
with the Vgs of a long NMOS (1/8 um) loaded by the PTAT threshold current.
Vgs over a poly resistor falls with temperature while the bias current
rises, so that knee spread only 1.31 times over the runs that converged,
against 1.75 times for a plain mirror compared with the bias current. With
it, the regulator had no operating point at ss_cold. Gmin and source
stepping failed in the load regulation testbench, which stops there rather
than fall back to a transient, so the locked row load_regulation gave no
value. With nodesets of 0.5 V on isense and VIN on the comparison node the
same circuit converged, but the locked testbenches set neither node. The
cause was not traced further.

The sense slice now feeds a diode-connected NMOS (XMSD, 16/1 um) again, so
isense always has a low impedance. Most of the smaller spread is kept by
degenerating the mirror output XMSM with XRD. With XMSD in strong inversion
and XMSM in weak inversion the knee follows mu*(Ith*R)^2, where Ith is the
threshold current and R is XRD, so the resistor corner cancels. The knee
spreads 1.40 times, from 78.6 mA (ss_cold, 3.0 V) to 110.1 mA (ff_hot,
5.5 V). The load regulation testbench converges at all four corners (0.20
to 0.21%), and so does the knee testbench at 3.0 and 5.5 V (``signoff sim
--schematic`` of loadreg and limit_knee).
