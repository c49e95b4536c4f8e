# Isagate

Isagate is a trimmed 1.8 V, 50 mA low-dropout regulator hard macro in SKY130
that supplies the core of an automotive sensor-interface chip. It runs from a
3.0 to 5.5 V rail over -40 to 125 C, with an external 1 uF output capacitor
(±30%, ESR 10 to 100 mOhm). A folded-cascode error amplifier drives a super
source follower, whose R1-C1 branch at its internal node keeps the pole at the
gate of the 10 mm pass PMOS beyond the loop's crossover at every load. A
res_high_po ladder with a 32-tap selector trims the output in 0.4% steps, and
a clocked comparator and a SystemVerilog trim search set the code at test.
A soft-start ramps VOUT after every power-up and brown-out, READY tells the
chip and the trim search that the ramp has ended, and a current limit holds
the load current below 79 to 110 mA, down to a short.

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
| READY | output | VCORE | high once the soft-start ramp has ended, low again on a brown-out |

The trim search holds a start until READY is high, walks the code one step
a clock and waits 32 clocks before each sample. The settle count is sized
for 32 us at 1 MHz. At a faster clock the output has not settled at the
sample, and a bit can be cleared wrongly. VREF must be settled before ok
rises, 17 to 24 us after VIN passes 2.5 V, because the loop follows the
lower of VREF and the soft-start ramp. The macro has no thermal shutdown: a
short at 5.5 V dissipates up to 0.8 W (about 1 W at the limit's 200 mA
bound), and ngspice models no self-heating.

## 3. Results

The table below gives the figures at tt (5.0 V, 27 C) and the worst of the
four locked corners, from the clean-clone run of `.ci/run` on commit 0f8136c
(2026-12-25). The datasheet, `doc/datasheet.rst`, gives every corner and
the typical curves. Figures marked extracted come from testbenches that hold
the drawn core as its extracted netlist (capacitance only), with the other
blocks as schematics with junction areas and estimated wire loads.
Signoff's own table marks them "on the schematic", because those other
blocks are not drawn. Figures marked schematic come from block testbenches
that do not hold the core.

| Figure | tt | Worst of four corners | Netlist | Limit |
|---|---|---|---|---|
| Phase margin, 0 to 50 mA, 0.7 to 1.3 uF, 10 to 100 mOhm | 54.9 deg | 54.6 deg (ff_hot, 5 mA) | extracted | 45 deg min |
| Gate pole over crossover | 9.9 | 8.5 (ff_cold, 50 mA) | extracted | 1 min |
| C1 margin of the follower | 5.11 | 4.47 (ff_cold) | extracted | 1 min |
| C1 over the V1 parasitic | 71.2 | 63.8 (ff_cold) | extracted | 10 min |
| Output error after trim, supply, temperature, load | 0.232% | 0.256% (ff_cold) | extracted | 1% |
| Output error after trim, 8 mismatch samples | 0.378% | | extracted | 1% |
| Output error before trim (code 16) | 0.465% | 0.615% (ff_hot), 0.808% (mismatch sample) | extracted | 6% |
| Load regulation, 3.0 V, -40 C | 0.203% | 0.209% (ss_cold) | extracted | 1% |
| Undershoot, 1 to 50 mA in 1 us | 11.3 mV | 12.6 mV (ss_cold) | extracted | 90 mV |
| PSRR at 10 kHz, 50 mA | 54.8 dB | 53.8 dB (ff_hot) | extracted | 40 dB min |
| Quiescent current, no load, in regulation | 58.4 uA | | extracted | 80 uA (stretch 40 uA, missed) |
| Whole circuit, power-up, trim search started on the ramp, 50 mA | 0.143% | 0.237% (ss_cold) | extracted | 1% |
| VOUT peak at power-up | 1.809 V | 1.811 V (ff_hot) | extracted | 1.98 V (project row) |
| VOUT inside 1% after the supply ramp | 146.3 us | 178.4 us (ss_cold) | extracted | 200 us (project row) |
| VOUT rise, 10 to 90%, 10 us ramp | 95.1 us | 71.5 to 121.8 us | extracted | 30 to 150 us (project row) |
| VIN current peak at power-up, 1.3 uF | 37.8 mA | 44.1 mA (ff_cold) | extracted | 60 mA (project row) |
| VOUT above its settled value at power-up | 0.33 mV | 0.57 mV (ss_cold) | extracted | 9 mV (project row) |
| VOUT inside 1% after power-up into 36 Ohm | 146.8 us | 179.1 us (ss_cold) | extracted | 300 us (project row) |
| READY falls and rises again in a brown-out to 1.0 V | yes | yes | extracted | project row |
| VIN current peak on the restart | 51.1 mA | 58.0 mA (ff_cold) | extracted | 60 mA (project row) |
| Load current at VOUT 10% low, 3.0 and 5.5 V | 91.2 mA | 78.6 mA (ss_cold) to 110.0 mA (ff_hot) | extracted | 60 to 200 mA (project row) |
| VIN current into a 50 mOhm short, held | 128.0 mA | 145.4 mA (ff_hot, 5.5 V) | extracted | 200 mA (project row) |
| Short-circuit current peak and its duration | 651 mA, 4.7 us | 800 mA for 2.9 us (ff_cold); 312 mA for 17.1 us (ff_hot, 3.0 V) | extracted | printed |
| VOUT inside 1% after the short, and its peak | 24.8 us, 1.817 V | 28.7 us (ss_cold), 1.821 V (ff_hot) | extracted | 200 us, 1.98 V (project rows) |
| Limit loop phase margin | 60.5 deg | 58.2 deg (ff_cold) | extracted | 45 deg (project row) |
| VOUT shift at comparator enable | 0.087 mV | 0.104 mV (ff_cold) | extracted | 3.6 mV (project row) |
| Trim step | 0.400% | 0.398 to 0.403% | schematic | 0.39 to 0.41% (project rows) |
| Level shifter delay, 3.0 and 5.5 V | 5.7 ns | 6.0 ns (ff_hot, 3.0 V) | schematic | 100 ns (project row) |
| Wrong comparator decisions | 0 | 0 | schematic | 0 (project row) |
| ok threshold on a slow return from a dip | 2.54 V | 2.40 to 2.65 V | schematic | 2.2 to 2.8 V (project row) |
| Model undershoot against the transistors' | 1.65% | 1.93% (ff_cold) | model and extracted | 15% |
| Model rise time and short current against the transistors' | 5.2%, 8.7% | 6.8% (ff_hot), 8.7% (tt) | model and extracted | 15% (project rows) |
| Trim search testbenches around the model, failed cases | 0 of 33 | | model and RTL | 0 |
| Unknown outputs after reset, Icarus | 0 | | RTL | 0 |
| Setup and hold slack, slow and fast, 5% derate, 10 MHz | 76.78 ns, 0.094 ns | | routed | 0 ns min |
| Routing and DRC violations of the trim search | 0 | | routed | 0 |

