Load step on a transient operating point
========================================

The load-step testbench solved no operating point at ss_cold. Gmin and
source stepping failed, ngspice fell back to a transient operating point,
and the soft-start ramp then ran from 0 V at time 0. VOUT reached its final
value only about 25 us before the step at 200 us, and the testbench printed a
drift of -26.7 mV from 150 to 200 us (``signoff sim signoff/isagate.toml
loadstep --corner ss_cold --schematic`` on 0c1aef7), which no row read. The
short-circuit testbench met the same fallback at ss_cold and 3.0 V, where the
release settled in 117 us instead of 16 us because the regulator was still
ramping up when the short came.

Both testbenches now start past the ok delay node's gmin trap with the same
1 MOhm start resistor as the testbenches of the regulator alone. The
nodesets and the resistor are written once, as subcircuits in
benches/start_state.sp, and each testbench places them on its own node names.
The transient fallback is switched off (``optran 1 1 1 0 1u 0``), and a deck
whose operating point fails then stops with ngspice's error instead of
running on. The load-step testbench prints VOUT's movement before each step,
and a row fails it above 1 mV. From a converged operating point VOUT does not
move at all, and the undershoot at ss_cold is 11.0 to 12.1 mV as before.
