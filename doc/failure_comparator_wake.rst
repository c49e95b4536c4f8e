Comparator decision after enable
================================

When the comparator's input pair was cut from 240/20 um to 70/20 um to
relieve the sense tap, the decision two clocks after a short disable came out
wrong (comparator testbench, tt, 3.0 V and 5.5 V). The preamplifier's
common-mode node cm settles through two 1 MOhm resistors, and it carried the
gates of six 12/20 um sink transistors, about 3.6 pF, so it needed about
2 us after every enable while the smaller pair had less gain to override it.

The sinks are now two stacked 8/20 um transistors a side, which keeps the same
W/L with a fifth of the gate area. All decisions are right at the four
corners and at both supplies, and the offset over 8 mismatch samples at tt
has a sigma of 0.57 mV, within the 0.7 mV budget. The trim search samples the
comparator 32 clocks after it enables it, so the remaining 3 us wake-up is
not in its path.
