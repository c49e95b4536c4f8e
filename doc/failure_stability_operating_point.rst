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

The testbench now sets a nodeset of VIN on the flag, the weak node where
gmin stepping went astray. All 32 runs converge at the four corners. The
flag belongs to the follower, and a netlist without that net, such as the
extracted core, ignores the nodeset with a warning, so the point must be
checked again once the core is redrawn.
