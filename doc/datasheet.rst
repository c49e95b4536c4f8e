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
unity-gain frequency at every load without a large standing current. The
output pole is then dominant from no load to full load.

A res_high_po ladder closes the loop. A 32:1 tree selector picks the
feedback tap, and so sets the 5-bit trim in steps of 0.4%. At test, a clocked
comparator checks a fixed sense tap at 2/3 of VOUT against a target voltage
from the tester, and the trim search in SystemVerilog steps the code from the
comparator's decisions. A beta-multiplier bias cell with its own start-up
feeds every block, and holds the pass gate at VIN until the bias has settled.

Every analog device is a 5 V (g5v0d10v5) device on VIN. The error amplifier
and the follower form the drawn core, isagate_core. The pass device, ladder,
bias, comparator and level shifters are schematics, simulated with junction
areas and estimated wire loads.

2. Block diagram
----------------

The figure below shows the blocks and the signals between them.

::

    VREF ──►┌────────┐  vea  ┌──────────┐ gate ┌──────┐
    fb ────►│  EA    ├──────►│   SSF    ├─────►│ pass ├──► VOUT ──┬── Cout + ESR
            └───▲────┘       │ R1-C1@V1 │      └──────┘          │   (external)
                │            └────▲─────┘                       ▼
         ┌──────┴─────┐           │ ok (gate hold)       ┌─────────────┐
         │ bias, ok   ├───────────┘                      │ ladder, Cff │── fb
         └────────────┘     TRIM[4:0] ─► level shifters ►│ 32:1 tree   │── sense
                                                         └─────────────┘
    VTGT ──►┌────────────┐◄── sense
            │ comparator ├──► CMP_OUT ──► trim search (rtl/isagate_trim.sv)
            └────────────┘◄── CMP_CLK, CMP_EN (level shifted)

The blocks are listed in the following table.

=================================  ======================  ====================================
Block                              Cell                    Source
=================================  ======================  ====================================
Bias, start-up and supply monitor  isagate_bias            design/isagate_bias.sp
Error amplifier                    isagate_ea              design/isagate_ea.sp
Super source follower              isagate_buffer          design/isagate_buffer.sp
Core (amplifier and follower)      isagate_core            design/isagate_core.sp, layout
Pass device and output discharge   isagate_pass            design/isagate_pass.sp
Ladder and tap selector            isagate_ladder          design/isagate_ladder.sp
Level shifter (7 instances)        isagate_level_shifter   design/isagate_level_shifter.sp
Trim comparator                    isagate_comparator      design/isagate_comparator.sp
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
VCORE      supply     1.62 to 1.98 V   low side of the level shifters
TRIM[4:0]  input      VCORE            trim code, 16 nominal, one step up raises VOUT by 0.4%
CMP_EN     input      VCORE            comparator enable, low for no current
CMP_CLK    input      VCORE            comparator and trim search clock, 1 MHz
VTGT       input      analog           tester target for the sense tap, 1.2024 V
CMP_OUT    output     VCORE            high when the sense tap lies above VTGT
=========  =========  ===============  ==================================================

The trim search, which sits in the VCORE domain of the chip, has the ports
below.

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
clk       input      CMP_CLK
rst_n     input      asynchronous reset, active low, sets the code to 16
start     input      a rising edge starts a search, ignored while busy
cmp       input      CMP_OUT
trim      output     TRIM[4:0]
cmp_en    output     CMP_EN, high while busy
busy      output     search in progress
done      output     search finished, trim holds the result
========  =========  ==========================================================

4. Operating conditions
-----------------------

The characteristics of section 5 hold under the following conditions.

=====================  ===================  ========================================
Parameter              Range                Note
=====================  ===================  ========================================
VIN                    3.0 to 5.5 V
Junction temperature   -40 to 125 C
Load current           0 to 50 mA
Output capacitor       0.7 to 1.3 uF        1 uF +/-30%, ESR 10 to 100 mOhm
VREF                   1.2 V                from the bench
VCORE                  1.62 to 1.98 V
CMP_CLK                1 MHz at most        the settle count is sized for 1 us a clock
=====================  ===================  ========================================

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

5. Electrical characteristics
-----------------------------

Every figure in this section, and in sections 8 to 10, comes from ``signoff
run signoff/isagate.toml`` in the clean-clone run of ``.ci/run`` on commit
5b304f2 (2026-12-24, 1402 s wall on 8 cores). Figures marked extracted come
from testbenches that hold the drawn core as its extracted netlist
(capacitance only), with the other blocks as schematics. Figures marked
schematic come from block testbenches without the core. The limits are the
specification's, except those marked as project rows.

