Comparator enable pulling the feedback tap
==========================================

The top testbench at ss_cold showed VOUT falling from 1.8034 V to 1.7284 V
(75 mV at 10 mA) a few microseconds after CMP_EN rose, before the trim search
had taken a single step (``signoff sim`` of the top testbench with the sense
tap, the comparator tail and the gate saved, on commit cb4b757). The
comparator's tail rose from 0.5 V to 2.48 V at enable. The 70/20 um input
pair, whose body is its tail, then built about 1 pC of channel and well
charge from its gate, which is the sense tap. The tap jumped from 1.20 V to
1.28 V, and at code 16 the tap is also the feedback tap, so the amplifier
slewed and the pass gate sat at VIN for several microseconds.

Two changes fix it at the cause. The preamplifier is now biased at all
times (4 uA), so its pair never builds its channel at enable, and only the
second stage and the latch follow CMP_EN. While the comparator is disabled,
a pass gate parks the pair's sense-side gate on VTGT, so the tap carries no
pair gate at all, and at enable only the difference between the tap and
VTGT moves charge onto it. VOUT now moves by 0.15 mV between the enable and
the first code step (project row comparator_wake, 3.6 mV at most). Because
the tap no longer carries the pair's gate at power-up, it follows VOUT more
closely, and the VOUT peak at power-up fell from 1.889 V to 1.820 V at
ff_cold (0.7 uF, 10 us ramp). Both figures are from ``signoff sim`` on
commit 0646fca. The quiescent current at tt rose from 54.5 uA to 58.5 uA.
