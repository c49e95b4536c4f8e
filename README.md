# Isagate

Isagate is a trimmed 1.8 V, 50 mA low-dropout regulator hard macro in SKY130
that supplies the core of an automotive sensor-interface chip. It runs from a
3.0 to 5.5 V rail over -40 to 125 C, with an external 1 uF output capacitor
(±30%, ESR 10 to 100 mOhm). A folded-cascode error amplifier drives a super
source follower, whose R1-C1 branch at its internal node keeps the pole at the
gate of the 10 mm pass PMOS beyond the loop's crossover at every load. A
res_high_po ladder with a 32-tap selector trims the output in 0.4% steps, and
a clocked comparator and a SystemVerilog trim search set the code at test.

All analog devices are 5 V (g5v0d10v5) devices on VIN. Every block is a
hand-written SPICE subcircuit in `design/`, except the ladder, which
`design/gen_ladder.py` writes.

## 1. Block diagram

```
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
```

| Block | Cell | File |
|---|---|---|
| Bias, start-up and supply monitor | isagate_bias | design/isagate_bias.sp |
| Error amplifier | isagate_ea | design/isagate_ea.sp |
| Super source follower | isagate_buffer | design/isagate_buffer.sp |
| Core (EA and follower), drawn | isagate_core | design/isagate_core.sp, layout/isagate_core.tcl |
| Pass device | isagate_pass | design/isagate_pass.sp |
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

The trim search walks the code one step a clock and waits 32 clocks before
each sample. The settle count is sized for 32 us at 1 MHz. At a faster clock
the output has not settled at the sample, and a bit can be cleared wrongly.

## 3. Results

The table below gives the figures at tt (5.0 V, 27 C) and the worst of the
four locked corners, from the clean-clone run of `.ci/run` on commit 5b304f2
(2026-12-24). The datasheet, `doc/datasheet.rst`, gives every corner and
the typical curves. Figures marked extracted come from testbenches that hold the
drawn core as its extracted netlist (capacitance only), with the other
blocks as schematics with junction areas and estimated wire loads. Signoff's
own table marks them "on the schematic", because those other blocks are not
drawn. Figures marked schematic come from block testbenches that do not
hold the core.

| Figure | tt | Worst of four corners | Netlist | Limit |
|---|---|---|---|---|
| Phase margin, 0 to 50 mA, 0.7 to 1.3 uF, 10 to 100 mOhm | 55.3 deg | 55.1 deg (ss_cold, 50 uA) | extracted | 45 deg min |
| Gate pole over crossover | 9.8 | 8.3 (ff_cold, 50 mA) | extracted | 1 min |
| C1 margin of the follower | 5.10 | 4.47 (ff_cold) | extracted | 1 min |
| C1 over the V1 parasitic | 71.5 | 64.0 (ff_cold) | extracted | 10 min |
| Output error after trim, supply, temperature, load | 0.232% | 0.256% (ff_cold) | extracted | 1% |
| Output error after trim, 8 mismatch samples | 0.557% | | extracted | 1% |
| Output error before trim (code 16) | 0.465% | 0.615% (ff_hot), 0.653% (mismatch sample) | extracted | 6% |
| Load regulation, 3.0 V, -40 C | 0.203% | 0.209% (ss_cold) | extracted | 1% |
| Undershoot, 1 to 50 mA in 1 us | 11.2 mV | 12.5 mV (ss_cold) | extracted | 90 mV |
| PSRR at 10 kHz, 50 mA | 55.0 dB | 53.9 dB (ff_hot) | extracted | 40 dB min |
| Quiescent current, no load, in regulation | 58.4 uA | | extracted | 80 uA (stretch 40 uA, missed) |
| Whole circuit, power-up, trim search, 50 mA | 0.142% | 0.237% (ss_cold) | extracted | 1% |
| VOUT peak at power-up | 1.829 V | 1.832 V (ff_hot) | extracted | 1.98 V (project row) |
| VOUT inside 1% after the supply ramp | 37.4 us | 49.8 us (ss_cold) | extracted | 200 us (project row) |
| VOUT shift at comparator enable | 0.084 mV | 0.233 mV (ss_cold) | extracted | 3.6 mV (project row) |
| Trim step | 0.400% | 0.398 to 0.403% | schematic | 0.39 to 0.41% (project rows) |
| Level shifter delay, 3.0 and 5.5 V | 5.7 ns | 6.0 ns (ff_hot, 3.0 V) | schematic | 100 ns (project row) |
| Wrong comparator decisions | 0 | 0 | schematic | 0 (project row) |
| Model undershoot against the transistors' | 1.65% | 1.92% (ff_cold) | model and extracted | 15% |
| Trim search testbench around the model, failed cases | 0 of 28 | | model and RTL | 0 |
| Unknown outputs after reset, Icarus | 0 | | RTL | 0 |
| Setup and hold slack, slow and fast, 5% derate, 10 MHz | 76.79 ns, 0.089 ns | | routed | 0 ns min |
| Routing and DRC violations of the trim search | 0 | | routed | 0 |

The drawn core (isagate_core, 276.5 by 56 um) passes DRC in the kit's
KLayout deck and in Magic's full rules, and its LVS matches, in the same
run. Its own configuration holds C1 over the extracted V1 parasitic at 64.0
at least (ff_cold) against a limit of 10. The plot below is drawn from the
GDS by `doc/plots/layout.py` (`make plots`). The error amplifier sits on the
left, with its lead-lag capacitors along the top, and the follower with C1
on the right.

![Layout of the core](doc/plots/core_layout.png)

The loop gain at tt with 0.7 uF and 10 mOhm, and a power-up from 0 V, come
from `make plots` (`doc/plots/plot.py`).

![Loop gain at tt](doc/plots/loop_gain_tt.png)

![Power-up at tt](doc/plots/powerup_tt.png)

## 4. Sign-off and open items

The project is judged by `signoff`, a sign-off command installed on the
machine, which this project needs. Only its last line SIGNOFF PASS means
signed off. The whole of `.ci/run` on a clean clone of commit 5b304f2
(packages, tests and sign-off of both configurations) took 1402 s of wall
time on 8 cores, over the 20 minutes aimed at, because the model's bench,
the logic testbenches, the flow and their faults were added. An earlier run
on c159a2c, with the same figures, took 1304 s.
Both configurations ended SIGNOFF PASS, with `signoff/pending` empty. Every
row of the specification is met at the four corners, with the core
extracted. The quiescent stretch row (40 uA) is printed as missed at
58.4 uA, and gates nothing. Four planted faults are caught in that run: a
via left out of the follower's V1 in the layout script (by LVS), crossed
enable lines on the comparator's input select (by its decision row), a
ladder step resistor typed 3 um too long (by the largest trim step row,
0.546 to 0.550% against 0.41%), and a trim search that builds its next
trial from the result as it stood before the decision (by the logic
testbench, 15 failed cases). The ladder fault also moves the model. The
model bench at tt, run outside CI on a patched copy of c159a2c, printed a
largest trim step of 0.548% against 0.400%, and an output at code 31 of
1.9159 V against 1.9141 V.

The design review of the plan and of the first cut, with the run that covers
each finding and what extraction did, is in `doc/design_review.rst`. The
corner crossings and the mismatch at the extremes are in `doc/crossings.rst`.
Design failures met on the way have short notes in
`doc/`.

## 5. Use

The tools are ngspice, Icarus Verilog, Magic with the sky130A set-up under
PDK_ROOT, GNU make, Python 3 with venv, and `signoff`. KLayout's Python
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
