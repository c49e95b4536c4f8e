Trim testbench sweep points at -40 C
====================================

``make crossings`` on commit 9c7578a (outside CI) failed two trim cases, at
ss, -40 C, 3.0 V with low resistors and capacitors, and at ss, 125 C,
3.0 V with high ones. The trim testbench solves the regulated state at the
trim supply, 5.0 V, and reaches 3.0 and 5.5 V by DC sweeps of VIN in 50 mV
steps. In both cases a sweep at -40 C and 10 mA stopped, at 4.95 V in the
first and after 5.05 V in the second. In the first, rerun alone, the point
did not converge from its neighbour, ngspice fell back to gmin stepping, and
gmin stepping took the bias cell off with ok at about 1.2 V, and failed. The run then stopped on
ngspice's error, as the testbench asks. A fresh operating point at 4.95 V
failed the same way, and one at 3.0 V converged. The four locked corners had
passed.

The bias's ok delay node is pulled up by 20 nA only, so gmin stepping holds
it low, the trap that the stability, limit-loop and model testbenches meet
(note "Operating point held off by the ok delay node"). The trim testbench
now takes the same 1 MOhm start resistor from that node to its pull-up's
source, and the regulated-state start's iteration count, with ss and ok
started at VIN. The resistor carries no current at the operating point, and
the testbench has no power-up. With it, the failing sweep ran from 5.0 to
3.0 V in a scratch copy of the case's deck, and so did the same sweep with
the resistor alone.

The second case then failed again, on the sweep at -40 C and 50 mA from 5.0
down to 3.0 V, which stopped at its second point. The soft-start's sample
node smp, added for the restart from the output's level, is held by a
0.2 pF capacitor whose two switches are both off while ok is high, so at DC
only leakage sets it, and at -40 C that is too little for Newton's method to
follow from point to point. A 1 GOhm resistor from smp to fb, the value the
switch leaves on it, carries no current at the operating point, and with it
the same sweep, in a scratch copy of the case's deck, ran to 3.0 V in 41
points. So did a copy with the sweep in 10 mV steps and no resistor, and the
resistor was kept because it removes the cause.

With it the second case failed a third time, now on the sweep at -40 C and
10 mA from 5.0 up to 5.5 V after 5.05 V, as in its first run. The
soft-start's other held sample, its power-up decision pus on 50 fF, floats
in the same way. A 1 TOhm resistor from pus to gnd, which carries no more
than the junction leakage and acts on nothing in regulation, let that sweep
run to 5.5 V in a scratch copy of the deck (so did 10 mV steps, and so did
ngspice's rshunt of 1 TOhm on every node). The start resistors are in
benches/start_state.sp, and stay out of any run with a power-up or a
brown-out.