The drawn core (isagate_core, 276.5 by 56 um) passes DRC in the kit's
KLayout deck and in Magic's full rules, and its LVS matches, in the same
run. Its input pair now holds the soft-start device and its balancing copy
beside the reference and feedback devices, all four on one centroid. Its own
configuration holds C1 over the extracted V1 parasitic at 63.8 at least
(ff_cold) against a limit of 10. The plot below is drawn from the GDS by
`doc/plots/layout.py` (`make plots`). The error amplifier sits on the left,
with its lead-lag capacitors along the top, and the follower with C1 on the
right.

![Layout of the core](doc/plots/core_layout.png)

The loop gain at tt with 0.7 uF and 10 mOhm, a power-up from 0 V with the
supply current, and a short and its release, come from `make plots`
(`doc/plots/plot.py`) on commit 0f8136c.

![Loop gain at tt](doc/plots/loop_gain_tt.png)

![Power-up at tt](doc/plots/powerup_tt.png)

![Short and release at tt](doc/plots/short_tt.png)

## 4. Sign-off and open items

The project is judged by `signoff`, a sign-off command installed on the
machine, which this project needs. Only its last line SIGNOFF PASS means
signed off. The whole of `.ci/run` on a clean clone of commit 0f8136c with an
empty HOME (packages, tests and sign-off of both configurations) took
1575 s of wall time on 8 cores, under the specification's 30 minutes. It was
1402 s before the soft-start, the current limit and their testbenches. Both
configurations ended SIGNOFF PASS, with `signoff/pending` empty. Every row
of the specification and every project row is met at the four corners, with
the core extracted. The quiescent stretch row (40 uA) is printed as missed
at 58.4 uA, and gates nothing.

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

Both commands of section 5 were run on a clean clone of commit 0d8f16a,
with an empty HOME and no environment but PATH: `make top` ended with the
rows function_typical (0.143%) and comparator_wake (0.087 mV) met and exit
status 0, and `make test` passed its 115 tests.

Outside CI, `make crossings` ran 45 cases at crossings of the
specification's ranges (doc/crossings.rst, circuits of 0f8136c, two
soft-start cases rerun on 37a8a25), and 44 pass. The restart after a
brown-out at ss, -40 C, 3.0 V with low resistors and capacitors draws
62.1 mA against the 60 mA of the inrush row. It is listed in the datasheet,
section 12, and not mended.

The design review of the plan, of the first cut, of the two modes and of the
landed design, with the run that covers each finding, is in
`doc/design_review.rst`. The corner crossings and the mismatch at the
extremes are in `doc/crossings.rst`. Design failures met on the way have
short notes in `doc/`.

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
