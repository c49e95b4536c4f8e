Comparator input hold shorter than the first stage's settling
=============================================================

With the whole comparator cut by CMP_EN, its input select stays parked on
VTGT until a hold has charged, and the first cut used 0.2 pF for about
4.4 us at tt. The top testbench at tt then showed VOUT 2.2 mV above its
level at the enable, 1 us after the hold ended (``signoff sim`` of the top
testbench, schematic, against 3.6 mV allowed and 0.15 mV before). The first
stage's tail took about 4 us to settle, and while it still moved it dragged
the parked pair gate through the tester's 10 kOhm, so that gate sat 28 mV
below VTGT when the select moved it to the sense tap. The tap, which is the
feedback tap at code 16, took that step, dipped by 22 mV, and the loop
raised VOUT.

The hold capacitor is now 0.4 pF, and the hold lasts 7.9 us at tt,
10.7 us at ss_cold and 3.8 us at ff_hot in the macro, against the 33 us
that the trim search waits before its first decision. VOUT now moves by
0.25 mV at tt and 0.18 mV at ss_cold between the enable and the first code
step, most of it at the enable itself, when the bias cell's cascoded output
to the comparator swings from gnd.
