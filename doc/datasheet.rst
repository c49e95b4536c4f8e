Isagate datasheet
=================

Trimmed 1.8 V, 50 mA low-dropout regulator hard macro in SKY130

1. Description
--------------

Isagate regulates a 3.0 to 5.5 V rail down to 1.8 V for loads of 0 to 50 mA
over -40 to 125 C. It supplies the core of an automotive sensor-interface
chip and needs one external capacitor of 1 uF (0.7 to 1.3 uF, ESR 10 to
100 mOhm).

A folded-cascode error amplifier with a PMOS input pair compares the feedback
tap with the 1.2 V reference. Its output is referred to VIN, through a
resistive load and two lead-lag sections, so the loop has a high DC gain and
a moderate gain near the crossover. The amplifier drives a super source
follower, and the follower drives the gate of a 10 mm / 0.5 um 5 V PMOS pass
device. The follower's shunt feedback, compensated by a series R1-C1 branch
at its internal node V1, keeps the pole at the pass gate beyond the loop's
unity-gain frequency at every load. The follower stands on about 7 uA, and a
mirror of the current limit's sense diode adds a part that follows the load,
so its current, and the pole at the gate, grow where the pass device needs
them. The output pole is then dominant from no load to full load.

A res_high_po ladder closes the loop. A 32:1 tree selector picks the
feedback tap, and so sets the 5-bit trim in steps of 0.4%. At test, a clocked
comparator checks a fixed sense tap at 2/3 of VOUT against a target voltage
from the tester, and the trim search in SystemVerilog steps the code from the
comparator's decisions. The comparator draws no current while CMP_EN is
low. A beta-multiplier bias cell with its own start-up feeds every block, and
holds the pass gate at VIN until the bias has settled.

Two modes protect the output and the supply. A soft-start ramps the
amplifier's reference after every power-up, from 0 V, and after every
brown-out, from the level that the output still holds, so VOUT rises in
about 70 to 120 us and the supply current stays below 45 mA with 1.3 uF.
READY is a power-good: it rises once the ramp has ended and VOUT is above
about 90% of its target, and falls within a fraction of a microsecond when
VOUT drops out, in a short, an overload or a brown-out. A current limit
takes the loop over when the load draws more than about 80 to 110 mA, down
to a short, without foldback.

Every analog device is a 5 V (g5v0d10v5) device on VIN. The error amplifier
and the follower form the drawn core, isagate_core. The pass device, ladder,
bias, comparator, level shifters, soft-start and current limit are
schematics, simulated with junction areas and estimated wire loads.

2. Block diagram
----------------

The figure below shows the blocks and the signals between them.

::

    VREF ──►┌────────┐  vea  ┌──────────┐ gate ┌──────┐
    fb ────►│  EA    ├──┬───►│   SSF    ├─────►│ pass ├──► VOUT ──┬── Cout + ESR
    ss ────►│        │  │    │ R1-C1@V1 │      └──┬───┘          │   (external)
            └────────┘  │    └────▲─────┘         │ isense        ▼
                        │         │ ok      ┌─────▼─────┐  ┌─────────────┐
                        └─────────┼─────────┤   limit   │  │ ladder, Cff │── fb
         ┌────────────┐           │         └───────────┘  │ 32:1 tree   │── sense
         │ bias, ok   ├───────────┤                        └─────────────┘
         └────────────┘           │ ok          TRIM[4:0] ─► level shifters
         ┌────────────┐◄──────────┘
         │ soft-start ├──► ss, READY ──► trim search (rtl/isagate_trim.sv)
         └────────────┘
    VTGT ──►┌────────────┐◄── sense
            │ comparator ├──► CMP_OUT ──► trim search
            └────────────┘◄── CMP_CLK, CMP_EN (level shifted)

The blocks are listed in the following table.

=================================  ======================  ====================================
Block                              Cell                    Source
=================================  ======================  ====================================
Bias, start-up and supply monitor  isagate_bias            design/isagate_bias.sp
Error amplifier                    isagate_ea              design/isagate_ea.sp
Super source follower              isagate_buffer          design/isagate_buffer.sp
Core (amplifier and follower)      isagate_core            design/isagate_core.sp, layout
Pass device, sense slice,          isagate_pass            design/isagate_pass.sp
output discharge
Soft-start and READY               isagate_softstart       design/isagate_softstart.sp
Current limit                      isagate_limit           design/isagate_limit.sp
Ladder and tap selector            isagate_ladder          design/isagate_ladder.sp
Level shifter (7 instances)        isagate_level_shifter   design/isagate_level_shifter.sp
Trim comparator                    isagate_comparator      design/isagate_comparator.sp
Regulator                          isagate_regulator       design/isagate_regulator.sp
Macro                              isagate_top             design/isagate_top.sp
Trim search                        isagate_trim            rtl/isagate_trim.sv
Real-number model                  isagate_model           model/isagate_model.sv
=================================  ======================  ====================================

3. Ports
--------

The macro has the ports below.

