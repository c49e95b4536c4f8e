# Isagate

Isagate is a trimmed 1.8 V, 50 mA low-dropout regulator hard macro in SKY130
that supplies the core of an automotive sensor-interface chip. It runs from a
3.0 to 5.5 V rail over -40 to 125 C, with an external 1 uF output capacitor
(±30%, ESR 10 to 100 mOhm). A folded-cascode error amplifier drives a super
source follower, whose R1-C1 branch at its internal node keeps the pole at the
gate of the 10 mm pass PMOS beyond the loop's crossover at every load. A
res_high_po ladder with a 32-tap selector trims the output in 0.4% steps, and
a clocked comparator and a SystemVerilog trim search set the code at test.
A soft-start ramps VOUT after every power-up and brown-out, READY is a
power-good that tells the chip and the trim search that the ramp has ended
and VOUT lies above about 90% of its target, and a current limit holds the
load current near 78 to 109 mA, down to a short. The follower's current
follows the load, so the macro draws 32.6 uA at no load at tt.

All analog devices are 5 V (g5v0d10v5) devices on VIN. Every block is a
hand-written SPICE subcircuit in `design/`, except the ladder, which
`design/gen_ladder.py` writes.

## 1. Block diagram

```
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
```

| Block | Cell | File |
|---|---|---|
| Bias, start-up and supply monitor | isagate_bias | design/isagate_bias.sp |
| Error amplifier | isagate_ea | design/isagate_ea.sp |
| Super source follower | isagate_buffer | design/isagate_buffer.sp |
| Core (EA and follower), drawn | isagate_core | design/isagate_core.sp, layout/isagate_core.tcl |
| Pass device, sense slice and output discharge | isagate_pass | design/isagate_pass.sp |
| Soft-start and READY | isagate_softstart | design/isagate_softstart.sp |
| Current limit | isagate_limit | design/isagate_limit.sp |
| Ladder and tap selector | isagate_ladder | design/isagate_ladder.sp (generated) |
| Level shifter | isagate_level_shifter | design/isagate_level_shifter.sp |
| Trim comparator | isagate_comparator | design/isagate_comparator.sp |
| Regulator, top level | isagate_regulator, isagate_top | design/ |
| Trim search | isagate_trim | rtl/isagate_trim.sv |
| Real-number model | isagate_model | model/isagate_model.sv |

## 2. Ports

The macro has the ports below. The trim search runs on the same clock as
CMP_CLK.

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 3.0 to 5.5 V | input rail |
| GND | supply | 0 V | ground |
| VOUT | output | 1.8 V | regulated output, 0 to 50 mA |
| VREF | input | 1.2 V | reference, from the tester through its source impedance |
| VCORE | supply | 1.62 to 1.98 V | low side of the level shifters |
| TRIM[4:0] | input | VCORE | trim code, 16 nominal, one step up raises VOUT by 0.4% |
| CMP_EN | input | VCORE | comparator enable, low for no current |
| CMP_CLK | input | VCORE | comparator and trim search clock, 1 MHz, never faster |
| VTGT | input | analog | tester target for the sense tap, 1.2024 V |
| CMP_OUT | output | VCORE | high when the sense tap lies above VTGT, valid 10 ns after the rising CMP_CLK edge |
| READY | output | VCORE | high once the soft-start ramp has ended and VOUT is above about 90% of its target, low when VOUT drops out (short, overload, brown-out) |

The trim search holds a start until READY is high, walks the code one step
a clock and waits 32 clocks before each sample. The settle count is sized
for 32 us at 1 MHz. At a faster clock the output has not settled at the
sample, and a bit can be cleared wrongly. VREF must be settled before ok
rises, 17 to 24 us after VIN passes 2.5 V, because the loop follows the
lower of VREF and the soft-start ramp. The macro has no thermal shutdown: a
short at 5.5 V dissipates up to 0.8 W (about 1 W at the limit's 200 mA
bound), and ngspice models no self-heating.

READY is a power-good. It rises once the soft-start ramp has ended and VOUT
has passed 90.4 to 90.5% of 1.8 V, falls within 0.2 us when VOUT
drops below 87.9 to 88.3% (a short, an overload or a brown-out), and rises
again when VOUT returns. It holds through the 0 and 1 to 50 mA load steps.

## 3. Results