5.1 Typical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the figures at tt (5.0 V, 27 C) with 1 uF and
50 mOhm unless a row names a range.

=================================================  ===========  ===========  ===============
Parameter                                          Typical      Limit        Netlist
=================================================  ===========  ===========  ===============
Output voltage, code 16, 10 mA (before trim)       1.806 V                   extracted
Output error before trim, code 16                  0.465%       6%           extracted
Output error after trim, over supply,              0.232%       1%           extracted
temperature and 0 to 50 mA
Load regulation, 0 to 50 mA at 3.0 V, -40 C        0.203%       1%           extracted
Phase margin, 0 to 50 mA, 0.7 to 1.3 uF,           55.3 deg     45 deg min   extracted
10 to 100 mOhm (worst at 50 uA)
Gate pole over loop crossover, worst load          9.8          1 min        extracted
Undershoot, 1 to 50 mA in 1 us, 1.3 uF, 10 mOhm    11.2 mV      90 mV        extracted
PSRR at 10 kHz, 50 mA                              55.0 dB      40 dB min    extracted
Quiescent current, no load                         58.4 uA      80 uA        extracted
Whole macro, power-up, trim search, 50 mA          0.142%       1%           extracted
VOUT peak at power-up, no load                     1.829 V      1.98 V [1]   extracted
VOUT inside 1% after the supply ramp, no load      37.4 us      200 us [1]   extracted
Trim step between adjacent codes                   0.400%       0.39 to      schematic
                                                                0.41% [1]
Level shifter delay, 3.0 and 5.5 V                 5.7 ns       100 ns [1]   schematic
=================================================  ===========  ===========  ===============

[1] Project row.

5.2 Characteristics over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst figure at each corner is given below, over every load, capacitor
and ESR that the row's testbench sweeps.

=============================================  ========  ========  ========  ========  ============
Parameter                                      tt        ss_cold   ff_cold   ff_hot    Limit
=============================================  ========  ========  ========  ========  ============
Phase margin (deg)                             55.3      55.1      55.5      55.4      45 min
Gate pole over crossover                       9.8       11.0      8.3       11.5      1 min
C1 margin of the follower                      5.10      5.63      4.47      4.69      1 min
C1 over the V1 parasitic                       71.5      75.8      64.0      64.6      10 min [1]
Output error after trim (%)                    0.232     0.237     0.256     0.256     1
Output error before trim, code 16 (%)          0.465     0.375     0.441     0.615     6
Load regulation at 3.0 V, -40 C (%)            0.203     0.209     0.198     0.198     1
Undershoot, 1 to 50 mA (mV)                    11.2      12.5      8.6       12.2      90
PSRR at 10 kHz, 50 mA (dB)                     55.0      55.2      55.4      53.9      40 min
Whole macro after trim search, 50 mA (%)       0.142     0.237     0.131     0.054     1
VOUT peak at power-up (V)                      1.829     1.820     1.829     1.832     1.98 [1]
VOUT inside 1% after the ramp (us)             37.4      49.8      28.1      33.3      200 [1]
VOUT shift at comparator enable (mV)           0.084     0.233     0.103     0.093     3.6 [1]
Trim step, smallest (%)                        0.400     0.401     0.402     0.398     0.39 min [1]
Trim step, largest (%)                         0.400     0.401     0.403     0.399     0.41 [1]
Level shifter delay (ns)                       5.7       5.7       4.3       6.0       100 [1]
Wrong comparator decisions                     0         0         0         0         0 [1]
Model undershoot against transistors (%)       1.65      1.69      1.92      0.70      15
=============================================  ========  ========  ========  ========  ============

[1] Project row.

The output error after trim is the worst over 3.0, 5.0 and 5.5 V, -40, 27
and 125 C, and 0, 10 and 50 mA, after a search at 27 C, 5.0 V and 10 mA. The
quiescent current is specified at tt only. At every corner the bias cell
has settled by the end of the supply ramp, against a limit of 50 us.

5.3 Mismatch
~~~~~~~~~~~~

Mismatch runs use fixed seeds at tt. The output error after trim is taken
over 8 samples, each trimmed by its own search and then checked at every
supply, temperature and load. The untrimmed error is taken over 16 samples at
code 16.

================================================  ==========  ===========  =======
Parameter                                         Samples     Worst        Limit
================================================  ==========  ===========  =======
Output error after trim, every condition          8           0.557%       1%
Output error before trim, code 16                 16          0.653%       6%
================================================  ==========  ===========  =======

Outside CI, the crossings run on commit 334a3ab (``make crossings``,
doc/crossings.rst) adds mismatch at ss_cold and ff_hot, on the same
circuits. After trim the worst sample is 0.50% at ss_cold and 0.44% at
ff_hot, and before trim 0.58% and 0.79%.