=========  =========  ===============  ==================================================
Port       Direction  Level            Function
=========  =========  ===============  ==================================================
VIN        supply     3.0 to 5.5 V     input rail
GND        supply     0 V              ground
VOUT       output     1.8 V            regulated output, 0 to 50 mA
VREF       input      1.2 V            reference, from the bench through its source impedance
VCORE      supply     1.62 to 1.98 V   low side of the level shifters and of READY
TRIM[4:0]  input      VCORE            trim code, 16 nominal, one step up raises VOUT by 0.4%
CMP_EN     input      VCORE            comparator enable, low for no current
CMP_CLK    input      VCORE            comparator and trim search clock, 1 MHz
VTGT       input      analog           tester target for the sense tap, 1.2024 V
CMP_OUT    output     VCORE            high when the sense tap lies above VTGT
READY      output     VCORE            high once the soft-start ramp has ended and
                                       VOUT is above about 90% of its target, low
                                       when VOUT drops out or ok falls
=========  =========  ===============  ==================================================

The trim search, which sits in the VCORE domain of the chip, has the ports
below.

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
clk       input      CMP_CLK
rst_n     input      asynchronous reset, active low, sets the code to 16
start     input      a rising edge starts a search, ignored while busy
ready     input      READY, through a two-flop synchroniser
cmp       input      CMP_OUT
trim      output     TRIM[4:0]
cmp_en    output     CMP_EN, high while a search samples
busy      output     search accepted or in progress
done      output     search finished, trim holds the result
========  =========  ==========================================================

A start that arrives while READY is low is accepted, and busy rises at once.
The search begins two to three clocks after READY rises, and CMP_EN stays low
until then. If READY falls during a search, CMP_EN falls within three
clocks, busy stays high and the code is held. Once READY is high again the
search starts over from the top bit, and done follows only a whole search
taken with READY high. A brown-out after done keeps the code and done, and a
new search needs a new start edge.

4. Operating conditions
-----------------------

The characteristics of section 5 hold under the following conditions.

=====================  ===================  ========================================
Parameter              Range                Note
=====================  ===================  ========================================
VIN                    3.0 to 5.5 V
Junction temperature   -40 to 125 C         no thermal shutdown, see section 7
Load current           0 to 50 mA           limited at 78 to 109 mA
Output capacitor       0.7 to 1.3 uF        1 uF +/-30%, ESR 10 to 100 mOhm
VREF                   1.2 V                from the bench, settled before ok rises
VCORE                  1.62 to 1.98 V
CMP_CLK                1 MHz at most        the settle count is sized for 1 us a clock
VTGT                   1.2024 V at test     driven only while VIN is up
=====================  ===================  ========================================

The loop follows the lower of VREF and the soft-start node ss. VREF must
therefore be settled before ok rises, 17 to 24 us after VIN passes 2.5 V. A
VREF that arrives after the ramp bypasses the soft-start and lets VOUT
follow VREF's own rise. While VIN is at 0 V, a tester target on VTGT leaks
through the unpowered comparator's input switches into the sense tap and
holds VOUT near 0.34 V, so VTGT should be driven only while VIN is up.

Four corners are simulated for every row, each with the supply and
temperature that stresses it most.

=======  =======  =========  ===========  =============================
Corner   Process  VIN        Temperature  Resistors, capacitors, VCORE
=======  =======  =========  ===========  =============================
tt       tt       5.0 V      27 C         typical, 1.8 V
ss_cold  ss       3.0 V      -40 C        high, 1.62 V
ff_cold  ff       5.5 V      -40 C        low, 1.98 V
ff_hot   ff       5.5 V      125 C        low, 1.98 V
=======  =======  =========  ===========  =============================

The corners above, and the corner crossings, use tt, ss and ff devices only;
no skewed corner is simulated. With fs devices (slow NMOS, fast PMOS) at
125 C and 3.0 V, the follower's input clamp holds the pass gate up, so at
50 mA the output error after trim and the PSRR at 10 kHz fail their rows.

5. Electrical characteristics
-----------------------------

Every figure in this section, and in sections 7 to 11, comes from ``signoff
run signoff/isagate.toml`` in the clean-clone run of ``.ci/run`` on commit
d748b5a (2026-12-25, 1557 s wall on 8 cores), unless it names another
run. Figures marked extracted come from testbenches that hold the drawn core
as its extracted netlist (capacitance only), with the other blocks as
schematics. Figures marked schematic come from block testbenches without the
core. The limits are the specification's, except those marked as project
rows.

5.1 Typical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the figures at tt (5.0 V, 27 C) with 1 uF and
50 mOhm unless a row names a range.

=================================================  ===========  ===========  ===============
Parameter                                          Typical      Limit        Netlist
=================================================  ===========  ===========  ===============
Quiescent current, no load                         32.6 uA      80 uA,       extracted
                                                                stretch 40
