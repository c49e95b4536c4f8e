Operating point of the whole regulator
======================================

After the bias cell gained its start-up latch, its ok delay and a supply
monitor with hysteresis, the operating point of the whole regulator stopped
converging. Gmin and source stepping both failed, and ngspice fell back to a
transient operating point that left the output anywhere from -17 V to 1.87 V.
The bias cell alone converged, and so did the regulator with an ideal bias,
and so did the pair with ok tied to VIN at the follower. The hysteresis
transistor and the keeper on the ok delay node each gave the loop through
ok and the follower's power-up hold a second DC solution near the threshold.

The monitor now has no hysteresis and the delay node no keeper. The rise
threshold stays at 2.39 to 2.65 V over the corners (bias testbench, 1 ms
ramp). The testbenches start the solver from the regulated state with
``.nodeset`` on the output, fb, sense, gate and vea, because the operating
point can also settle with the pass device off and the output floating near
its target.

A transient from the converged operating point then showed 349 uA of idle
current. The comparator's set-reset hold latch had settled balanced, with
both NOR gates conducting, and a noiseless transient never leaves that state.
An NMOS now clears the latch while the comparator is disabled, which also
keeps CMP_OUT low. The idle current in regulation is 54.5 uA at tt.