6. Typical curves
-----------------

The curves are drawn by ``doc/plots/plot.py`` (``make plots``) from the
project's testbenches at tt, run outside CI on commit 7e7addc.

The loop gain at no load, 1 mA and 50 mA, with 0.7 uF and 10 mOhm, comes
from the stability testbench. The crossover rises with the load, and the
phase stays above 45 degrees at each.

.. image:: plots/loop_gain_tt.png

Supply rejection at 50 mA, from the PSRR testbench, is shown for the two
capacitor values. It is 55 dB at 10 kHz and falls to about 39 dB near the
crossover with 0.7 uF.

.. image:: plots/psrr_tt.png

The load step from 1 to 50 mA with 1 us edges, 1 uF and 50 mOhm, is shown
with the real-number model's response on the same step (section 8). After
the release to no load the output discharge in isagate_pass pulls VOUT back.

.. image:: plots/loadstep_tt.png

Power-up from 0 V with a 10 us ramp of VIN, 0.7 uF and no load, from the
start-up testbench. The gate is held at VIN until the bias has settled.

.. image:: plots/powerup_tt.png

The output at each trim code with a 1.2 V reference, and the step between
adjacent codes relative to the nominal output, come from the ladder
testbench.

.. image:: plots/trim_steps_tt.png

7. Trim at test
---------------

The output is trimmed once at 27 C, 5.0 V and 10 mA at each part, in the
following steps.

1. Apply VIN, VREF at 1.2 V, VCORE and a 10 mA load, and wait for VOUT to
   settle (50 us at most after the supply ramp ends).
2. Drive VTGT at 1.2024 V, which is 1.2 V plus half a trim step referred to
   the sense tap, and run CMP_CLK at 1 MHz.
3. Release rst_n, and give start a rising edge. The search asserts CMP_EN,
   then for each bit from the MSB walks the code one step a clock towards the
   trial value, waits 32 clocks and samples CMP_OUT. A trial bit is kept
   while the sense tap lies at or below VTGT.
4. When done rises, CMP_EN is low again and the trim output holds the code
   on TRIM[4:0] until the next search or reset.

The search ends on the highest code whose sense tap does not exceed VTGT, so
the trimmed output lies within half a step of 1.8 V. A search takes 200
clocks at most (0.2 ms). The comparator draws no current while CMP_EN is
low, and its wake-up moves VOUT by 0.233 mV at most (project row: 3.6 mV).

8. Real-number model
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
                      the output capacitance
Follower              second-order pair from vea to the gate, with its DC gain
                      and level shift, frequency and damping taken at 1 and
                      50 mA and interpolated on the pass current
Pass device           fitted Id(Vsg, Vsd) from weak to strong inversion, with
                      length modulation and a triode region for dropout
Output                Cout behind its ESR, the load and the ladder current
Ladder                fb ratio of each code, sense ratio 2/3
Comparator            offset at the sense tap, decided at the rising CMP_CLK
                      edge while CMP_EN is high, 10 ns after the edge
Supply current        standing current plus the comparator's while enabled
====================  ==========================================================

The command bench ``model`` (benches/model.py) takes the parameters at each
corner from three ngspice runs of the blocks, through the same netlists as
section 5, with the extracted core. The amplifier and follower parameters
come from AC and DC runs of the regulator with the loop opened at fb for AC,
at 1 and 50 mA. The pass device's come from sweeps of Vsg and Vsd, and the
ladder's from a sweep of the 32 codes. Only the comparator's offset (22 uV)
and current (6.2 uA) are typical values from the comparator testbench, and
are not taken at each corner. Each parameter's source is named beside it in
the model. The bench then runs the model in Icarus and the transistors in
ngspice on the same load step, from 1 to 50 mA in 1 us with 1 uF and
50 mOhm, and compares the two undershoots. The table below gives the
agreement at each corner.

=======  ================  ===========  ==========  =====
Corner   Model undershoot  Transistors  Difference  Limit
=======  ================  ===========  ==========  =====
tt       10.47 mV          10.65 mV     1.65%       15%
ss_cold  11.93 mV          12.13 mV     1.69%       15%
ff_cold  7.93 mV           8.09 mV      1.92%       15%
ff_hot   11.70 mV          11.62 mV     0.70%       15%
=======  ================  ===========  ==========  =====

The same command also compares the DC figures below. The output at each
code is the model's against the regulator's operating point at codes 0, 16
and 31, at 10 mA.

