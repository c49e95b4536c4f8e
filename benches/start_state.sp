* ==============================================================================
* start_state.sp                     Regulated-state start of the solver
* ==============================================================================
* Each testbench places these with its own node names, so that the same lines
* serve the regulator alone and the whole macro.

* From these starting values the operating point took more than the default
* 100 iterations in the short testbench at ff_cold and 3.0 V.
.options itl1=1000

* Near the regulated state. ss and ok start at VIN, where the soft-start and
* the bias leave them, because a mismatch sample at tt found no operating
* point at 50 mA without them. supply is the VIN of the operating point,
* the corner's own unless a testbench solves it at another.
.subckt isagate_regulated_state vout fb tap sense gate vea ss ok params: supply={vdd}
.nodeset v(vout)=1.8 v(fb)=1.2 v(tap)=1.2 v(sense)=1.2
.nodeset v(gate)={supply-1.0} v(vea)={supply-1.9}
.nodeset v(ss)={supply} v(ok)={supply}
.ends isagate_regulated_state

* The bias's ok delay node is pulled up by only 20 nA, so gmin stepping holds
* it low, with ok and the whole regulator off, until gmin falls below a few
* nS. The regulator then has to jump from off to regulating in one step, and
* at 50 to 200 uA at ss_cold that step failed. This resistor lets the node
* follow its pull-up's source through the stepping. Both ends sit at VIN at
* the operating point, so it carries no current there. It must stay out of
* any run with a power-up, where it would shorten the ok delay.
.subckt isagate_ok_start guard ready
RDELAY guard ready 1meg
.ends isagate_ok_start

* The soft-start samples fb on smp and its power-up decision on pus, each on a
* capacitor whose switches are off once ok is high, so at DC only leakage
* sets them. DC sweeps of VIN at -40 C on ss then failed from point to point
* and in gmin stepping. These resistors give each node a value: smp the one
* its switch leaves, fb's, so that resistor carries no current at the
* operating point, and pus gnd, through 1 TOhm, which carries no more than
* the junction leakage. In regulation pus acts on nothing, because the
* device it drives is in series with one that is off once the ramp has
* started. Like the ok start resistor, they must stay out of any run with a
* power-up or a brown-out, where they would pull the held samples.
.subckt isagate_sample_start smp fb pus gnd
RSAMPLE smp fb  1g
RPUS    pus gnd 1t
.ends isagate_sample_start
