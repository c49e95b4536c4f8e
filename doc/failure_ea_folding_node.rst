Error amplifier gain lost at the folding node
=============================================

The first cut of the error amplifier gave a DC gain of 92 and a gain of 7.6
at 1 MHz, where 250 and 30 were planned (signoff sim of the stability
testbench at tt, 10 mA). The folding transistors sat at 0.155 V of drain
voltage against a Vdsat of 0.16 V, so they were in triode with 15 uS of drain
conductance, while the cascodes carried 0.5 uA and had only 8.7 uS of gm. Two
thirds of the signal current from the input pair went into the folding
transistors instead of the output.

The fix lengthens the cascode-gate diode to L = 6 um, which lifts the folding
nodes to 0.29 V, and widens the folding transistors to W/L = 8. The tail was
raised to 16 uA and the input pair to 80/1 um, for 152 uS of gm. The
amplifier alone then shows a DC gain of 368 (DC sweep of fb at tt).