==================================  ========================  ========================
Figure                              Model                     Transistors
==================================  ========================  ========================
Output at 1 mA, tt                  1.8067 V                  1.8067 V
Load regulation 1 to 50 mA, tt      2.01 mV                   2.03 mV
Load regulation 1 to 50 mA, ff_hot  2.82 mV                   2.55 mV
Output at codes 0, 16, 31, tt       1.6902, 1.8057, 1.9141 V  1.6902, 1.8057, 1.9141 V
Trim step over the corners          0.398 to 0.403%           0.398 to 0.403%
==================================  ========================  ========================

The planted ladder fault of the sign-off (a step resistor typed 3 um too
long between codes 20 and 21) shows in the model as well. On a patched copy
of c159a2c, run outside CI at tt, the model bench printed a largest trim
step of 0.548% (0.400% unpatched) and an output at code 31 of 1.9159 V
(1.9141 V unpatched).

The model's load regulation at ff_hot is about 10% above the transistors',
because the amplifier's operating points at 1 and 50 mA differ there by
36 mV in their rest drop, and the model takes the mean. The output discharge
of isagate_pass, which acts only after the load is released, is not
modelled. The model's response on the tt load step is drawn with the
transistors' in section 6.

9. Trim search logic
--------------------

The trim search (rtl/isagate_trim.sv) is a successive approximation over
the five bits with a reset code of 16. For each bit it walks the code one
step a clock towards the trial value, so the error amplifier stays linear,
then waits 32 clocks and samples CMP_OUT. In a short Icarus run of the
search alone, outside CI, a search from reset to code 31 took 183 clocks,
and a restart from code 31 to code 0 took 199.

The search is checked in Icarus around the real-number model (section 8) by
the command bench ``logic`` (benches/logic.py), which runs three testbenches.
Their cases and results in the run of section 5 are listed below.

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
tb_trim_reset.sv       reset at power-up and 40 clocks into a search,     0 unknowns
                       with the clock, start and cmp at X or toggling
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
supply at ss_cold and ff_cold. The results of the command bench ``flow`` are
given below.

==================================  ============================  ========
Figure                              Value                         Limit
==================================  ============================  ========
Setup slack, worst of both corners  76.79 ns                      0 ns min
Hold slack, worst of both corners   0.089 ns                      0 ns min
Routing and DRC violations          0                             0
Cells after synthesis               189
Instances after routing             270 (2,205 um2 without fill)
Die                                 70 by 70 um
==================================  ============================  ========

The DRC count adds the detailed router's violations, the nets that break the
antenna rule, and the items of the flow's KLayout DRC of the final GDS. The
platform's DRC deck checks the metal layers only. The flow's own LVS is not
run, and the routed block is not checked by Magic or Netgen.

10. Drawn core
--------------

The error amplifier and the follower are drawn as one cell, isagate_core,
of 276.5 by 56 um (15,484 um2), by a Magic script (layout/isagate_core.tcl)
from the PDK's device generators. The input pair is common-centroid with
dummies, the folding mirror and cascodes are interdigitated, the tail and
follower current sources are split around their reference diodes, and every
group has a guard ring. M1, M2, R1 and C1 of the follower sit together, so
V1 stays short. The cell passes DRC in the PDK's KLayout deck and in Magic's
full rules, and LVS matches, in the same run as section 5. Its extraction is
capacitance only. The core's own configuration holds C1 at 64.0 times the
extracted V1 parasitic at least (ff_cold), against a project limit of 10.

The amplifier sits on the left, with its lead-lag capacitors along the top,
and the follower with C1 on the right.

.. image:: plots/core_layout.png

11. Open and unmet rows
-----------------------

The pending list of the sign-off (signoff/pending) is empty in the run of
section 5, and every row of the specification is met. One stretch row is
missed, and is printed in every run without gating it.

==========================================  ===========  ===========  ==========
Row                                         Best figure  Stretch      Status
==========================================  ===========  ===========  ==========
Quiescent current at no load, tt            58.4 uA      40 uA        missed
==========================================  ===========  ===========  ==========

The block budget of the design puts the quiescent current near 59 uA, in
the bias, the amplifier's branches, the follower and the 5 uA of the
ladder, so the stretch row is out of reach with these branch currents.

The following checks were not run, or cover less than their names suggest.

* The sign-off runs no density or antenna rules on the drawn core.
* The flow's DRC deck checks the metal layers of the routed trim search only,
  and the flow's LVS is not run.
* The buffer testbench probes V1 by its extracted name, so it does not run
  on the core's schematic.
* The stability testbench adds 10 GOhm shunts to every node, because the
  operating point at 50 and 100 uA on the extracted core did not converge
  without them. They raise VOUT by 4.4 mV there and are used in no accuracy
  testbench. The node behind the failure was not isolated.
* The model's comparator offset and current are taken at tt only.
