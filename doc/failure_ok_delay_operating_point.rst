Operating point held off by the ok delay node
=============================================

The stability testbench carried 10 GOhm from every node to ground, because
the operating point at 50 to 200 uA on the extracted core at ss_cold did not
converge without them. The shunts lifted VOUT by 4.4 mV. The node they
stood in for was sought on the landed design and then on the design with the
soft-start and the current limit.

The nodes that only leakage sets in the true operating point are the idle
comparator's second-stage tail, its outputs and its latch tail, the middle of
the follower's gate clamp and the EA's slew-boost mirror. Shunts on those six
nodes alone did not help, nor did pull-downs on the comparator's tails, nor
did nodesets on the comparator, which moved the failures from one load to
another. With the comparator replaced by a diode the same loads still
failed, so the comparator was not the cause. The last iterate of a failed
solve showed ok at 1.16 V, the bias's ok delay node at 0 V, the gate at VIN
and VOUT below ground, which is the regulator switched off.

The ok delay node is pulled up by 20 nA only, the current that gives ok its
16 to 24 us delay at power-up. Gmin stepping holds it low until gmin falls
below a few nS, so ok and the whole regulator stay off through most of the
stepping. Near the end ok flips, and Newton then has to carry the regulator
from off to regulating in one step, which failed at 50 to 200 uA. At the
operating point the node sits at VIN and is well defined.

The circuit is unchanged. The shunts are gone from the stability testbench,
and a 1 MOhm resistor from the delay node's pull-up source (guard) to the node
lets the node follow its source through the stepping. Both ends sit at VIN at
the operating point, so the resistor carries no current there. With it the
operating point converged at all 128 points of the phase-margin row (four
corners) on the extracted core, with VOUT at 1.80605 V at ss_cold and 50 uA
against 1.81041 V with the shunts. The same resistor is in the limit-loop
testbench's regulator and in the model bench's block deck, whose operating
point failed the same way at ss_cold. Decks that start from a power-up do not
carry it, because it would shorten the delay. The three share it, with the
nodesets of the regulated state, through benches/regulator_start.sp.
