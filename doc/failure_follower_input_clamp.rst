Follower input clamp reached at 50 mA, 3.0 V and 125 C
======================================================

Once the follower's M1 current followed the load, the follower's input at
50 mA sat higher above its gate, and vea, which is that input, rose with it.
At ff, 125 C and 3.0 V the regulator needs vea near its lowest, and the
input clamp, three PMOS diodes below VIN, then held vea up. A ``signoff
sim`` of the loadreg testbench at that point (outside the locked corners,
extracted core) gave a load error of 1.01% at 50 mA against the 1% row, and
the current limit, which acts by raising vea, had no gain into a short
there.

The clamp's three diodes were 10 um wide. At 4 um they set the clamp about
0.1 V lower for the same 0.6 uA, below vea at 50 mA, 3.0 V and 125 C, and
still above the pass threshold's need at no load. The same run then gave
0.29%, and the short-circuit and limit-loop rows pass at the four corners
(commit 5540c06, and the clean-clone run of section 5 of the datasheet).