Output error before trim, code 16                  0.388%       6%           extracted
Output error after trim, over supply,              0.329%       1%           extracted
temperature and 0 to 50 mA
Load regulation, 0 to 50 mA at 3.0 V, -40 C        0.195%       1%           extracted
Phase margin, 0 to 50 mA, 0.7 to 1.3 uF,           51.9 deg     45 deg min   extracted
10 to 100 mOhm (worst at 5 mA)
Gate pole over loop crossover, worst load          15.8         1 min        extracted
Undershoot, 1 to 50 mA in 1 us, worst of           12.0 mV      90 mV        extracted
0.7 and 1.3 uF, 10 and 100 mOhm
Undershoot, 0 to 50 mA in 1 us, from no load       21.8 mV      90 mV [1]    extracted
PSRR at 10 kHz, 50 mA                              54.0 dB      40 dB min    extracted
Whole macro, power-up, trim search, 50 mA          0.211%       1%           extracted
VOUT rise, 10 to 90%, after a 10 us ramp           95.6 us      30 to        extracted
                                                                150 us [1]
VIN current peak at power-up, 1.3 uF               28.3 mA      60 mA [1]    extracted
VOUT above its settled value at power-up           0.38 mV      9 mV [1]     extracted
VOUT inside 1% after the supply ramp, no load      151.7 us     200 us [1]   extracted
VOUT inside 1% after the ramp, 36 Ohm, 1.3 uF      152.3 us     300 us [1]   extracted
VOUT at which READY rises, share of 1.8 V          90.4%        89 to        schematic
                                                                92% [1]
Load current at VOUT 10% low, 3.0 and 5.5 V        90.9 mA      60 to        extracted
                                                                200 mA [1]
VIN current into a 50 mOhm short, held, 5.5 V      127.7 mA     200 mA [1]   extracted
Limit loop phase margin                            65.5 deg     45 deg [1]   extracted
Trim step between adjacent codes                   0.400%       0.39 to      schematic
                                                                0.41% [1]
Level shifter delay, 3.0 and 5.5 V                 5.7 ns       100 ns [1]   schematic
=================================================  ===========  ===========  ===============

[1] Project row.

The quiescent current at tt divides among the blocks as follows (testbench
iq_blocks, extracted core, each block's VIN current through its own
zero-volt source, at no load in regulation, same run).

==========================================  ==========
Block                                       Current
==========================================  ==========
Core: amplifier and follower                22.9 uA
Ladder                                      5.03 uA
Bias, start-up and supply monitor           4.54 uA
Soft-start and power-good                   0.16 uA
Current limit                               0.016 uA
Comparator, CMP_EN low                      0.0002 uA
Level shifters                              0.0001 uA
Total                                       32.6 uA
==========================================  ==========

The total is 23.2 uA at ss_cold, 32.7 uA at ff_cold and 44.95 uA at ff_hot,
where the core draws 15.2, 22.1 and 32.7 uA (project row: 50 uA at every
corner).

5.2 Characteristics over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst figure at each corner is given below, over every load, capacitor,
ESR and supply that the row's testbench sweeps.

=============================================  ========  ========  ========  ========  ==============
Parameter                                      tt        ss_cold   ff_cold   ff_hot    Limit
=============================================  ========  ========  ========  ========  ==============
Phase margin (deg)                             51.9      52.3      52.1      50.4      45 min
Gate pole over crossover                       15.8      14.4      19.2      16.6      1 min
C1 margin of the follower                      3.89      4.11      3.54      3.25      1 min
C1 over the V1 parasitic                       212       226       194       174       10 min [1]
Output error after trim (%)                    0.329     0.448     0.367     0.367     1
Output error before trim, code 16 (%)          0.388     0.304     0.359     0.497     6
Load regulation at 3.0 V, -40 C (%)            0.195     0.199     0.192     0.192     1
Undershoot, 1 to 50 mA (mV)                    12.0      13.3      9.4       13.3      90
Undershoot, 0 to 50 mA (mV)                    21.8      23.1      16.1      25.1      90 [1]
PSRR at 10 kHz, 50 mA (dB)                     54.0      54.3      54.8      53.8      40 min
Quiescent current, no load (uA)                32.6      23.2      32.7      45.0      50 [1]
Whole macro after trim search, 50 mA (%)       0.211     0.104     0.206     0.150     1
VOUT peak at power-up (V)                      1.807     1.806     1.807     1.809     1.98 [1]
VOUT inside 1% after the ramp (us)             151.7     184.9     126.3     113.2     200 [1]
VOUT rise, 10 to 90% (us)                      95.6      122.5     82.3      72.6      30 to 150 [1]
VIN current peak at power-up (mA)              28.3      20.3      32.3      39.0      60 [1]
VOUT above its settled value (mV)              0.38      0.65      0.52      0.39      9 [1]
VOUT inside 1% in 36 Ohm (us)                  152.3     185.6     126.6     113.8     300 [1]
READY restarts after a brown-out               yes       yes       yes       yes       yes [1]
VIN current peak on that restart (mA)          31.6      25.7      35.6      40.5      60 [1]
READY over VCORE, power-up into a short        <0.0001   <0.0001   <0.0001   <0.0001   0.1 [1]
READY falls in a short, rises after it         yes       yes       yes       yes       yes [1]
Lowest READY over VCORE in the steps           1.00      1.00      1.00      1.00      0.9 min [1]
VOUT where READY rises (% of 1.8 V)            90.44     90.41     90.41     90.49     89 to 92 [1]
VOUT where READY falls (% of 1.8 V)            88.14     88.11     88.33     87.92     85 to 89.5 [1]
READY hysteresis at VOUT (mV)                  41.5      41.4      37.5      46.3      20 min [1]
Load current at VOUT 10% low (mA)              90.9      78.4      80.5      105.1     60 min [1]
                                               91.6      78.9      81.2      109.1     200 [1]
