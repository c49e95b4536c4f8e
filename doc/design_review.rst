Isagate design review
=====================

1. Scope
--------

The plan was reviewed before any circuit was drawn, by reviewers who had only
the specification and the plan. They worked concrete cases through it at the
worst corner and reported the faults listed in section 2. A second reading of
the plan and the specification raised the three cases of section 3. Every fix
is in the first-cut circuit, and each case names the run that now covers it.

Unless a row says otherwise, the figures come from ``signoff run
signoff/isagate.toml`` on commit 17623c5 (2026-12-24, 563 s wall on 8 cores),
on schematics with junction areas and estimated wire loads, at the four locked
corners tt, ss_cold (3.0 V, -40 C), ff_cold (5.5 V, -40 C) and ff_hot (5.5 V,
125 C). Nothing is drawn or extracted yet.

2. Findings on the first plan
-----------------------------

The table below lists each finding, its failing case, its severity, the fix
and the run that covers it, with the figure that run measured.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - R1
     - Follower at ff_cold, 50 mA, 0.7 uF, 100 mOhm. A 0.2 pF parasitic at V1
       with R1 = 87 kOhm turns the gate pole into a pair at 15 MHz with
       damping 0.3.
     - serious
     - R1 about 50 kOhm, C1 5 pF, M1 40/0.5 um, V1 parasitic kept small.
     - buffer testbench, follower driven by the real amplifier: pair at 26 to
       33 MHz, damping 0.97 to 1.01, V1 pole 49 to 65 MHz, V1 parasitic 57 to
       61 fF, c1_margin 4.7 to 6.0, c1_over_cp 77 to 91.
   * - R2
     - EA output node loaded by the Miller capacitance of a wide M1, and a
       slow fb node, each near the crossover.
     - serious
     - M1 40 um wide, compensated divider with 1 MOhm feed, 4/0.5 um tree
       switches.
     - stability testbench: EA output pole 8.5 to 12.8 MHz, fb-node lag at
       the crossover 4.3 degrees at most, worst phase margin 49.2 degrees.
   * - R3
     - With 100 mOhm ESR at 50 mA the loop gain flattens above 1 and the
       crossover moves to 13 to 18 MHz.
     - serious
     - Two VIN-referred Rz-Cz sections cut the EA gain near crossover to about
       25 while keeping the DC gain.
     - stability testbench, 6 loads, 2 capacitors, 2 ESR values, 4 corners:
       crossover 1.6 kHz (0 mA) to 2.2 MHz (ff_cold, 50 mA), EA gain at the
       crossover 21.5 to 26.2 at 50 mA, gate pole at least 8.6 times the
       crossover.
   * - R4
     - Headroom at ss_cold, 3.0 V, 50 mA: the gate cannot go low enough for a
       6 mm pass device.
     - serious
     - 10 mm pass device, EA output floor near 0.25 V, M1 at 5 uA.
     - untrimmed testbench at ss_cold: vea 0.522 V and gate 1.622 V at 50 mA,
       output 1.803 V. The loadreg testbench at ss_cold, 3.0 V, -40 C shows
       the same vea and gate.
   * - R5
     - Power-up at ff_cold, no load, 0.7 uF, 10 us ramp to 5.5 V. The gate is
       lifted too slowly and VOUT overshoots by more than 1 V.
     - serious
     - Class-AB pull-up, gate clamp at VIN - 1.8 V, vea clamp near VIN - 2.8 V,
       gate held at VIN until the bias is up. The first cut still reached
       1.978 V and needed a slew boost in the EA (note
       "Output overshoot at power-up").
     - startup testbench, both ramps, 0.7 and 1.3 uF, four corners: VOUT
       peak 1.835 to 1.900 V against the project row of 1.98 V.
   * - R6
     - Trim at tt, 5 mA, 1.3 uF: large upward trials saturate the EA, and a
       trial of 8 codes needs 15 us of a 16 us settle.
     - serious
     - Code walked one step a clock, settle count 32, trim at 10 mA.
     - ``tests/rtl/tb_trim_codes.sv`` in ``make test``: ideal codes 0, 12, 16,
       20 and 31 and a restart from 31 to 5 all end on the ideal code against
       an output that settles with an eight-clock time constant (with a settle
       count of 4 it misses four of them). ``make trim-codes`` on transistors
       at tt: targets for codes 0, 12, 20 and 31 ended on 0, 12, 20 and 31.
       The top testbench at the tt target ended on code 15.
   * - R7
     - Accuracy at ss, trimmed at 27 C and 5.0 V, then checked at 3.0 V,
       -40 C and 50 mA: -1.1% to -1.3%.
     - serious
     - DC gain near 250, replica of the gate drive in the EA load, sense
       divider sized for 0.03% mismatch.
     - trim testbench: worst error 0.25% (ss_cold, at 3.0 V, -40 C, 50 mA),
       0.48% over 8 mismatch samples, smallest VIN - vea 0.87 V. The EA DC
       gain in the loop is 194 to 234, under the budget's 250; the error
       stays within a quarter of the limit.
   * - R8
     - A trim search in transient at every corner and sample takes about 38
       minutes on 8 cores.
     - serious
     - The trim testbench takes each decision from an operating point and a
       2 us comparator transient, and only the top testbench runs the whole
       search.
     - Whole ``signoff run``: 563 s wall on 8 cores. The trim testbench takes
       about 3 minutes a run.
   * - R9
     - Equal ladder segments give steps of 0.39% to 0.44%.
     - minor
     - Taps at (2/3)/(1 + 0.004(k - 16)), lengths solved by
       ``design/gen_ladder.py``.
     - ladder testbench: all 31 steps between 0.398% and 0.403% at the four
       corners (project rows ladder_step_min and ladder_step_max).

