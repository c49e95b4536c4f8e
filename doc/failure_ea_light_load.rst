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

Between the locked loads the margin was thinner still. From 50 to 200 uA the
crossover (15 to 35 kHz) sat between the two lead-lag sections, which were
then near 10 kHz and 100 kHz, and their lags overlapped, so the margin had a
broad minimum of 48 to 49 degrees at every corner, 49.1 degrees at ss_cold
and 50 uA. The sections now sit a factor of 25 apart: the first has its pole
near 8 kHz (800 kOhm, 8.1 pF) and its zero near 24 kHz, the second its pole
near 200 kHz (267 kOhm, 1 pF) and its zero near 590 kHz. The first section's
lag at the light-load crossover now sets the minimum, 54.5 degrees on the
schematic (commit 0646fca) and 55.1 degrees on the extracted core at ss_cold
and 50 uA (clean-clone ``.ci/run`` on commit 230c6b0).
