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
VIN in 0.05 V steps. The sweep alone did not make each point start from its
neighbour. In HSPICE compatibility mode, which the pass device's model bin
needs, ngspice 45 solves every point of an analog-only DC sweep as a fresh
operating point from junction initialisation. Every point then needed gmin
stepping, a run took about 10 minutes, and one mismatch sample at ss_cold
still stopped at 3.65 V. The testbench now holds one idle XSPICE pull-up,
which moves the sweep onto ngspice's mixed-signal path, where Newton starts
from the previous point. Because an XSPICE instance lowers the transient
truncation tolerance for the whole circuit, the default (``xtrtol`` 7) is
set again. The failing sample then passed in 71 s instead of failing after
584 s, and another sample gave the same checks within 10 uV in 65 s instead
of 551 s. Only the start and the first two steps of each sweep still use
gmin stepping, and no check is taken there.

The untrimmed and load regulation testbenches sweep the load and met the
same restart. One mismatch sample at ss_cold found no operating point at no
load from the nodesets (``make crossings`` on commit a2a6658). Both now hold
the same idle instance and sweep from 50 mA down to no load in 1 mA steps,
so the no-load point continues from its neighbours. The sample then passed,
and the nominal figures at ss_cold moved by less than 0.001%.

The transient fallback is switched off (``optran 1 1 1 0 1u 0``) in the trim
testbench and in every testbench built on .op or .dc, so a point that does
not converge stops the run with ngspice's error. The trim measurement also
refuses any log that shows the fallback or a failed operating point, and any
check whose VIN differs from the supply it names, which
``tests/test_trim_measure.py`` checks with such logs.

The stability testbench met the same kind of failure on the extracted core,
as a single operating point at 50 and 100 uA at ss_cold that neither gmin
nor source stepping found from the nodesets. The node behind it was not
isolated. Nodesets for the nodes of any one block did not help, while
nodesets for every node, taken from the solution at 200 uA, did, and so did
10 GOhm from every node to ground (``rshunt``), with which every load
converges. The
shunts load the ladder and lift VOUT by 4.4 mV at ss_cold, which does not
matter to the loop gain, so only the stability testbench uses them.
