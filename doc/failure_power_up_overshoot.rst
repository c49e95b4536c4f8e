Output overshoot at power-up
============================

The first complete run of the start-up testbench at tt gave a VOUT peak of
1.978 V on the 10 us ramp and 1.93 V on the 1 ms ramp, with 0.7 uF and no
load, against the project's limit of 1.98 V. The bias cell releases the gate
hold at VIN = 2.5 V. At that supply the amplifier output falls to its floor
near 0.1 V, the gate follows to about 1.05 V, and the pass device charges
the output at about 0.2 V/us. The vea clamp at VIN - 2.8 V has no effect at
so low a supply.

Two delays then add. The amplifier could only lift its output through Ro_p
and the lead-lag capacitors, which took several microseconds. The fb node
also followed the selected ladder tap, not the output, because the tap
carries the trim comparator's large input capacitance at the sense node and
lagged the output by about 0.4 us.

A slew boost was added to the amplifier. When fb runs far above ref, the
folding node under the output cascode rises and turns on a small NMOS whose
current a PMOS mirror drives into the output. In regulation that NMOS sits
at 0.3 V of gate voltage and carries picoamperes. The comparator's input
pair was made smaller, so the sense node no longer delays the tap.
