Inrush when the loop catches the soft-start ramp
================================================

The first soft-start charged its capacitor from 0.42 um wide devices and
released ss as soon as ok rose. Two things made the supply current peak far
above the ramp's own charging current of Cout times dVOUT/dt.

While ok is low the buffer holds vea at VIN. A ramp that starts with ok runs
ahead while vea falls about 1 V to the pass threshold, and the loop then
catches up with a current peak about twice the charging current. On the 10 us
supply ramp with 1.3 uF and no load at ff_hot, ramps of about 13, 17, 22 and
26 mV/us drew peaks of 59, 76, 92 and 107 mA. The same catch follows every
brown-out, because the output still holds about 0.8 V when ss restarts from
0 V and the amplifier stays saturated until 1.5 times ss reaches it. With
the 0.42 um devices the ramp ran at 28 mV/us at ff_hot, and the restart at
10 mA drew 97 mA. These devices carry 1.97 times their tt current at ff_hot
in the kit's models, against 1.21 times for 1 um wide devices and 1.43 times
for the bias cell's own 5 um devices.

Three changes fix it. ss is now held at 0 V for 3 to 5 us after ok rises, by
a second, small capacitor charged from the bias, so vea settles on the pass
threshold before the ramp starts. The charge source is made of 1 um wide
devices, whose ramp spans 0.78 to 1.35 times its tt rate over the corners
with the capacitor's spread included. The ramp was slowed to about 10 mV/us
at tt, which puts the restart peak at 44.5 to 55.5 mA and the settling at
ss_cold at 178 us, against 60 mA and 200 us. A brown-out restart cannot avoid
the catch, so its peak still comes to about twice the charging current plus
the load. The power-up peak is now 33 to 42.5 mA (startup and softstart
testbenches, schematic, four locked corners).