VIN current into a short, held (mA)            127.7     117.0     121.6     144.9     200 [1]
VOUT inside 1% after the short (us)            24.9      29.0      26.9      21.1      200 [1]
VOUT peak after the short (V)                  1.817     1.815     1.814     1.821     1.98 [1]
Limit loop phase margin (deg)                  65.5      65.4      64.0      85.1      45 min [1]
Limit output into vea at 50 mA (nA)            0.002     0.003     0.002     0.031     300 [1]
Limit output over the amplifier's sink         3.83      2.69      3.54      4.39      2 min [1]
Comparator current, CMP_EN low (nA)            0.17      0.08      0.17      8.09      100 [1]
VOUT shift at comparator enable (mV)           0.230     0.161     0.283     0.267     3.6 [1]
Trim step, smallest (%)                        0.400     0.400     0.402     0.398     0.39 min [1]
Trim step, largest (%)                         0.400     0.401     0.403     0.399     0.41 [1]
Level shifter delay (ns)                       5.7       5.7       4.3       6.0       100 [1]
Wrong comparator decisions                     0         0         0         0         0 [1]
ok threshold on a slow return (V)              2.54      2.65      2.53      2.40      2.2 to 2.8 [1]
Model undershoot against transistors (%)       7.80      7.47      8.18      4.46      15
Model rise time against transistors (%)        6.28      4.09      7.32      7.30      15 [1]
Model short current against transistors (%)    8.67      0.06      0.12      0.11      15 [1]
=============================================  ========  ========  ========  ========  ==============

[1] Project row.

The output error after trim is the worst over 3.0, 5.0 and 5.5 V, -40, 27
and 125 C, and 0, 10 and 50 mA, after a search at 27 C, 5.0 V and 10 mA. The
quiescent current's locked row is specified at tt only. At every corner the
bias cell has settled by the end of the supply ramp, against a limit of
50 us, ok falls on a slow dip of VIN to 2.0 V and rises again, and ok is
never high while a bias output is more than 5% from its final value (project
rows). The knee row gives the lower figure of 3.0 and 5.5 V above the
higher. READY's thresholds come from the power-good testbench, which holds
the soft-start block, the bias and the ladder with VOUT as a source. The
phase margin is lowest at 5 mA everywhere, with 1.3 uF and 10 mOhm at tt and
ss_cold and 0.7 uF and 10 mOhm at ff_cold and ff_hot.

5.3 Mismatch
~~~~~~~~~~~~

Mismatch runs use fixed seeds at tt. The output error after trim is taken
over 8 samples, each trimmed by its own search and then checked at every
supply, temperature and load. The untrimmed error is taken over 16 samples at
code 16.

================================================  ==========  ===========  =======
Parameter                                         Samples     Worst        Limit
================================================  ==========  ===========  =======
Output error after trim, every condition          8           0.429%       1%
Output error before trim, code 16                 16          0.902%       6%
================================================  ==========  ===========  =======

Outside CI, ``make crossings`` (doc/crossings.rst) runs the blocks'
shortest testbenches at five crossings of the specification's ranges, the
trim testbench at the same five, the whole macro at one, and the mismatch
rows at ss_cold and ff_hot, on a clean clone of commit b648dfa. After trim
the worst sample is 0.533% at ss_cold and 0.482% at ff_hot, and before trim
0.851% and 0.997%. At the crossings the trimmed error is 0.278 to 0.491%.
All 45 cases pass. The knee lies at 72.9 mA at least, and the restart after
a brown-out at ss, -40 C, 3.0 V with low resistors and capacitors draws
55.1 mA against the 60 mA of the inrush row, the least margin of that row.

6. Typical curves
-----------------

The curves are drawn by ``doc/plots/plot.py`` (``make plots``) from the
project's testbenches at tt, run outside CI on the circuits of commit
9c7578a, which are those of section 5.

The loop gain at no load, 1 mA and 50 mA, with 0.7 uF and 10 mOhm, comes
from the stability testbench. The crossover rises with the load, and the
phase stays above 45 degrees at each.

.. image:: plots/loop_gain_tt.png

Supply rejection at 50 mA, from the PSRR testbench, is shown for the two
capacitor values. It is 54 dB at 10 kHz and falls to about 37 dB near
1 MHz, above the crossover, with 0.7 uF.

.. image:: plots/psrr_tt.png