3. Second review of the plan
----------------------------

The three cases below came from a second reading of the plan. Each was run
on the first-cut circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - #
     - Case
     - Outcome
     - Covering run and figure
   * - 1
     - At power-up the follower winds up behind the gate clamp, and VOUT
       overshoots far above 1.98 V.
     - Held for the plan and fixed. The vea clamp near VIN - 2.8 V keeps M1
       from overdriving V1, and the EA slew boost lifts vea once fb passes
       ref.
     - Project row vout_peak: 1.900 V at most (ff_cold, 0.7 uF, 10 us ramp,
       no load), over both ramps and both capacitor values at four corners.
   * - 2
     - Level shifters are never switched at 5.5 V with VCORE at 1.62 V on
       slow, cold silicon.
     - Did not hold for the circuit. The long, narrow cross-coupled pull-ups
       leave the pull-downs ahead at every corner.
     - Project row level_shifter_delay, a transient that toggles both ways
       at 3.0 and 5.5 V at every corner: 6.0 ns at most. ``signoff sim`` at
       ss_cold with VIN 5.5 V and VCORE 1.62 V gives 3.5 ns.
   * - 3
     - The search clock has no stated rate, and the settle count of 32 fails
       at 10 MHz.
     - Held for the plan and fixed in the port table. The search clock and
       CMP_CLK are the same clock, at 1 MHz and no faster.
     - README port table. The R6 test shows the failure mode when the settle
       time is too short against the output's time constant.

4. Changes to the plan found by simulation
------------------------------------------

Four departures from the plan came out of the first simulations. Each has
a failure note in doc/, cited below by its title, with the cause and fix.

* The EA's folding transistors sat in triode and the gain was a third of the
  plan ("Error amplifier gain lost at the folding node").
* The replica sits in series with Ro_p, and a constant source feeds the
  output, because the plan's replica across a matched resistor needs headroom
  below the zero-error level that 3.0 V at ss_cold does not leave. At light
  load the replica branch then starved the output cascode, and the phase
  margin fell to 31 degrees until the source and a diode bias sink were added
  ("Phase margin at light load and the starved output cascode").
* The power-up overshoot needed the EA slew boost and a smaller comparator
  input pair ("Output overshoot at power-up"), and the smaller pair then
  needed a faster common-mode node ("Comparator decision after enable").
* The whole regulator's operating point did not converge while the bias
  monitor had hysteresis and a keeper, and a disabled comparator could power
  up with its hold latch balanced and 300 uA flowing
  ("Operating point of the whole regulator").

5. Review of the first cut
--------------------------

