Phase margin at light load and the starved output cascode
=========================================================

With the load of the error amplifier made of a pass-device slice, an M1 copy
and Ro_p in series, the standing current of that branch collapses when the
output must rise above its zero-error level, which is the case at no load.
The output cascode then carried 0.05 uA, its gm fell below the drain
conductance of the folding transistor, and the gain near 1 MHz dropped from
22 to 6.8 (amplifier alone, tt, output at 3.58 V). Below the crossover the
DC impedance grew to several MOhm, which pulled the first lead-lag pole down
to 5 kHz. The phase margin at 0 and 0.1 mA fell to 31 to 38 degrees, against
the specification's 45.

Two changes fix it. A PMOS source (XMC, two units of 0.45 uA) feeds the
output directly, so the cascode keeps at least 0.9 uA. An NMOS sink (XMSK,
1 uA) biases the two replica diodes from below, so their impedance and the
DC impedance of the load stay put whatever Ro_p carries. The worst phase
margin over load, capacitor and ESR became 48.5 degrees at tt and 47.4
degrees over the four corners (signoff sim of the stability testbench).