The load step from 1 to 50 mA with 1 us edges, 1 uF and 50 mOhm, is shown
with the real-number model's response on the same step (section 9). On the
release to no load VOUT rises by about 11 mV, and the output discharge in
isagate_pass pulls it back about 30 us later.

.. image:: plots/loadstep_tt.png

Power-up from 0 V with a 10 us ramp of VIN, 1.3 uF and no load, from the
start-up testbench. The gate is held at VIN until ok rises, and ss is
released a few us later. VOUT then follows the ramp of ss, and the supply
current stays near 20 mA, Cout times the ramp's slope, after a short peak
while the loop catches the ramp.

.. image:: plots/powerup_tt.png

VOUT shorted through 50 mOhm at 5.5 V for 50 us and released, with 1.3 uF
and 100 mOhm of ESR, from the short-circuit testbench. The supply current
peaks while the limit's comparison node slews, settles at 128 mA within
about 5 us and is held there. After the release VOUT returns inside 1% within
25 us, without overshoot beyond 1.82 V.

.. image:: plots/short_tt.png

The load line of the current limit at 3.0 and 5.5 V, from the knee
testbench, a slow sweep of a conductance load. VOUT is 10% low at 91 and
92 mA. There is no foldback, so a short draws the held current above.

.. image:: plots/limit_knee_tt.png

The output at each trim code with a 1.2 V reference, and the step between
adjacent codes relative to the nominal output, come from the ladder
testbench.

.. image:: plots/trim_steps_tt.png

7. Soft-start, READY and current limit
--------------------------------------

The soft-start charges a 4.4 pF MIM capacitor at node ss from two strings of
1 um wide PMOS devices on the bias gate, about 46 nA at tt. ss drives a
second device on the reference side of the amplifier's input pair, so the
loop regulates fb to the lower of VREF and ss and VOUT follows 1.5 times ss.
While ok is low, at power-up and in a brown-out that drops ok, a small
capacitor samples fb, and ss is held at 0 V. When ok rises, a follower lifts
ss to the sampled level, which is 0 V at a power-up and the level that the
output still holds after a brown-out, and the ramp starts from there about
10 us later at tt, once the follower has brought the gate back from VIN to
the pass threshold. The loop therefore has no ramp to catch at a restart.
After the ramp ss goes on to VIN, where its device is off. A detector trips when
ss passes two NMOS Vgs (1.8 to 2.2 V).

READY is the AND of that detector, ok and a power-good comparator. The
comparator is a PMOS pair on 100 nA that compares the ladder's power-good
tap, 0.7384 of VOUT, with VREF, whose input it loads with a gate only. It
trips with VOUT at about 90% of its target, and a third input device joined
on the reference side while the output is good gives it about 40 mV of
hysteresis at VOUT. READY leaves through a VCORE output stage whose pull-up
is gated from the VIN side, so READY stays low while VIN is not up. Once ss
has reached VIN the block draws little more than the comparator's 100 nA
(section 5).

The current limit senses the pass current in a slice of 1/1000 of the pass
device, with the same gate and source. The slice's current is mirrored into
a degenerated mirror and compared with a threshold current from the bias.
Above the threshold the comparison node falls and turns on a PMOS that
sources current into vea, which lifts the gate through the follower. A
2.8 pF MIM at the comparison node sets the limit loop's dominant pole, so
the loop crosses at 0.56 to 1.05 MHz at tt, ss_cold and ff_cold, and at
0.26 to 0.29 MHz at ff_hot and 5.5 V, into a short and 10% past the knee,
below the amplifier-output pole and
the gate pair. The output is capped by a PMOS from the bias gate at 2.69 to
9.0 times the amplifier's sink current (project row limit_over_sink, at
least 2), and leaks at most 0.00003 uA into vea at 50 mA (project row
limit_leak, at most 0.3 uA). The threshold branch is in series with the
mirror, so the block draws nothing at no load. There is no
foldback. The sense diode also feeds the follower's load-following mirrors
(section 1), which add 1/12500 of the load current to I2 and 1/3000 to I1.

The table below gives the figures of the two modes that section 5 does not
list. The soft-start figures are at no load unless stated, the limit figures
are the worst of 3.0 and 5.5 V, 0.7 and 1.3 uF.

=================================================  ========  ========  ========  ========
Figure                                             tt        ss_cold   ff_cold   ff_hot
=================================================  ========  ========  ========  ========
ok after VIN passes 2.5 V (us)                     23.7      18.6      17.9      16.8
READY after ok, top testbench (us)                 213       246       199       141
ss at which the ramp's detector trips (V)          2.04      1.83      2.19      1.79
VIN current peak, power-up into 36 Ohm (mA)        62.9      59.9      66.7      66.9
READY back after a brown-out, from VIN's           148       157       143       94
return (us)
READY falls after a short of 50 mOhm (us)          0.105     0.113     0.096     0.089
READY falls after VOUT steps to 1.0 V (us)         0.149     0.160     0.132     0.127
Short-circuit current peak at 3.0 V (mA)           324       251       388       261
Time until within 10% of the held current,         8.9       11.6      4.8       0.16
3.0 V (us)
Short-circuit current peak at 5.5 V (mA)           763       992       984       544
Time until within 10% of the held current,         5.4       5.2       3.1       9.7
5.5 V (us)
Limit loop crossover, into a short (MHz)           0.72 to   0.59 to   0.94 to   0.018 to
                                                   0.82      0.71      1.05      0.29
