Phase margin at 5 mA under the plan's 50 degrees
================================================

With the follower on a standing current of about 7 uA and the load-following
part still small at 5 mA, the pole at the pass gate sat closest to the
crossover at ff_hot, 5 mA, 0.7 uF and 10 mOhm. The stability testbench on
the extracted core gave 49.5 degrees there (``signoff sim`` outside CI),
above the 45 degree row but under the 50 degrees that the quiescent-current
plan keeps as its floor.

The follower's reference diodes were 8 um wide. At 6.5 um the two standing
mirrors give about a fifth more current to I1 and I2 for the same 1 uA
reference, which moves the gate pole up where the load-following part does
not yet help. The margin there became 50.3 degrees in the same run (commit
f18636b), 50.4 degrees in the clean-clone run of commit b648dfa, for about
1 uA more at tt.
