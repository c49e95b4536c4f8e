* ==============================================================================
* sweep_hold.sp                      Idle XSPICE instance for DC sweeps
* ==============================================================================
* An idle event-driven instance is kept so that each DC sweep point is solved
* from its neighbour. In HSPICE compatibility mode ngspice restarts the
* operating point search at every point of an analog-only sweep. It also
* lowers trtol to 1 for the whole circuit, so a deck that runs a transient
* sets xtrtol back to 7.

AHOLD  hold  dhold
.model dhold d_pullup

* A sweep point solved from its neighbour took more than the default 50
* iterations in one mismatch sample of the trim testbench at ss_cold.
.options itl2=200