Main loop phase margin where the limit sets in,    79.5      78.9      83.0      92.0
VOUT 1% low (deg)
=================================================  ========  ========  ========  ========

The ok delay and the detector's level come from the model bench's
transistor power-up, the brown-out figures from the soft-start testbench,
the fall of READY in a short from the short-circuit testbench, and its fall
on a step of VOUT from the power-good testbench (schematic). At ff_hot and
3.0 V the follower's gate clamp holds the gate in a short, the limit loop
crosses at 13 to 18 kHz with 85 degrees or more, and the short's peak lasts
only 0.16 us.

The brown-out testbench holds VIN at 1.0 V for 100 us with 180 Ohm on the
output, which is 10 mA at 1.8 V. VOUT falls to about 1.0 V and READY falls.
After VIN returns, ss starts from the sample of fb taken while ok was low,
so the loop closes on the level that the output holds and has no ramp to
catch. The restart's supply peak is 25.7 to 40.5 mA (project row: 60 mA).

Into a short at 5.5 V the macro dissipates up to 0.8 W (145 mA at ff_hot),
and about 1 W with the limit at its 200 mA bound. The macro has no thermal
shutdown, and ngspice models no self-heating, so the chip must limit how long
a short may last. The short-circuit figures are electrical only.

8. Trim at test
---------------

The output is trimmed once at 27 C, 5.0 V and 10 mA at each part, in the
following steps.

1. Apply VIN, VREF at 1.2 V, VCORE and a 10 mA load.
2. Drive VTGT at 1.2024 V, which is 1.2 V plus half a trim step referred to
   the sense tap, and run CMP_CLK at 1 MHz.
3. Release rst_n, and give start a rising edge. The start may come while
   the soft-start ramp is still running: the search waits for READY. It
   then asserts CMP_EN, and for each bit from the MSB walks the code one
   step a clock towards the trial value, waits 32 clocks and samples
   CMP_OUT. A trial bit is kept while the sense tap lies at or below VTGT.
4. When done rises, CMP_EN is low again and the trim output holds the code
   on TRIM[4:0] until the next search or reset.

The search ends on the highest code whose sense tap does not exceed VTGT, so
the trimmed output lies within half a step of 1.8 V. A search takes 200
clocks at most (0.2 ms) after READY. In the top testbench the start comes at
36.2 us, 131 to 242 us before READY, and done follows at 352 to 465 us. The
comparator draws 0.008 uA at most while CMP_EN is low (project row:
0.1 uA). When CMP_EN rises its input stays parked on VTGT for a hold of 3.8
to 10.7 us while its first stage settles, and its wake-up moves VOUT by
0.283 mV at most (project row: 3.6 mV).

9. Real-number model
--------------------

model/isagate_model.sv is a real-number model of the macro in
SystemVerilog for the chip's own simulations. It has the macro's ports, with
VIN, VREF, VTGT and the load current as reals, and steps at a fixed 1 ns.
Its equations follow the circuit, as listed below.

====================  ==========================================================
Part                  Equation in the model
====================  ==========================================================
Error amplifier       transconductance with a folding pole and tanh current
                      limits, into Ro_p, two series Rz-Cz sections to VIN and
                      the output capacitance, on the lower of VREF and ss
Follower              second-order pair from vea to the gate, with its DC gain
                      and level shift, frequency and damping taken at 1 and
                      50 mA and interpolated on the pass current
Pass device           fitted Id(Vsg, Vsd) from weak to strong inversion, with
                      length modulation and a triode region for dropout
Current limit         pass current clipped at a limit interpolated between
                      3.0 and 5.5 V, and between VOUT 10% low and a short
Output                Cout behind its ESR, the load and the ladder current
Ladder                fb ratio of each code, sense ratio 2/3
Supply monitor        ok a fixed delay after VIN passes 2.5 V, gate and
                      amplifier output held at VIN while ok is low
Soft-start            ss follows fb while ok is low, so a restart ramps on
                      from the output's level, and is charged at a constant
                      current into its capacitance while ok is high; READY
                      once ss passes its level with ok high and VOUT inside
                      the power-good band, with its rising and falling
                      thresholds
Comparator            offset at the sense tap, decided at the rising CMP_CLK
                      edge while CMP_EN is high, 10 ns after the edge
Supply current        standing current, plus the follower's load-following
                      share of the pass current, plus the comparator's while
                      enabled
====================  ==========================================================

