Trim checks on a transient operating point
==========================================

In a mismatch run of the trim testbench, the check at 3.0 V, -40 C and no
load failed dynamic gmin, true gmin and source stepping, and ngspice fell
back to a transient operating point. That state had the gate at VIN, the
pass device off and VOUT held at 1.855 V by the output capacitor, which is
no DC solution, and the testbench printed it as an error of 3.045%. The
checks set the supply with alterparam and a reset, and started every solve
from nodesets written for the supply being solved, so the start at 3.0 V
was far from the regulated state that the solver reached easily at 5.0 V.

Every check now starts from the regulated state at the trim supply of
5.0 V, where the nodesets fit, and reaches 3.0 V and 5.5 V by a DC sweep of
VIN in 0.05 V steps, so each point starts from its converged neighbour.
Steps of 0.25 V still lost convergence near 3.0 V at ss_cold and in one
mismatch sample at ff_hot (``make crossings`` on commit 0646fca). The
transient fallback is switched off (``optran 1 1 1 0 1u 0``) in the trim
testbench and in every testbench built on .op or .dc, so a point that does
not converge stops the run with ngspice's error. The trim measurement also
refuses any log that shows the fallback or a failed operating point, which
``tests/test_trim_measure.py`` checks with such a log.
