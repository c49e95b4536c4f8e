Follower input clamp reached at 50 mA, 3.0 V and 125 C
======================================================

Once the follower's M1 current followed the load, M1's Vsg at 50 mA grew, so
vea, the follower's input at M1's gate, had to sit further below the pass
gate. At ff, 125 C and 3.0 V, where the pass gate is lowest, vea reached the
input clamp, an NMOS follower set about three PMOS Vsg below VIN, which held
vea up. A ``signoff sim`` of the loadreg testbench at that point (outside
the locked corners, extracted core) gave a load error of 1.01% at 50 mA
against the 1% row, and the current limit, which acts by raising vea, had no
gain into a short there.

The clamp's three diodes were 10 um wide. At 4 um they set the clamp about
0.1 V lower for the same 0.6 uA, below vea at 50 mA, 3.0 V and 125 C. The
same run then gave 0.29%, and the short-circuit and limit-loop rows pass at
the four corners (commit 5540c06, and the clean-clone run of section 5 of
the datasheet).
