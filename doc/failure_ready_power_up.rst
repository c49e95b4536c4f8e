READY before the supply is up
=============================

The first READY output was driven as CMP_OUT is, by gates on VCORE whose
inputs come from the VIN side, with one more input that sensed VIN directly
and held READY low while VIN was below an NMOS threshold. On the 10 us supply
ramp at ss_cold, with VCORE already at 1.62 V, READY rose to 1.63 V for about
0.6 us while VIN passed from 0.9 to 1.1 V. The VIN sensor had already let go,
but the VIN side's PMOS devices were still below their threshold, so the
nodes that should hold READY low were near gnd.

READY's pull-up is now an NMOS follower from VCORE whose gate is the VIN
side's ready signal, so READY can only rise once the VIN side drives that
gate high. An NMOS driven from the VIN side pulls the follower's output low,
and a weak keeper holds it low while neither side drives it. During the
10 us supply ramp READY now stays below 0.2 uV at every locked corner. The
follower's output reaches VCORE at VIN = 3.0 V, and READY still falls at the
brown-out to 1.0 V and rises after the restart at every locked corner
(softstart testbench, schematic).