The command bench ``model`` (benches/model.py) takes the parameters at each
corner from ngspice runs of the blocks, through the same netlists as
section 5, with the extracted core. The amplifier and follower parameters
come from AC and DC runs of the regulator with the loop opened at fb for AC,
at 1 and 50 mA. The pass device's come from sweeps of Vsg and Vsd, and the
ladder's from a sweep of the 32 codes. The soft-start current and
capacitance come from ss held in the regulator, swept and driven in AC. The
limit's four points are the pass currents with VOUT held 10% low and
shorted through 50 mOhm, at 3.0 and 5.5 V. ok's delay and READY's level come
from a transistor power-up with a 10 us ramp, because the detector has
hysteresis. Only the comparator's offset (22 uV) and current (6.2 uA) are
typical values from the comparator testbench, and are not taken at each
corner. Each parameter's source is named beside it in the model, and its
defaults are the tt extraction of the run of section 5, except
QUIESCENT_CURRENT and FOLLOWER_LOAD_SHARE, whose defaults are not from that
run: they date from before the follower's current followed the load.

The bench then runs the model in Icarus and the transistors in ngspice on
three cases: the load step from 1 to 50 mA in 1 us with 1 uF and 50 mOhm,
the power-up from 0 V with a 10 us ramp and no load, and a short of
50 mOhm held for 40 us. The table below gives the agreement at each corner.

=======  ==================  ====================  =====================
Corner   Undershoot (mV)     Rise, 10 to 90% (us)  Short, held (mA)
         model, transistors  model, transistors    model, transistors
=======  ==================  ====================  =====================
tt       10.69, 11.60        101.1, 95.1           125.0, 115.0
ss_cold  11.91, 12.87        127.1, 122.1          99.6, 99.7
ff_cold  8.06, 8.78          88.0, 82.0            121.2, 121.4
ff_hot   12.10, 12.66        77.4, 72.1            144.5, 144.6
=======  ==================  ====================  =====================

The differences are 4.5 to 8.2% in undershoot (limit 15%), 4.1 to 7.3% in
rise time and 0.06 to 8.7% in short-circuit current (project rows, limit
15%). The model's undershoot is 0.6 to 1.0 mV below the transistors' at
every corner; it was within 2% of them before the follower's current
followed the load (commit 0f8136c). The model's rise is 5 to 6 us slower
than the transistors' at every corner. At tt, between the two supplies where
the limit points are taken, the model's short current is the straight-line
interpolation, 8.7% above the transistors'. The follower's load-following
share of the supply current is taken from the regulator's supply current at
1 and 50 mA, 1530 to 1760 ppm of the pass current over the corners.

The same command also compares the DC figures below. The output at each
code is the model's against the regulator's operating point at codes 0, 16
and 31, at 10 mA.

==================================  ========================  ========================
Figure                              Model                     Transistors
==================================  ========================  ========================
Output at 1 mA, tt                  1.8054 V                  1.8055 V
Load regulation 1 to 50 mA, tt      1.97 mV                   2.06 mV
Load regulation 1 to 50 mA, ff_hot  2.82 mV                   2.54 mV
Output at codes 0, 16, 31, tt       1.6890, 1.8045, 1.9128 V  1.6891, 1.8046, 1.9128 V
Trim step over the corners          0.398 to 0.403%           0.398 to 0.403%
==================================  ========================  ========================

The planted ladder fault of the sign-off (a step resistor typed 3 um too
long between codes 20 and 21) shows in the model as well. On a patched copy
of c159a2c, run outside CI at tt, the model bench printed a largest trim
step of 0.548% (0.400% unpatched) and an output at code 31 of 1.9159 V
(1.9141 V unpatched).

The model's load regulation at ff_hot is about 10% above the transistors',
because the amplifier's operating points at 1 and 50 mA differ there in
their rest drop, and the model takes the mean. The output discharge of
isagate_pass, which acts only after the load is released, is not modelled,
and neither is the peak of the short-circuit current before the limit
settles. The model's response on the tt load step is drawn with the
transistors' in section 6.

10. Trim search logic
---------------------

The trim search (rtl/isagate_trim.sv) is a successive approximation over
the five bits with a reset code of 16. For each bit it walks the code one
step a clock towards the trial value, so the error amplifier stays linear,
then waits 32 clocks and samples CMP_OUT. It holds a start until READY is
high (section 3). In a short Icarus run of the search alone, outside CI, a
search from reset to code 31 took 183 clocks, and a restart from code 31 to
code 0 took 199.

The search is checked in Icarus around the real-number model (section 9) by
the command bench ``logic`` (benches/logic.py), which runs four testbenches,
the search testbench's 22 parts shared out over four simulations, three
simulations at a time. Their cases and results in the run of section 5 are
listed below.

=====================  =================================================  ==========
Testbench              Cases                                              Result
=====================  =================================================  ==========
tb_trim_search.sv      22 parts at 5.0 V, 10 mA: untrimmed errors of      22 of 22 pass
                       -10, -8, -6, 0, +6 and +8%, and 16 drawn over
                       +/-6% (seed 20417), half of them with a drawn
                       comparator offset of up to 2 mV
tb_trim_sequence.sv    first search, restart after done, start held       6 of 6 pass
                       high, start during a search, reset during a
                       search, search after that reset
