Output held high after power-up
===============================

After a fast power-up with no load, VOUT overshot and then stayed above
1.8 V +/- 1% for milliseconds. Once VOUT passed its target the loop turned
the pass device off, and only the ladder's 5 uA discharged the output
capacitor, which takes about 13 ms for 90 mV on 0.7 uF. The startup
testbench printed a settling time of 0 to 26 us for these runs, because it
took the last crossing of the 1% band, which was the one on the way up.

The testbench now prints a settling time only when VOUT ends inside the
band, and takes the last entry into it. The circuit gained an output
discharge. An inverter on the follower's pull-up flag drives dis high while
the loop holds the pass gate at VIN, and dis turns on an NMOS switch with a
1.2 kOhm resistor from VOUT to ground in the pass-device block, about 1.3 mA.
In regulation the flag sits at VIN and the inverter draws nothing. The
10 us ramp at ff_cold with 0.7 uF settled after 18 us, and after 287 us
with the discharge removed from a copy of the pass-device block (``signoff
sim`` of the startup testbench on commit 0646fca, both with the comparator
repair). A
release from 50 mA to no load overshoots by 7 to 11 mV, which stays inside
the 1% band, so the discharge hardly acts there and the overshoot is the
same with and without it.