The first cut met every locked row on schematics at the four corners. Its
waveforms, and its testbenches run at the crossings of the specification's
ranges, were then examined, and the findings below came out of that
examination. Each is fixed in the circuit or the testbench, and each names
the run that covers it, with the figure before and after the fix. Figures
marked extracted come from the drawn core (section 6), in the clean-clone
run of ``.ci/run`` on commit 334a3ab (2026-12-24, 1038 s wall on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 16 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Before and after
   * - C1
     - Top testbench at ss_cold, 10 mA. When CMP_EN rises the comparator's
       tail and input pair wake up, the sense tap, which is also fb at code
       16, jumps from 1.20 V to about 1.27 V, and VOUT falls to 1.722 V.
     - serious
     - The preamplifier stays biased while disabled, with its tail fed from
       the bias current, so the pair's sources keep their operating voltage.
       An input select parks the pair's gate on inm while disabled, so the
       tap sees only the difference between sense and inm at enable. Only
       the second stage is switched by the enable. The preamplifier adds
       4 uA to the quiescent current (note "Comparator enable pulling the
       feedback tap").
     - Project row comparator_wake of the top testbench at every corner:
       VOUT moves less than 3.6 mV between CMP_EN rising and the first code
       step.
     - Before (commit cb4b757, schematic): 65.9 mV at tt, 81.2 mV at
       ss_cold, 62.1 mV at ff_cold, 53.2 mV at ff_hot. After: 0.084 mV at tt, 0.233 mV at ss_cold, 0.103 mV at ff_cold and 0.093 mV at ff_hot, extracted.
   * - C2
     - Startup testbench, every corner, both ramps and both capacitors.
       With no load the pass device is off and only the ladder's 5 uA
       discharges Cout, so VOUT stays 1.7 to 5.4% high for about 13 ms. The
       testbench printed settling times of 0 to 26 us, taken at the last
       crossing of the band on the way up.
     - serious
     - The testbench prints vout_settle_us only when VOUT ends inside
       1.8 V +/- 1%, as the time after which it stays there. An output
       discharge (20/0.5 um NMOS in series with 1.2 kOhm of res_high_po in
       isagate_pass) is switched by an inverter on the follower's pull-up
       flag, so it conducts only while the loop holds the pass device off.
       The inverter carries no static current (note "Output held high after
       power-up").
     - Project row vout_settle: inside the band within 200 us of the ramp's
       end, no load, both ramps, 0.7 and 1.3 uF, every corner.
     - Before (commit cb4b757): no run settled, VOUT 1.831 to 1.897 V at
       300 us. After: VOUT inside the band within 49.8 us at most (ss_cold, 1.3 uF, 10 us ramp) and a peak of 1.832 V at most, extracted. When 50 mA is released to no load (commit
       0646fca, ff_cold), the overshoot is 7 to 11 mV with and without the
       discharge, and VOUT stays inside the band.
   * - C3
     - Loads between the locked points. From 50 to 200 uA the crossover
       (15 to 35 kHz) sits among the lead-lag poles and zeros, and the phase
       margin has a broad minimum of 48 to 49 degrees at every corner.
     - moderate
     - The two lead-lag sections are spread a factor of 25 apart (first
       pole near 8 kHz with its zero near 24 kHz, second pole near 200 kHz
       with its zero near 590 kHz). The minimum is now set by the first
       section's lag at the light-load crossover of 12 to 35 kHz. The locked
       rows sweep 50 and 200 uA.
     - Locked rows phase_margin and gate_pole at 50 uA to 50 mA, both
       capacitors, both ESR values, four corners.
     - Before: 49.1 degrees (ss_cold, 50 uA, first cut). After: 54.5 degrees
       on the schematic (commit 0646fca), 55.1 degrees (ss_cold, 50 uA, 1.3 uF, 10 mOhm) extracted. The design
       target was 50 degrees after extraction.
   * - C4
     - Trim testbench, mismatch sample 8 at ff with res and cap low and
       VCORE 1.62 V. The check at 3.0 V, -40 C and no load fell back to a
       transient operating point, with the gate at VIN and VOUT held at
       1.855 V by Cout, and the testbench printed an error of 3.045%.
     - serious
     - The transient fallback is off in every testbench built on .op or
       .dc. The trim checks start from the regulated state at 5.0 V, where
       the nodesets fit, and reach 3.0 and 5.5 V by DC sweeps in 0.05 V
       steps that continue from the neighbouring point. The measurement
       refuses a log with a fallback, a failed point or a check solved at
       another supply, and unit tests hold such logs (note "Trim checks on a
       transient operating point").
     - Locked rows trimmed_accuracy and trimmed_accuracy_mismatch;
       tests/test_trim_measure.py.
     - Before: a false 3.045%. After: 0.23 to 0.26% at the four corners and 0.56% at most over 8 mismatch samples at tt, extracted, with every check a converged DC point. At the five crossings the trim testbench gives 0.22 to 0.35%, and 8 mismatch samples give 0.50% at most at ss_cold and 0.44% at ff_hot (``make crossings`` on commit 334a3ab).
   * - C5
     - This document cited the failure notes by file name.
     - minor
     - Each note is cited by its title (section 4).
     - This document.
     - Done.

6. The drawn core
-----------------

The error amplifier and the follower are drawn as one cell, isagate_core,
by layout/isagate_core.tcl, which places the kit's device generators and
wires them itself. The cell is 276.5 by 56 um. The amplifier (158 by 56 um)
sits left of the follower (115.5 by 56 um), so its output meets the
follower's input across a 3 um gap and both rails run straight through.

The amplifier's input pair is one row of 18 fingers in its own well on the
tail, with a dummy at each end and the pair in ABBA ABBA order. The folding
mirror is one four-finger row in XYYX order under the pair, with the
cascodes mirrored on either side of it, and the tail is split into two
halves around its reference diode. In the follower, I1 is split around its
reference diode, and M1, M2, I2 and the end of R1 sit together at the left
of the cell, so that V1 stays short. Every device group has its own guard
ring. The comparator and power-up repairs stay outside the core, in
isagate_comparator and isagate_pass, while the flag inverter that switches
the discharge is part of the follower and is drawn.

The table below gives what extraction did to the figures that the core
sets. The schematic column is the same circuit without wire loads, from
``signoff sim`` on the commits named. The extracted column comes from the
clean-clone run of ``.ci/run`` on commit 334a3ab, where every testbench that
holds the core simulates its extracted netlist (capacitance only) and the
other blocks as schematics. Signoff's own table marks these rows "on the
schematic", because the other blocks are not drawn. The lowest phase margin
at 50 mA fell from 65.5 degrees on the schematic to 59.8 degrees (ff_cold),
and the V1 parasitic at tt rose from 53 to 73 fF, while the light-load
minimum stayed above the 50 degree target.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Limit
   * - Phase margin, lowest of 50 uA to 50 mA, four corners
     - 54.5 deg (commit 0646fca)
     - 55.1 deg (ss_cold, 50 uA)
     - 45 deg
   * - Gate pole over crossover, lowest
     - 8.38 (ff_cold, 50 mA, commit 0646fca)
     - 8.32 (ff_cold, 50 mA)
     - 1
   * - C1 margin, lowest of four corners
     - 4.70 (ff_cold, commit 230c6b0)
     - 4.47 (ff_cold)
     - 1
   * - C1 over the V1 parasitic, lowest of four corners
     - 84.9 (ff_cold, commit 230c6b0)
     - 64.0 (ff_cold)
     - 10
   * - Undershoot, 1 to 50 mA in 1 us, highest
     - 12.0 mV (ss_cold, commit 0646fca)
     - 12.5 mV (ss_cold)
     - 90 mV

7. Review of the soft-start, current limit and READY
----------------------------------------------------

The plan for the two modes was read by one reviewer who had only the
specification, the plan and the landed netlists. The findings were hand
analysis. Each is fixed in the circuit, and the covering runs are those of
the clean-clone run of ``.ci/run`` on commit 0f8136c (2026-12-25, 1575 s wall
on 8 cores), with the core extracted after it was redrawn with the two new
input devices (section 9).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - S1
     - VOUT shorted at ss_cold, or loaded to 1.62 V. With the knee between
       50 and 60 mA the limit needs about 1.1 uA into vea per mA, vea sees
       174 kOhm above 2 MHz, the limit loop gain is about 70 flat to the
       vea pole and crosses near 60 MHz with 240 degrees of lag.
     - serious
     - The limit's comparison node carries a 2.8 pF MIM to VIN, its own
       dominant pole. The limit's output device is capped by a PMOS from the
       bias gate, 2.6 to 3.2 times the amplifier's sink at every corner
       (scratch runs of the two blocks on the schematic, outside CI), and
       it is the only device the limit hangs on vea (about 1.5 fF).
     - Project row limit_phase_margin (limit loop broken at its output into
       vea by double injection, into a short and 10% past the knee, 0.7 and
       1.3 uF, 10 and 100 mOhm, 3.0 and 5.5 V): 58.2 degrees at least
       (ff_cold), crossover 0.54 to 0.98 MHz. At ff_hot and 3.0 V the gate
       clamp holds the gate, and the crossover falls to 32 to 40 kHz with 93
       degrees or more. The main loop's phase margin where the limit sets in
       (VOUT 1% low) is 63.4 degrees at least (ss_cold, 5.5 V, 0.7 uF).
   * - S2
     - Trim search in the top testbench at ss_cold with the soft-start: bit
       4 sampled at 133.5 us with ss at 0.73 V and bit 3 at 174.5 us with
       the sense tap at 1.16 V, both kept, so the search ends at code 24 and
       VOUT at 50 mA is about 3.2% high.
     - serious
     - A detector on ss drives READY (VCORE level), and the trim search
       holds a start until READY is high, through a two-flop synchroniser. A
       brown-out during a search drops CMP_EN and restarts the search once
       READY returns.
     - Top testbench, start at 36.2 us on the ramp at every corner: READY at
       161.5 to 271.7 us, final code 15 and the whole circuit within 0.237%
       at every corner. Logic testbench tb_trim_power.sv: a start 5 us
       after ok on the slowest ramp ends at the ideal code, a control part
       that does not wait ends eight codes high, and a brown-out in a search
       still ends at the ideal code.

The lesser points of the review were handled as follows.

* The sense slice's Vsd error and a threshold taken straight from the PTAT
  bias would have spread the knee by about 2.4 times. The mirror output is
  degenerated by a res_high_po of the bias resistor's poly, so the knee
  follows mu*(Ith*R)^2 and the resistor corner cancels. The knee lies at
  78.6 to 110.0 mA over the corners and both supplies (row limit_knee,
  60 to 200 mA).
* The limit testbench prints the short-circuit current's peak and how long
  it lasts before the limit settles: 308 to 800 mA, for 2.9 to 17.1 us.
* The power-up inrush at ff_hot with 1.3 uF was estimated at 47 to 60 mA. It
  is 34.2 to 44.1 mA over the corners (row inrush), because the ramp's
  source is made of 1 um wide devices with a smaller spread than the bias,
  and ss is released 3 to 5 us after ok (note "Inrush when the loop catches
  the soft-start ramp").
* The 200 us settling row keeps 21.6 us of margin at ss_cold (178.4 us).
* vea is a port of the core. Its extracted wiring is 73.2 fF, against
  70.4 fF before it left the core, and the limit adds about 1.5 fF of
  device. The amplifier-output pole and the phase margin are in section 9.
* The soft-start device has an equal device on the fb side, with its gate at
  VIN, in the netlist and in the common-centroid layout.
* A VREF that arrives after the ramp bypasses the soft-start, and a 5.5 V
  short dissipates about 1 W with no thermal shutdown and no self-heating in
  ngspice. The datasheet states both.
* The model's limit is taken at 3.0 and 5.5 V, in regulation and into a
  short (section 8 of the datasheet).
* The ladder's top at the macro's VOUT pin and the metal resistance from the
  pass array to the pins belong to the drawing of the whole macro, which is
  not done yet.

8. Review of the landed design
------------------------------

The review of the landed design raised the cases below. The covering runs
are those of section 7 unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 16 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Before and after
   * - L1
     - Stability testbench. 10 GOhm from every node to ground stood in for a
       node left to leakage, because the operating point at 50 to 200 uA
       on the extracted core at ss_cold did not converge without them.
     - moderate
     - The node is the bias's ok delay node, pulled up by 20 nA only. Gmin
       stepping holds it low with the regulator off until late, and the
       solver then cannot carry the regulator to regulation in one step. The
       shunts are gone. A 1 MOhm resistor from the node's pull-up source
       lets it follow that source through the stepping and carries no
       current at the operating point. It stays in the three testbenches
       built on an operating point of the regulator from scratch, and in no
       power-up (note "Operating point held off by the ok delay node").
     - Locked rows phase_margin and gate_pole, 128 points
     - Before: VOUT 1.81041 V at ss_cold and 50 uA with the shunts. After:
       1.80605 V, every point converged, phase margin 54.6 degrees at least.
   * - L2
     - CI reported the bias testbench as run by no row.
     - minor
     - Project rows ok_threshold (ok returns at 2.2 to 2.8 V on a slow
       return from a dip), ok_restart (ok falls on a dip to 2.0 V and
       rises again) and ok_settled (ok never high while a bias output is
       more than 5% off its final value).
     - Bias testbench, four corners
     - ok returns at 2.40 to 2.65 V, restarts at every corner, and is
       never high while the bias is unsettled.
   * - L3
     - ``make top`` on a clean clone stopped with make's error 1, because the
       tt figure of comparator_wake (0.084 mV) looked to signoff as if it
       lacked its unit's prefix.
     - minor
     - The top testbench's entry lists the figure in as_printed. The
       Makefile exports PDK_ROOT and PDK, so the README's commands also run
       in a bare environment.
     - ``make top`` and ``make test`` on a clean clone with an empty HOME
     - See the README, section 4.
   * - L4
     - Joining the two modes: the brown-out run of the soft-start testbench
       started from an operating point solved with ss and ok at VIN, which
       fell back to a transient at ss_cold with the regulator off, so READY
       was low before the brown-out.
     - moderate
     - The testbench powers up from 0 V into 36 Ohm, changes the load to
       180 Ohm and then runs the brown-out, in one transient.
     - Project rows settle_36ohm, ready_restarts, restart_inrush
     - READY restarts at every corner, restart peak 46.2 to 58.0 mA.
   * - L5
     - Joining the two modes: the model took READY's level from a downward
       sweep of ss, but the detector has hysteresis, so READY rose at
       0.93 V in the model at ss_cold and the power-up stopped early.
     - moderate
     - READY's level is taken from the transistors' power-up.
     - Project row model_rise
     - 1.79 to 2.19 V, rise within 6.8% of the transistors'.
   * - L6
     - Trim testbench, mismatch sample 5 at ss_cold (outside CI): a DC
       sweep point from 4.95 to 4.90 V at -40 C and no load needed more than
       the default 50 iterations, and the check failed.
     - minor
     - DC sweeps that continue from the neighbouring point allow 200
       iterations a point.
     - Row trimmed_accuracy_mismatch
     - The sample passes, 0.378% at most at tt in CI.

9. The core redrawn
-------------------

The input pair gains the soft-start device and its balancing copy. The pair
is now one row of 34 fingers of 10/1 um in its own well on the tail: the
ABBA ABBA of the reference and feedback devices in the middle, and DSSD at
each end for the balancing copy (D) and the soft-start device (S), with a
dummy at each end, so all four devices share one centroid. Their gates run
under the pair on four buses, and the balancing copy's gates reach VIN
through the lead-lag capacitors' metal3 plane. vea leaves the core on
metal3 at its foot, over the ground rail and away from the gate. The cell
keeps its size (276.5 by 56 um). DRC in KLayout and Magic, LVS and the
capacitance-only extraction pass, the core's own row holds C1 at 63.8 times
the extracted V1 parasitic at least (ff_cold), and the planted via fault is
still caught by LVS.

The table below compares the figures that the core sets with those of the
landed core. Both columns are extracted, from the clean-clone runs on
commit 5b304f2 and on commit 0f8136c.

.. list-table::
   :header-rows: 1

   * - Figure
     - Landed core
     - Redrawn core
     - Limit
   * - Phase margin, lowest of 0 to 50 mA, four corners
     - 55.1 deg (ss_cold, 50 uA)
     - 54.6 deg (ff_hot, 5 mA)
     - 45 deg
   * - Gate pole over crossover, lowest
     - 8.32 (ff_cold, 50 mA)
     - 8.46 (ff_cold, 50 mA)
     - 1
   * - C1 over the V1 parasitic, lowest
     - 64.0 (ff_cold)
     - 63.8 (ff_cold)
     - 10
   * - Undershoot, 1 to 50 mA in 1 us, highest
     - 12.5 mV (ss_cold)
     - 12.6 mV (ss_cold)
     - 90 mV
   * - Output error after trim, highest
     - 0.256%
     - 0.256%
     - 1%
   * - Quiescent current at tt
     - 58.4 uA
     - 58.41 uA
     - 80 uA

10. Review of the quiescent-current plan and of the landed soft-start
---------------------------------------------------------------------

The plan to cut the quiescent current was read by one reviewer who had only
the specification, the plan and the landed netlists, and its findings (Q1
to Q5) were hand analysis. Runs on the extracted core of the landed
soft-start and current limit, at the four locked corners and at crossings,
and a reading of CI's logs, found L7 to L9. The quiescent current was 58.4 uA
at tt before this work (core 44.8 uA, ladder 5.0, bias 4.5, comparator with
CMP_EN low 4.0), and 41.7, 57.0 and 81.0 uA at ss_cold, ff_cold and ff_hot.
Each finding is fixed in the circuit. Unless a row says otherwise, the
covering runs are those of the clean-clone run of ``.ci/run`` on commit
d748b5a (2026-12-25, 1557 s wall on 8 cores), with the redrawn core
extracted, and the before figures those of the run on commit 0f8136c.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - Q1
     - Follower at no load: a fixed 1 uA flag trip against one eighth of M2
       would hold the pull-up flag low with the follower at 6 to 7 uA, and
       close a second, uncompensated loop through the flag.
     - serious
     - The trip (XMIR, 0.3 uA) sits on the standing bias at about a tenth of
       M2's standing current, and the flag mirror is four times XM6. With the
       trip at half of it, 6 of 40 mismatch samples of the buffer testbench had
       left the flag between the rails (note "Follower damping and pull-up flag
       at light load").
     - Buffer testbench, no load, four corners: flag within 11 to 25 mV of VIN,
       dis below 0.5 uV, M2 at 1.66 to 2.68 uA
   * - Q2
     - One mirror from the sense diode can only sink: into V1 it starves M2
       near 8 to 10 mA, into the gate it is positive feedback, into the PMOS
       reference it halves the gate-pole ratio.
     - serious
     - The sense diode has its own NMOS mirror with two outputs: XMLV adds
       1/12500 of the load to I2 at V1, and XMLD feeds a PMOS diode whose
       mirror XMLG adds 1/3000 of the load to I1. The clamp replica and the
       flag trip stay on the standing bias.
     - Locked rows phase_margin and gate_pole, 0 to 50 mA: 50.4 degrees at
       least (ff_hot, 5 mA, 0.7 uF, 10 mOhm), gate pole 14.4 times the
       crossover at least. Mirror poles 88 MHz or more at 50 mA (the follower's
       own run on the schematic, outside CI). Rows limit_short and
       limit_phase_margin: held current 99.8 to 144.9 mA, limit loop margin
       64.0 degrees at least
   * - Q3
     - Follower damping at ss_cold, 0.5 to 5 mA, where the pass gate's
       capacitance has grown and the load-following part is small; a bench at
       no load and 50 mA reads only points that pass.
     - serious
     - M1 and M2 share the standing current equally, M1 is 20 um and M2 10 um
       wide, R1 is 90 kOhm and C1 10 pF (note "Follower damping and pull-up
       flag at light load"). The buffer testbench sweeps 0, 0.5, 1, 2, 5, 10,
       20 and 50 mA.
     - Rows buffer_damping and buffer_c1_over_cp, eight loads, four corners: C1
       margin 3.25 at least and C1 at 174 times the V1 parasitic at least (both
       ff_hot)
   * - Q4
     - Amplifier cut in half with its impedances doubled: the vea pole falls to
       about 6.1 MHz at ff_cold, 50 mA, and the limit loop's margin to about 49
       degrees.
     - serious
     - The tail falls from 16 to 11 uA, and the load and lead-lag impedances
       rise 1.4 times behind a node z1 whose 1.66 pF hides the long resistors'
       capacitance (note "Amplifier output pole with a higher-impedance load").
       The stability testbench prints the amplifier-output pole beside the
       phase margin.
     - Stability testbench: amplifier-output pole 5.3 times the crossover or
       more (ff_cold, 50 mA, 0.7 uF, 100 mOhm, with 262 kOhm and 69 fF at vea).
       Row limit_phase_margin: 64.0 degrees at least (ff_cold, 3.0 V, 0.7 uF,
       10 mOhm). Row limit_leak (at most 0.3 uA): 0.00003 uA at most (ff_hot,
       5.5 V)
   * - Q5
     - Comparator cut by CMP_EN: the input select moves the pair's gates to the
       sense tap on the edge that starts the tail, and the pair's charge is
       drawn through the sense tap.
     - serious
     - Every current source of the comparator is cut by CMP_EN, and its gates
       stay parked on VTGT until a hold of 0.4 pF has charged, 3.8 to 10.7 us
       after the enable, against the 33 us that the search waits (note
       "Comparator input hold shorter than the first stage's settling").
     - Row comparator_wake (at most 3.6 mV): 0.283 mV at most (ff_cold). Row
       comparator_off: 0.008 uA at most (ff_hot). Row comparator_decisions: no
       wrong decision at the four corners.
   * - L7
     - The load-step testbench at ss_cold fell back to a transient operating
       point, the soft-start ramp ran from 0 V at time 0, and VOUT settled only
       about 25 us before the step (drift -28.5 mV, read by no row).
     - serious
     - The testbench starts from the regulated-state start that the
       operating-point testbenches share (benches/start_state.sp), the
       transient fallback is switched off, and rows fail a drift of more than 1
       mV before each step (note "Load step on a transient operating point").
       Every other testbench that solves an operating point from scratch takes
       the same start, and the trim testbench its ok start resistor (note "Trim
       testbench sweep points at -40 C").
     - Rows loadstep_drift and loadstep_drift_noload: 0 mV at every corner,
       capacitor and ESR. CI's logs: no transient operating point is noted
   * - L8
     - READY was high while VOUT was shorted: a power-up into 50 mOhm raised
       READY at nine of nine corners, and a 150 mA overload with VOUT at 0 V
       left it high.
     - serious
     - READY is the AND of the end of the ramp, ok and a power-good comparator
       of the ladder's pg tap against VREF (datasheet, section 7), which trips
       at about 90% of the output with about 40 mV of hysteresis.
     - Rows ready_short and ready_short_ramp (power-up into 50 mOhm): READY at
       0.00004 of VCORE at most once the ramp has ended, at the four corners.
       Row ready_overload: READY falls 0.084 to 0.113 us after the short and
       rises after it, at every corner, supply and capacitor. Rows
       power_good_rise, power_good_fall and power_good_hysteresis: rises at
       90.41 to 90.49% and falls at 87.92 to 88.33% of 1.8 V, hysteresis 37.5
       mV at least (power-good testbench, schematic). The 1 to 50 mA step: rows
       ready_steady and ready_steady_noload, READY at 1.00 of VCORE at its
       lowest at every corner
   * - L9
     - Restart after a brown-out at ss, -40 C, 3.0 V with low resistors and
       capacitors: 62.1 mA against the 60 mA inrush row, because ss restarted
       from 0 V while VOUT still held about 0.75 V.
     - moderate
     - ss restarts from a sample of fb taken while ok is low (note "Restart
       from the output's level").
     - Row restart_inrush, four corners: 25.7 to 40.5 mA, against 46.2 to
       58.0 mA before. The crossing case in ``make crossings`` on commit
       b648dfa: 55.1 mA, the least margin of the row, and all 45 cases of
       the crossings pass.

The joining of the three parts, and the runs at the four corners and at the
crossings, found the following. Each has its covering run.

* Load regulation at ff, 125 C and 3.0 V was 1.01% at 50 mA (outside the
  locked corners, in a ``signoff sim`` of the loadreg testbench): the
  load-following part of M1's current had brought vea down to the
  follower's input clamp, and the limit loop had no gain in a short there
  (note "Follower input clamp reached at 50 mA, 3.0 V and 125 C"). The clamp's
  three diodes are now 4 um wide instead of 10, so the clamp sits about
  0.1 V lower, and the same run gives 0.29%.
* The phase margin at ff_hot, 5 mA, 0.7 uF and 10 mOhm was 49.5 degrees on
  the extracted core, against the plan's 50. The follower's reference
  diodes are now 6.5 um wide instead of 8, so I1 and I2 rise by a fifth, and
  the margin there is 50.4 degrees, for about 1 uA more at tt (note "Phase
  margin at 5 mA under the plan's 50 degrees").
* An untrimmed mismatch sample at tt found no operating point at 50 mA, and
  the short-circuit testbench at ff_cold and 3.0 V needed more than 100
  iterations. Every testbench that solves the regulator from an operating
  point now takes the same regulated-state start (benches/start_state.sp):
  nodesets on the ports, ss and ok at VIN, and 1000 iterations. The
  stability testbench's nodeset on the follower's flag named a net that
  the extracted core does not have, and was removed (note "Stability
  operating point at light load").
* Two trim cases of the corner crossings failed DC sweep points at -40 C on
  ss with 3.0 V corners, where gmin stepping lost the bias and two held
  samples of the soft-start floated (note "Trim testbench sweep points at
  -40 C").
* CI took 2066 s on commit 0631b0e, over the specification's 30 minutes.
  The trim testbench now takes one operating point per temperature and
  load instead of two, the logic testbench runs its search parts in four
  simulations, and the start-up rows at 0.7 uF share the locked bias row's
  runs, for the same checks; CI then took 1607 s on b648dfa and 1557 s on
  d748b5a (note "Sign-off over the
  specification's 30 minutes").

Two figures of the plan are missed, and neither is a row. The amplifier's
DC gain is 230 at ss_cold and 228 at ff_hot and 50 mA (the amplifier's own
runs on the schematic, outside CI), against the plan's 250; the trimmed
error, the figure that the gain serves, is 0.448% at most against 1%. The
follower's pair damping at 50 mA is 0.53 to 0.70 over the corners (the
follower's own runs, outside CI), against the plan's 0.7, where R1 trades it
against the C1 margin at no load (note "Follower damping and pull-up flag at
light load"); the gate pole stays 14.4 times the crossover or more.

No skewed corner is run. With fs devices at 125 C and 3.0 V the follower's
input clamp holds the pass gate up: at 50 mA the trimmed error and PSRR fail
their rows (datasheet, section 4).

The table below compares the figures that the core sets, and the margins
that the plan allowed to fall, with those of the core before this work.
Both columns are extracted, from the clean-clone runs on commit 0f8136c and
on commit d748b5a.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (0f8136c)
     - After
     - Floor of the plan
     - Limit
   * - Quiescent current at tt
     - 58.4 uA
     - 32.6 uA
     - about 32 uA aimed
     - 80 uA, stretch 40 uA
   * - Phase margin, lowest of 0 to 50 mA, four corners
     - 54.6 deg (ff_hot, 5 mA)
     - 50.4 deg (ff_hot, 5 mA)
     - 50 deg
     - 45 deg
   * - Gate pole over crossover, lowest
     - 8.46 (ff_cold, 50 mA)
     - 14.4 (ss_cold, 5 mA)
     -
     - 1
   * - C1 margin of the follower, lowest
     - 4.47 (ff_cold)
     - 3.25 (ff_hot)
     -
     - 1
   * - C1 over the V1 parasitic, lowest (core configuration)
     - 63.8 (ff_cold)
     - 174 (ff_hot)
     -
     - 10
   * - Undershoot, 1 to 50 mA in 1 us, highest
     - 12.6 mV (ss_cold)
     - 13.3 mV (ss_cold)
     - 30 mV
     - 90 mV
   * - PSRR at 10 kHz, 50 mA, lowest
     - 53.8 dB (ff_hot)
     - 53.8 dB (ff_hot)
     - 46 dB
     - 40 dB
   * - Load regulation, highest
     - 0.209% (ss_cold)
     - 0.199% (ss_cold)
     - 0.5%
     - 1%
   * - Output error after trim, mismatch samples, highest
     - 0.378%
     - 0.429%
     - 0.6%
     - 1%
   * - Core size
     - 276.5 by 56 um
     - 337.1 by 56 um
     -
     -
