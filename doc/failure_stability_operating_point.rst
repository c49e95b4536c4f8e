Stability operating point at light load
=======================================

On the schematic with the new amplifier, the stability testbench at ss_cold
found no operating point from 40 to 200 uA (12 of its 32 runs), and with
later small changes of the netlist the failing loads moved, to 20 mA in one
case. The old amplifier had failed at 200 uA in the same way. Gmin stepping
ended with the follower's pull-up flag low, the pull-up holding the gate at
VIN, the output discharge on and VOUT near gnd, which is no DC solution, and
source stepping failed after it. The solution itself exists, and the solver
found it at once from the node voltages of a converged neighbouring load.

First fix: the testbench set a nodeset of VIN on the flag, the weak node
where gmin stepping went astray, and all 32 runs converged at the four
corners on the schematic.

That nodeset named a net inside the follower. On the redrawn, extracted core
the net has the layout's name, and ngspice stopped the run on the unknown
node instead of ignoring it, so the nodeset was removed. The testbench now
takes only the regulated-state start that every regulator testbench shares
(benches/start_state.sp): nodesets on the ports VOUT, fb, tap, sense, gate,
vea, and ss and ok at VIN, with 1000 iterations for the operating point.
With the extracted core, all 32 stability runs at tt, ss_cold, ff_cold and
ff_hot converged without the flag nodeset (signoff sim of the stability
bench, four corners, on commit d725481 and again after the follower's
reference-diode change).