tb_trim_power.sv       start 5 us after ok on the slowest ramp, before    5 of 5 pass
                       READY, ending at the ideal code; a part that does
                       not wait for READY ends at code 24 against 7; a
                       brown-out during a search, which waits again and
                       still ends at the ideal code
tb_trim_reset.sv       reset at power-up and 40 clocks into a search,     0 unknowns
                       with the clock, start, ready and cmp at X or
                       toggling
=====================  =================================================  ==========

Each part's expected code is taken from the model's own ladder, as the
highest code whose settled sense tap, plus the comparator offset, lies at or
below VTGT. After each search the code must equal it, with done high and
busy and CMP_EN low. The reset test counts every X or Z on trim, cmp_en,
busy and done while reset is held and after its release.

The search is placed and routed by the stock OpenROAD flow of the PDK
(sky130hd) through ``flow/run.sh``, at 10 MHz, ten times its rated clock,
with a 5% derate in the SDC. The slow corner is ss_n40C_1v60 and the fast
corner is ff_n40C_1v95, the characterised libraries nearest to the logic
supply at ss_cold and ff_cold. The ready input is timed like the other
inputs. The results of the command bench ``flow`` are given below.

==================================  ========
Figure                              Value
==================================  ========
Setup slack, worst of both corners  76.78 ns
Hold slack, worst of both corners   0.094 ns
Routing and DRC violations          0
==================================  ========

The DRC count adds the detailed router's violations, the nets that break the
antenna rule, and the items of the flow's KLayout DRC of the final GDS. The
platform's DRC deck checks the metal layers only. The flow's own LVS is not
run, and the routed block is not checked by Magic or Netgen.

11. Drawn core
--------------

The error amplifier and the follower are drawn as one cell, isagate_core,
of 337.1 by 56 um (18,879 um2), by a Magic script (layout/isagate_core.tcl)
from the PDK's device generators. It was redrawn for the leaner amplifier,
whose load resistors and lead-lag capacitors grew, and for the follower's
load-following mirrors and its 10 pF C1. The input pair is one row of 34
fingers of 10/1 um: the feedback and reference devices in ABBA ABBA order in
the middle, and the balancing copy and the soft-start device in DSSD order
at each end, so all four share one centroid, with a dummy at each end. The
folding mirror and cascodes are interdigitated, the tail and follower
current sources are split around their reference diodes, and every group
has a guard ring. M1, M2, R1 and C1 of the follower sit together, so V1
stays short, and the two load-following gates (isense) are joined on metal3
along the foot. ss enters at the left edge with the other inputs, and vea
leaves at the foot on metal3, away from the gate. The cell passes DRC in the
PDK's KLayout deck and in Magic's full rules, and LVS matches, in the run of
section 5 (configuration isagate_core). Its extraction is capacitance only.
The stability testbench reads 69 to 81 fF at vea at 50 mA over the corners,
with the limit's output device and the follower's input, and the amplifier's
output pole then stays 5.3 times the crossover or more. The core's own
configuration holds C1 at 174 times the extracted V1 parasitic at least
(ff_hot), against a project limit of 10, and its planted via fault is still
caught by LVS.

The amplifier sits on the left, with its lead-lag capacitors along the top
and its load resistors below them, the follower's devices in the middle, and
C1's eight units on the right.

.. image:: plots/core_layout.png

12. Open and unmet rows
-----------------------

The pending list of the sign-off (signoff/pending) is empty in the run of
section 5, and every row of the specification and every project row is met,
the stretch row of the quiescent current included (32.6 uA at tt against
40 uA).

All 45 cases of the corner crossings, outside CI, pass on commit b648dfa.
The restart after a brown-out at ss, -40 C, 3.0 V with low resistors and
capacitors, which drew 62.1 mA against 60 mA before the restart followed the
output's level, now draws 55.1 mA (25.7 to 40.5 mA at the locked
corners).

The following checks were not run, or cover less than their names suggest.

* The sign-off runs no density or antenna rules on the drawn core.
* The flow's DRC deck checks the metal layers of the routed trim search only,
  and the flow's LVS is not run.
* The buffer testbench probes V1 by its extracted name, so it does not run
  on the core's schematic.
* The testbenches that solve the regulator from an operating point carry a
  1 MOhm resistor from the bias's ok delay node to its pull-up's source,
  and the trim testbench also ties the soft-start's two held samples (1 GOhm
  from smp to fb, 1 TOhm from pus to gnd). They carry no current, or only
  junction leakage, at the operating point, and let the solver find it
  (design review, sections 8 and 10). A chip-level simulation that starts
  the macro from an operating point may need the same help, or a power-up
  transient.
* The load step from no load starts from the operating point at no load,
  the state after any idle time, and holds 20 us before the step.
* The model's comparator offset and current are taken at tt only.
* Only the core is drawn. The pass device, ladder, bias, comparator, level
  shifters, soft-start and current limit are schematics with estimated wire
  loads, and the macro has no layout or LEF yet.