The table below gives the figures at tt (5.0 V, 27 C) and the worst of the
four locked corners, from the clean-clone run of `.ci/run` on commit
d748b5a (2026-12-25). The datasheet, `doc/datasheet.rst`, gives every
corner and the typical curves. Figures marked extracted come from
testbenches that hold the drawn core as its extracted netlist (capacitance
only), with the other blocks as schematics with junction areas and estimated
wire loads. Signoff's own table marks them "on the schematic", because those
other blocks are not drawn. Figures marked schematic come from block
testbenches that do not hold the core.

| Figure | tt | Worst of four corners | Netlist | Limit |
|---|---|---|---|---|
| Quiescent current, no load, in regulation | 32.6 uA | 44.95 uA (ff_hot) | extracted | 80 uA (stretch 40 uA at tt, met); 50 uA at every corner (project row) |
| Phase margin, 0 to 50 mA, 0.7 to 1.3 uF, 10 to 100 mOhm | 51.9 deg | 50.4 deg (ff_hot, 5 mA, 0.7 uF, 10 mOhm) | extracted | 45 deg min |
| Gate pole over crossover | 15.8 | 14.4 (ss_cold, 5 mA) | extracted | 1 min |
| C1 margin of the follower, worst of 0 to 50 mA | 3.89 | 3.25 (ff_hot) | extracted | 1 min |
| C1 over the V1 parasitic, worst of 0 to 50 mA | 212 | 174 (ff_hot) | extracted | 10 min |
| Output error after trim, supply, temperature, load | 0.329% | 0.448% (ss_cold) | extracted | 1% |
| Output error after trim, 8 mismatch samples | 0.429% | | extracted | 1% |
| Output error before trim (code 16) | 0.388% | 0.497% (ff_hot), 0.902% (mismatch sample) | extracted | 6% |
| Load regulation, 3.0 V, -40 C | 0.195% | 0.199% (ss_cold) | extracted | 1% |
| Undershoot, 1 to 50 mA in 1 us | 12.0 mV | 13.3 mV (ss_cold) | extracted | 90 mV |
| Undershoot, 0 to 50 mA in 1 us, from no load | 21.8 mV | 25.1 mV (ff_hot) | extracted | 90 mV (project row) |
| PSRR at 10 kHz, 50 mA | 54.0 dB | 53.8 dB (ff_hot) | extracted | 40 dB min |
| Whole circuit, power-up, trim search started on the ramp, 50 mA | 0.211% | 0.211% (tt) | extracted | 1% |
| VOUT peak at power-up | 1.807 V | 1.809 V (ff_hot) | extracted | 1.98 V (project row) |
| VOUT inside 1% after the supply ramp | 151.7 us | 184.9 us (ss_cold, 1.3 uF) | extracted | 200 us (project row) |
| VOUT rise, 10 to 90%, 10 us ramp | 95.6 us | 72.6 to 122.5 us | extracted | 30 to 150 us (project row) |
| VIN current peak at power-up, 1.3 uF | 28.3 mA | 39.0 mA (ff_hot) | extracted | 60 mA (project row) |
| VOUT above its settled value at power-up | 0.38 mV | 0.65 mV (ss_cold) | extracted | 9 mV (project row) |
| VOUT inside 1% after power-up into 36 Ohm | 152.3 us | 185.6 us (ss_cold) | extracted | 300 us (project row) |
| READY falls and rises again in a brown-out to 1.0 V | yes | yes | extracted | project row |
| VIN current peak on the restart | 31.6 mA | 40.5 mA (ff_hot) | extracted | 60 mA (project row) |
| READY over VCORE at a power-up into 50 mOhm, after the ramp | 0.00004 | 0.00004 (tt) | extracted | 0.1 (project row) |
| READY falls in a 50 mOhm short and rises after it | yes | yes | extracted | project row |
| Lowest READY over VCORE through the 0 and 1 to 50 mA steps | 1.00 | 1.00 | extracted | 0.9 min (project rows) |
| VOUT at which READY rises, and falls, share of 1.8 V | 90.4%, 88.1% | 90.4 to 90.5%, 87.9 to 88.3% | schematic | 89 to 92%, 85 to 89.5% (project rows) |
| READY's hysteresis at VOUT | 41.5 mV | 37.5 mV (ff_cold) | schematic | 20 mV min (project row) |
| Load current at VOUT 10% low, 3.0 and 5.5 V | 90.9 mA | 78.4 mA (ss_cold) to 109.1 mA (ff_hot) | extracted | 60 to 200 mA (project row) |
| VIN current into a 50 mOhm short, held | 127.7 mA | 144.9 mA (ff_hot, 5.5 V) | extracted | 200 mA (project row) |
| Short-circuit current peak and its duration | 763 mA, 5.4 us | 992 mA for 5.2 us (ss_cold, 5.5 V); 544 mA for 9.7 us (ff_hot, 5.5 V) | extracted | printed |
| VOUT inside 1% after the short, and its peak | 24.9 us, 1.817 V | 29.0 us (ss_cold), 1.821 V (ff_hot) | extracted | 200 us, 1.98 V (project rows) |
| Limit loop phase margin | 65.5 deg | 64.0 deg (ff_cold) | extracted | 45 deg (project row) |
| Limit output into vea at 50 mA | 0.000002 uA | 0.00003 uA (ff_hot) | extracted | 0.3 uA (project row) |
| Limit's largest output over the amplifier's sink | 3.83 | 2.69 (ss_cold) | extracted | 2 min (project row) |
| Comparator current with CMP_EN low | 0.0002 uA | 0.008 uA (ff_hot) | extracted | 0.1 uA (project row) |
| VOUT shift at comparator enable | 0.23 mV | 0.28 mV (ff_cold) | extracted | 3.6 mV (project row) |
| Trim step | 0.400% | 0.398 to 0.403% | schematic | 0.39 to 0.41% (project rows) |
| Level shifter delay, 3.0 and 5.5 V | 5.7 ns | 6.0 ns (ff_hot, 3.0 V) | schematic | 100 ns (project row) |
| Wrong comparator decisions | 0 | 0 | schematic | 0 (project row) |
| ok threshold on a slow return from a dip | 2.54 V | 2.40 to 2.65 V | schematic | 2.2 to 2.8 V (project row) |
| Model undershoot against the transistors' | 7.8% | 8.2% (ff_cold) | model and extracted | 15% |
| Model rise time and short current against the transistors' | 6.3%, 8.7% | 7.3% (ff_cold), 8.7% (tt) | model and extracted | 15% (project rows) |
| Trim search testbenches around the model, failed cases | 0 of 33 | | model and RTL | 0 |
| Unknown outputs after reset, Icarus | 0 | | RTL | 0 |
| Setup and hold slack, slow and fast, 5% derate, 10 MHz | 76.78 ns, 0.094 ns | | routed | 0 ns min |
| Routing and DRC violations of the trim search | 0 | | routed | 0 |

