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

## 3. Results at typical

The table below gives the figures at tt (5.0 V, 27 C) from `signoff run
signoff/isagate.toml` on commit 17623c5 (2026-12-24), on schematics with
junction areas and estimated wire loads. No block is extracted yet.

| Figure | tt | Worst of four corners | Limit |
|---|---|---|---|
| Phase margin, 0 to 50 mA, 0.7 to 1.3 uF, 10 to 100 mOhm | 49.3 deg | 49.2 deg (ss_cold, 0.1 mA) | 45 deg min |
| Gate pole over crossover | 10.3 | 8.6 (ff_cold, 50 mA) | 1 min |
| Output error after trim, supply, temperature, load | 0.245% | 0.25% (ss_cold) | 1% |
| Output error after trim, 8 mismatch samples | 0.48% | | 1% |
| Output error before trim (code 16) | 0.46% | 1.14% (mismatch sample) | 6% |
| Load regulation, 3.0 V, -40 C | 0.21% | 0.21% | 1% |
| Undershoot, 1 to 50 mA in 1 us | 12.8 mV | 14.6 mV (ss_cold) | 90 mV |
| PSRR at 10 kHz, 50 mA | 57.8 dB | 56.0 dB (ff_hot) | 40 dB min |
| Quiescent current, no load, in regulation | 54.5 uA | | 80 uA (stretch 40 uA, missed) |
| Whole circuit, power-up, trim search, 50 mA | 0.149%, code 15 | 0.155% (ss_cold) | 1% |
| VOUT peak at power-up | 1.889 V | 1.900 V (ff_cold) | 1.98 V (project row) |
| Trim step | 0.400% | 0.398 to 0.403% | 0.39 to 0.41% (project rows) |

The loop gain at tt with 0.7 uF and 10 mOhm, and a power-up from 0 V, come
from `make plots` (`doc/plots/plot.py`).

![Loop gain at tt](doc/plots/loop_gain_tt.png)

![Power-up at tt](doc/plots/powerup_tt.png)

## 4. Sign-off and open items

The project is judged by `signoff`, a sign-off command installed on the
machine, which this project needs. Only its last line SIGNOFF PASS means
signed off. The sign-off run above took 563 s of wall time on 8 cores. The
whole of `.ci/run` on a clean clone of commit ca6dbe2 (packages, tests and
sign-off, same figures) took 502 s and ended SIGNOFF OPEN.
Every transistor row of the specification is met at the four corners. The
rows and parts not built yet (the real-number model, the logic's own bench
and reset test, its flow, the drawn core and the planted faults) are listed
in `signoff/pending`, which CI prints. While they stand, the verdict is not
SIGNOFF PASS.

The design review of the plan, with the run that covers each finding, is in
`doc/design_review.rst`. Design failures met on the way have short notes in
`doc/`.

## 5. Use

The tools are ngspice, Icarus Verilog, Magic with the sky130A set-up under
PDK_ROOT, GNU make, Python 3 with venv, and `signoff`. KLayout's Python
module ($PYTHON_EXE) draws the layout plot. Two commands set up and run the
main job and the tests:

```
make top      # whole macro at tt: power-up, trim search through d_cosim, 50 mA
make test     # unit tests of the trim measurement and the trim search
```

`make layout` draws the core into build/layout/isagate_core.gds, and every
simulation target makes it first. `make sim BENCH=stability` runs one
testbench at one corner (CORNER=tt by default), `make signoff` runs the whole
sign-off, `make trim-codes` runs the trim search on transistors for four
targets, `make crossings` runs the corner crossings and the mismatch at the
extremes into doc/crossings.rst (outside CI), and `make plots` remakes the
plots. CI runs `.ci/run`.
