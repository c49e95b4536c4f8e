Restart from the output's level
===============================

After a brown-out to 1.0 V for 100 us at 10 mA the output still holds about
1.0 V, and the soft-start restarted from gnd. The amplifier then held vea at
VIN until ss reached fb, and caught the running ramp with a current peak of
about twice the ramp's charging current. At ss, -40 C, 3.0 V and low R and C
the restart drew 59.8 mA on the schematic against the 60 mA row (scratch deck
of the soft-start testbench before the change).

The ramp now starts where fb stands, and the loop closes on that level before
the ramp begins. Three versions failed on the way (scratch decks of the
soft-start testbench, schematic, at tt and at that crossing).

A switch from ss to fb while ok is low loaded fb, which is fed through
1 MOhm, with the 4.4 pF ramp capacitor. At the crossing ok rises only 1 to
2 us after VIN returns, so ss kept most of its old charge, the loop took a
target 0.2 V above the output and the restart drew 221 mA.

A follower from fb to ss during the start delay runs away. Once ok is high
the loop drives the pass from the difference of ss and fb, which is then
only the follower's offset, and ss chases the output that it sets. With an
offset of +7 mV the restart still passed, but at a power-up, where the
follower's output stage cannot pull ss below about 50 mV, VOUT rose with
300 mA at tt.

A follower that could only pull ss down stopped about 35 mV above fb, and
the loop answered that step with 80 to 87 mA. The spike follows any error
above about 15 mV at the start of the delay, while errors of -20 to +10 mV
keep the restart below 42 mA (ideal ss sources in the same testbench).

The fix samples fb on 0.2 pF while ok is low and the pass is held off, and a
follower lifts ss to the frozen sample during the start delay, which is
lengthened to about 10 us. Its mirror is a quarter wider than its diode, so
ss stops 10 to 20 mV below the sample. At a power-up the follower would leave
ss up to 35 mV above gnd (112.7 mA into 36 Ohm at ff_hot), so a power-up is
told from a restart by the follower's own current while ok is low, and ss is
then held at gnd through the delay, as before. The mirror was made small,
because the charge left on its wide diode pulled ss below fb when the ramp
started, and the restart rose to 47 mA at ff_hot.

The restart now draws 25.6 to 39.3 mA at the four locked corners and 36.4 mA
at the crossing (softstart testbench, schematic), and the power-up into
36 Ohm is unchanged within 0.3 mA. The longer delay moves the settling time at
ss_cold from about 178 us to 184.5 us against the 200 us row.
