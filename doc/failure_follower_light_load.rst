Follower damping and pull-up flag at light load
===============================================

The follower's standing current was cut to about 7 uA and a load-following
part was added from the current limit's sense diode. The first cut kept
R1 at 50 kOhm and C1 at 5 pF, with I1 at four units and I2 at one, so M1
carried 1 uA and M2 3 uA at no load. The buffer testbench, swept from no
load to 50 mA, gave a C1 margin of 0.30 (ff_hot) to 0.42 (ss_cold) at no
load, below the row's 1, and 5.8 to 11.6 at 50 mA. The margin follows
gm1·gm2/C2, which is lowest at no load and about 25 times higher at 50 mA
once the load-following current has grown.

C1 alone could not carry the range. At a given load the square of the
damping of the pair that Cp forms with the gate, times the C1 margin, is
close to C1/(16·Cp), so raising R1 for the light loads took the damping of
that pair at 50 mA below 0.5. The follower was changed as follows:

* M1 and M2 share the standing current equally (I1 4.5 units, I2 2.25
  units), because gm1·gm2 in weak inversion is highest for an equal split.
* M1 is 20 um and M2 10 um wide, which cut Cp from 52 fF to 30 fF.
* R1 is 90 kOhm and C1 10 pF. The damping of the Cp pair at 50 mA is then
  0.53 or more, and C1 carries the margin at no load.

The worst C1 margin became 2.57 (ff_hot, no load), with C1 at 233 times Cp
or more.

The pull-up flag met the second failure. With the trip at half of XM6's
standing current, a mismatch run of the buffer testbench (20 samples each
at ss_cold and ff_hot) left the flag between the rails in 6 of 40 samples,
at 1.78 to 1.93 V with VIN at 3.0 V and at 4.70 and 4.85 V with VIN at
5.5 V. There the pull-up loop is active and the follower's gain peaked at
up to 8.4 at no load. M2's standing current is the difference of I1 and
I2, so it spreads more than either. A trip of 0.5 uA against four times
XM6 still left one sample at 1.86 V, where the 2/2 um flag mirror had lost
half of its ratio. The reference diodes of I1 and I2 are now 8/4 um, the
flag mirror is 4/4 um against 16/4 um, and the trip is 0.25 uA, so the flag
holds until M2 falls below about a tenth of its standing current. The same
40 samples then kept the flag within 27 mV of VIN, with dis below 1 uV.

All runs were ``signoff sim`` of the buffer testbench with ``--schematic``,
through a copy of the deck that names V1 and the flag as the schematic
does. The mismatch runs used ``--samples 20`` at ss_cold and ff_hot.
