Amplifier output pole with a higher-impedance load
==================================================

The error amplifier's tail was cut from 16 uA to 11 uA, and its load
resistors were raised by the same ratio of 1.4, with the lead-lag capacitors
lowered by it, so that the gain near the crossover stayed at about 28. The
phase margin at 50 mA fell from 65.1 to 60.1 degrees at tt and ff_cold
(0.7 uF, 10 mOhm, stability testbench on the schematic), and the
amplifier's phase passed -45 degrees at 3.4 MHz instead of 4.8 MHz.

Two causes added up. A res_high_po resistor at the minimum width carries
about 0.037 fF per um of its own capacitance, so at a fixed width its
capacitance grows with its value. With Ro_p and both lead-lag resistors on
the output, about half of the 98 fF at vea was resistor capacitance, and a
longer resistor set brought the output pole down with both its R and its C
(5.4 MHz from the impedance at vea). The folding cascodes also carried a
third less current, which lowered the pole at the folding nodes.

The load is now a single resistor of 270 kOhm from the output to a node z1
that holds a 1.66 pF capacitor, and Ro_p and the first section's resistor
start from z1. The impedance is the same function of frequency as before,
scaled by 1.4, with poles and zeros at 5.8, 19, 160 and 500 kHz, but z1's
capacitor hides the capacitance of the long resistors. The capacitance at
vea fell to 55 to 67 fF over the corners, the output pole at 50 mA rose to
6.1 to 8.2 MHz (4.7 to 5.4 times the crossover at 0.7 uF and 10 mOhm), and
the margin at 50 mA is 63 to 67 degrees. The folding mirror stays at
L = 2 um, and a longer cascode-gate diode lifts the folding nodes to about
0.4 V at tt and 0.28 V at ss_cold, which raised the DC gain at ss_cold from
218 to 230. The capacitors total 8.7 pF against 9.3 pF before.