The quiescent current at tt divides as follows (testbench iq_blocks, each
block's supply through its own zero-volt source, same run): core
22.9 uA (amplifier and follower), ladder 5.03, bias 4.54,
soft-start and power-good 0.16, current limit 0.016, comparator with
CMP_EN low 0.0002, level shifters 0.0001. The total is 32.6, 23.2, 32.7
and 44.95 uA at tt, ss_cold, ff_cold and ff_hot (row quiescent_corners). On
the circuits of commit 0f8136c it was 58.4 uA at tt in CI (core 44.8,
ladder 5.0, bias 4.5 and comparator 4.0 uA in one transient outside CI),
and 41.7, 57.0 and 81.0 uA at the other three corners (runs outside CI).

The drawn core (isagate_core, 337.1 by 56 um) was redrawn for the leaner
amplifier and the load-following follower. It passes DRC in the kit's
KLayout deck and in Magic's full rules, and its LVS matches, in the same
run. Its input pair holds the soft-start device and its balancing copy
beside the reference and feedback devices, all four on one centroid. Its own
configuration holds C1 over the extracted V1 parasitic at 174 (ff_hot) at
least against a limit of 10. The plot below is drawn from the GDS by
`doc/plots/layout.py` (`make plots`). The error amplifier sits on the left,
with its lead-lag capacitors along the top and its load resistors below
them, the follower's devices in the middle, and C1's eight units on the
right.

![Layout of the core](doc/plots/core_layout.png)

The loop gain at tt with 0.7 uF and 10 mOhm, a power-up from 0 V with the
supply current, and a short and its release, come from `make plots`
(`doc/plots/plot.py`) on the circuits of commit 9c7578a, which are those of
the CI run above.

![Loop gain at tt](doc/plots/loop_gain_tt.png)

![Power-up at tt](doc/plots/powerup_tt.png)

![Short and release at tt](doc/plots/short_tt.png)

## 4. Sign-off and open items

The project is judged by `signoff`, a sign-off command installed on the
machine, which this project needs. Only its last line SIGNOFF PASS means
signed off. The whole of `.ci/run` on a clean clone of commit d748b5a with
an empty HOME (packages, tests and sign-off of both configurations) took
1557 s of wall time on 8 cores, under the specification's 30 minutes, and
every figure came out as in the run on b648dfa (1607 s). It was 1575 s on
commit 0f8136c, before the quiescent-current work, and 2066 s
on commit 0631b0e, the same circuits as now with the trim, logic and
start-up testbenches as they stood then; those three now take fewer
operating points, simulations and duplicate runs for the same checks. Both
configurations ended SIGNOFF PASS, with `signoff/pending` empty. Every row
of the specification and every project row is met at the four corners, with
the core extracted, and the quiescent stretch row (40 uA at tt) is met at
32.6 uA. The corners use tt, ss and ff devices only: with fs devices (slow
NMOS, fast PMOS) at 125 C, 3.0 V and 50 mA, the output error after trim and
the PSRR at 10 kHz fail their rows (datasheet, section 4).

Five planted faults are caught in that run: a via left out of the
follower's V1 in the layout script (by LVS), crossed enable lines on the
comparator's input select (by its decision row), a ladder step resistor
typed 3 um too long (by the largest trim step row), a trim search that
builds its next trial from the result as it stood before the decision (by
the logic testbenches), and a sense slice drawn ten times too wide (by the
limit knee row). The ladder fault also moves the model. The model bench at
tt, run outside CI on a patched copy of c159a2c, printed a largest trim step
of 0.548% against 0.400%, and an output at code 31 of 1.9159 V against
1.9141 V.

Both commands of section 5 were run in the same clone after CI, with an
empty HOME. `make top` printed the rows function_typical and function
(0.211%) and comparator_wake (0.23 mV) as met, with exit status 0, and
`make test` passed its 124 tests.

Outside CI, `make crossings` ran 45 cases on a clean clone of commit
b648dfa (doc/crossings.rst, 23 minutes of wall time beside the two README
commands, 3154 s summed over the cases): the whole macro at one crossing,
the trim testbench at five, seven block testbenches at each of the five, and
the mismatch rows at ss_cold and ff_hot. All 45 pass. The restart after a
brown-out at ss, -40 C, 3.0 V with low resistors and capacitors, which drew
62.1 mA against the 60 mA of the inrush row on commit 0f8136c, now draws
55.1 mA; it keeps the least margin of that row, against 25.7 to 40.5 mA at
the locked corners. Two trim cases had first failed DC sweep points at
-40 C, which the trim testbench's start resistors mend (note "Trim
testbench sweep points at -40 C").

The design review of the plan, of the first cut, of the two modes, of the
landed design and of the quiescent-current plan, with the run that covers
each finding, is in `doc/design_review.rst`. The corner crossings and the
mismatch at the extremes are in `doc/crossings.rst`. Design failures met on
the way have short notes in `doc/`.

## 5. Use

The tools are ngspice, Icarus Verilog, Magic with the sky130A set-up under
PDK_ROOT (/opt/pdk when unset), GNU make, Python 3 with venv, and `signoff`. KLayout's Python
module ($PYTHON_EXE) draws the layout plot. The trim search is placed and
routed by OpenROAD-flow-scripts under FLOW_HOME, with Yosys, OpenROAD and
KLayout. Two commands set up and run the main job and the tests:

```
make top      # whole macro at tt: power-up, trim search through d_cosim, 50 mA
make test     # unit tests of the trim measurement, model extraction, logic and flow reports
```

`make layout` draws the core into build/layout/isagate_core.gds, and every
simulation target makes it first. `make sim BENCH=stability` runs one
testbench at one corner (CORNER=tt by default). `make sim BENCH=model`
extracts the model's parameters at that corner and compares its load step
with the transistors', and `make sim BENCH=logic` runs the trim search's
testbenches around the model in Icarus. `make signoff` runs the whole
sign-off, `make trim-codes` runs the trim search on transistors for four
targets, `make flow` runs the trim search through the flow into build/flow,
`make crossings` runs the corner crossings and the mismatch at the
extremes into doc/crossings.rst (outside CI), and `make plots` remakes the
plots. CI runs `.ci/run`.
