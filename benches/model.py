#!/usr/bin/env python3
# ==============================================================================
# model.py                           Model extraction and load-step comparison
# ==============================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bench_values import finite, print_figures

LIGHT = 1e-3
HEAVY = 50e-3
TRIM_LOAD = 10e-3
CODES = 32
NOMINAL_CODE = 16
COUT = 1e-6
ESR = 0.05
STEP_START = 200e-6
STEP_EDGE = 1e-6
STEP_STOP = 260e-6
MODEL_STEP_NS = 1.0
CHECKED_CODES = (0, 16, 31)

VREF = 1.2
VOUT_NOMINAL = 1.8
SUPPLY_RAMP = 10e-6
POWER_STOP = 600e-6
POWER_SAMPLE = 50e-9
OK_SUPPLY = 2.5
SHORT_RESISTANCE = 0.05
SHORT_START = 5e-6
SHORT_EDGE = 100e-9
SHORT_STOP = 45e-6
SHORT_HELD = 10e-6
LIMIT_SUPPLIES = (3.0, 5.5)
LIMIT_VOUT = 0.9 * VOUT_NOMINAL
GOOD_LOW = 1.4

LEVELS = ("isagate_regulator.sp", "isagate_top.sp")

VEA = "vea"
GATE = "xreg.gate"
SS = "xreg.ss"

# ngspice's last resorts, which give a state that need not be a DC solution
FALLBACK = re.compile(r"transient op started|could not be simulated|dc solution failed", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class ExtractError(Exception):
    """A simulation failed, or its output cannot be read."""


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------
def number(text, line):
    return finite(text, line.strip(), ExtractError)


def check_log(text):
    """Refuse a run that fell back to a transient operating point or erred."""
    for line in text.splitlines():
        stripped = line.strip()
        if FALLBACK.search(stripped):
            raise ExtractError(f"operating point not solved as DC: {stripped}")
        if re.search(r"\berror\b", stripped, re.IGNORECASE) and "reltol" not in stripped:
            raise ExtractError(f"ngspice reported: {stripped}")


def parse_values(text, names):
    """Lines 'name = number' printed by echo or print, each name exactly once."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise ExtractError(f"{match.group(1)} printed twice")
            values[match.group(1)] = number(match.group(2), line)
    missing = [name for name in names if name not in values]
    if missing:
        raise ExtractError(f"missing from the output: {', '.join(missing)}")
    return values


def read_table(path, columns):
    """A wrdata file with one scale column, as numbers, with its row count checked."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"no output file {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ExtractError(f"{path.name}: expected {columns} columns in: {line.strip()}")
        rows.append([number(field, line) for field in fields])
    if len(rows) < 10:
        raise ExtractError(f"{path.name}: only {len(rows)} rows")
    return np.array(rows)


def read_ac(path, names):
    """Complex responses from wrdata: frequency, then real and imaginary parts."""
    table = read_table(path, 1 + 2 * len(names))
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ExtractError(f"{Path(path).name}: frequencies do not rise")
    return frequency, {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
                       for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def code_bit(bit, level):
    """Bit of the control voltage on node code, as a B-source expression.

    The node sits half a code up, so floor() never meets an exact integer.
    """
    weight = 1 << bit
    return f"{level} * (floor(v(code)/{weight}) - 2*floor(v(code)/{2 * weight}))"


def fixture(root, header, netlist, vcore, code, supply="{vdd}", target=1.2024):
    """Supplies, trim drivers and reference around a regulator deck.

    The trim bits follow the control voltage on node code, which a DC sweep
    can step through every code. benches/isagate_fixture.sp is not included
    instead, because it includes the core's schematic, which would then stand
    beside the extracted core of $SIGNOFF_NETLIST.
    """
    levels = "\n".join(f".include {root / 'design' / name}" for name in LEVELS)
    drivers = [f"VCODE   code     0 {code + 0.5}"]
    for bit in range(5):
        drivers.append(f"BTRIM{bit} trim{bit}_s 0 V = {code_bit(bit, vcore)}")
        drivers.append(f"RTRIM{bit} trim{bit}_s trim{bit} 1k")
    drivers = "\n".join(drivers)
    return f""".include {header}
.include {netlist}
{levels}

VIN     vin      0 {supply}
VCORE   vcore    0 {vcore}
{drivers}
VREF    vref_s   0 1.2
VTGT    vtgt_s   0 {target}
RREF    vref_s   vref    10k
RTGT    vtgt_s   vtgt    10k
"""


def supply_label(supply):
    """3.0 V as 3v0, for names."""
    return f"{supply:.1f}".replace(".", "v")


def block_names():
    """Names that the blocks deck prints, each once."""
    names = [f"{label}_{name}" for label in ("light", "heavy")
             for name in ("vout", "fb", "vea", "gate", "vin", "supply")]
    names += [f"code_{code:02d}_vout" for code in CHECKED_CODES]
    names += ["ss_rest", "ss_capacitance"]
    names += [f"limit_{label}_{supply_label(supply)}" for supply in LIMIT_SUPPLIES
              for label in ("regulation", "short")]
    return names


def blocks_deck(root, header, netlist, vdd, vcore):
    """The regulator at code 16 with its loop closed for DC only.

    The macro's blocks are instantiated here rather than through isagate_top,
    whose tap and fb are one net, because the loop is broken between them.
    """
    out = []
    add = out.append
    add("* model extraction: blocks of the regulator in their own context")
    add(fixture(root, header, netlist, vcore, NOMINAL_CODE))
    add(f"""XLS4   vin vcore 0 trim4 s4  s4b  isagate_level_shifter
XLS3   vin vcore 0 trim3 s3  s3b  isagate_level_shifter
XLS2   vin vcore 0 trim2 s2  s2b  isagate_level_shifter
XLS1   vin vcore 0 trim1 s1  s1b  isagate_level_shifter
XLS0   vin vcore 0 trim0 s0  s0b  isagate_level_shifter
XLSEN  vin vcore 0 0     en  enb  isagate_level_shifter
XLSCLK vin vcore 0 0     clk clkb isagate_level_shifter
XCMP   vin vcore 0 sense vtgt clk clkb en enb ibn_cmp cmp_out isagate_comparator
CCMPOUT cmp_out 0 5f
CREADY  ready   0 5f

ILOAD  vout 0 {TRIM_LOAD}
COUT   vout vesr {COUT}
RESR   vesr 0 {ESR}
XREG   vin 0 vout vref vcore ready tap fb vea vea sense ibn_cmp s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b
+      isagate_regulator

* The loop is closed at DC through LDC, and fb is driven through CAC in AC.
* VOFF moves fb against the tap in a DC sweep.
VOFF   tap   tapoff 0
LDC    tapoff fb    1e9
CAC    fb    fbac   1
VAC    fbac  0      dc 0 ac 0

* test current into the EA output, and a source that holds it through RHOLD
IINJ   0     {VEA}  dc 0 ac 0
VHOLD  veahold 0      dc {vdd - 1.9}
RHOLD  veahold {VEA}  1e13

* ss held at DC through LSS, which leaves it free in AC, and a test current
VSSH   sshold 0       dc {VREF / 2}
LSS    sshold ssmid   1e9
RSSH   ssmid  {SS}    1e13
ISSAC  0      {SS}    dc 0 ac 0

* VOUT held through the 50 mOhm of a short
VFORCE force  0       dc 0
RFORCE force  vout    1e13

.include {root / 'benches' / 'sweep_hold.sp'}

.include {root / 'benches' / 'regulator_start.sp'}
""")

    control = []
    ctl = control.append
    ctl("optran 1 1 1 0 1u 0")
    ctl("set xtrtol=7")
    ctl("set wr_singlescale")
    for label, load in (("light", LIGHT), ("heavy", HEAVY)):
        ctl(f"alter ILOAD dc = {load}")
        ctl("op")
        for name, vector in (("vout", "v(vout)"), ("fb", "v(fb)"), ("vea", f"v({VEA})"),
                             ("gate", f"v({GATE})"), ("vin", "v(vin)")):
            ctl(f"let value = {vector}")
            ctl(f"echo {label}_{name} = $&value")
        ctl("let value = -i(VIN)")
        ctl(f"echo {label}_supply = $&value")
        ctl(f"let value = v({VEA})")
        ctl(f"set {label}_vea = $&value")
        ctl(f"let value = v(vin) - v({GATE})")
        ctl(f"set {label}_vsg = $&value")

        # EA output current against its input, with vea held where it was
        ctl(f"alter VHOLD dc = ${label}_vea")
        ctl("alter RHOLD = 1")
        ctl("dc VOFF -0.3 0.3 0.002")
        ctl(f"wrdata {label}_ea.txt v(fb) i(VHOLD)")
        ctl("alter RHOLD = 1e13")

        ctl("alter VAC ac = 1")
        ctl("ac dec 20 1 1g")
        ctl(f"wrdata {label}_open.txt v(fb) v({VEA}) v({GATE}) v(vout) v(tap)")
        ctl("alter VAC ac = 0")
        ctl("alter IINJ ac = 1")
        ctl("ac dec 20 1 1g")
        ctl(f"wrdata {label}_inject.txt v({VEA}) v(fb)")
        ctl("alter IINJ ac = 0")

    # the regulator at the trim load and the ends of the trim range
    ctl(f"alter ILOAD dc = {TRIM_LOAD}")
    for code in CHECKED_CODES:
        ctl(f"alter VCODE dc = {code + 0.5}")
        ctl("op")
        ctl("let value = v(vout)")
        ctl(f"echo code_{code:02d}_vout = $&value")
    ctl(f"alter VCODE dc = {NOMINAL_CODE + 0.5}")

    # soft-start at no load: where ss rests, its current and READY with ss
    # held from VIN down, and its capacitance held halfway up the ramp
    ctl("alter ILOAD dc = 0")
    ctl("op")
    ctl(f"let value = v({SS})")
    ctl("echo ss_rest = $&value")
    ctl("alter RSSH = 1")
    ctl(f"dc VSSH {vdd} 0 -0.02")
    ctl("wrdata softstart.txt i(VSSH) v(ready) v(vout)")
    ctl("alter ISSAC ac = 1")
    ctl("ac lin 1 10k 10k")
    ctl(f"let value = imag(1/v({SS}))/(2*pi*1e4)")
    ctl("echo ss_capacitance = $&value")
    ctl("alter ISSAC ac = 0")
    ctl("alter RSSH = 1e13")

    # pass current with VOUT held 10% low and shorted, at both ends of the supply
    ctl(f"alter RFORCE = {SHORT_RESISTANCE}")
    for supply in LIMIT_SUPPLIES:
        ctl(f"alter VIN dc = {supply}")
        for label, level in (("regulation", LIMIT_VOUT), ("short", 0)):
            ctl(f"alter VFORCE dc = {level}")
            ctl("op")
            ctl("let value = i(VFORCE)")
            ctl(f"echo limit_{label}_{supply_label(supply)} = $&value")

    add(".control")
    add("\n".join(control))
    add(".endc")
    add(".end")
    return "\n".join(out) + "\n"


def devices_deck(root, header, netlist, vdd):
    """The pass device alone, swept in Vsg and Vsd, and the ladder alone at
    1.8 V through every code. Its switch gates are driven at VIN, as the level
    shifters do. The sense slice's drain is held apart, so VSD reads the main
    device alone."""
    switches = []
    for bit in range(5):
        switches.append(f"BS{bit}  s{bit}  0 V = {code_bit(bit, vdd)}")
        switches.append(f"BSB{bit} s{bit}b 0 V = {vdd} - v(s{bit})")
    switches = "\n".join(switches)
    return f"""* model extraction: pass device and ladder
.include {header}
.include {netlist}

VIN    vin   0 {{vdd}}
XPT    vin 0 gate 0 drain slice isagate_pass
VSG    vin   gate  1.0
VSD    vin   drain {vdd - 1.8}
VSLICE vin   slice {vdd - 1.8}

VCODE  code  0 {NOMINAL_CODE + 0.5}
{switches}
VLAD   top   0 1.8
XLAD   top fb sense pg 0 s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b isagate_ladder

.include {root / 'benches' / 'sweep_hold.sp'}

* A sweep point continues from its neighbour, and at the default tolerance
* the taps then stop a few hundred ppm short of their solution.
.options reltol=1e-7

.control
optran 1 1 1 0 1u 0
set wr_singlescale
dc VSG 0.2 {min(vdd, 2.6)} 0.005
wrdata pass_vsg.txt i(VSD)
meas dc heavy_vsg when i(VSD)=-{HEAVY}
alter VSG dc = $&heavy_vsg
dc VSD 0.01 {vdd - 1.0:.2f} 0.01
wrdata pass_vsd.txt i(VSD)
dc VCODE 0.5 {CODES - 0.5} 1
wrdata ladder.txt v(fb) v(sense) v(top) i(VLAD)
.endc
.end
"""


def good_deck(root, header, netlist, vdd, vcore):
    """The bias, ladder and soft-start with VOUT a source, swept down and up
    through the power-good band. ss and ok start where a power-up leaves
    them, so only the power-good holds READY."""
    switches = []
    for bit in range(5):
        switches.append(f"BS{bit}  s{bit}  0 V = {code_bit(bit, vdd)}")
        switches.append(f"BSB{bit} s{bit}b 0 V = {vdd} - v(s{bit})")
    switches = "\n".join(switches)
    return f"""* model extraction: power-good thresholds
.include {header}
.include {netlist}

VIN    vin    0 {{vdd}}
VCORE  vcore  0 {vcore}
VREF   vref_s 0 {VREF}
RREF   vref_s ref 10k
VCODE  code   0 {NOMINAL_CODE + 0.5}
{switches}
VGOOD  out    0 {VOUT_NOMINAL}

XBIAS  vin 0 ibn_ea ibp_ea ibn_buf ibp_buf ibn_cmp ok pbias isagate_bias
XLAD   out fb sense pg 0 s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b isagate_ladder
XSS    vin vcore 0 ok pbias ref fb pg ss ready isagate_softstart
XDEA   ibn_ea  ibn_ea  vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDEB   ibn_buf ibn_buf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPA   ibp_ea  ibp_ea  0   0   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPB   ibp_buf ibp_buf 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDC    ibn_cmp ibn_cmp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CREADY ready   0 5f

.nodeset v(ok)={{vdd}} v(ss)={{vdd}}
.include {root / 'benches' / 'start_state.sp'}
XOKSTART xbias.guard xbias.ready isagate_ok_start
.include {root / 'benches' / 'sweep_hold.sp'}

.control
optran 1 1 1 0 1u 0
set wr_singlescale
dc VGOOD {VOUT_NOMINAL} {GOOD_LOW} -0.002
wrdata good_fall.txt v(ready)
dc VGOOD {GOOD_LOW} {VOUT_NOMINAL} 0.002
wrdata good_rise.txt v(ready)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Fitting
# ------------------------------------------------------------------------------
def least_squares(residual, start, iterations=200):
    """Levenberg-Marquardt on a real residual vector, numeric Jacobian."""
    x = np.array(start, dtype=float)
    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for index in range(x.size):
            delta = 1e-6 * max(abs(x[index]), 1e-3)
            shifted = x.copy()
            shifted[index] += delta
            jacobian[:, index] = (residual(shifted) - r) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = x + step
            trial_r = residual(trial)
            trial_cost = float(trial_r @ trial_r)
            if np.isfinite(trial_cost) and trial_cost < cost:
                x, r, cost = trial, trial_r, trial_cost
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or np.linalg.norm(step) <= 1e-12 * (np.linalg.norm(x) + 1e-12):
            break
    return x, cost


def complex_residual(model, data):
    """Relative error of a complex response, as a real vector."""
    error = model / data - 1
    return np.concatenate([error.real, error.imag])


def fit_network(frequency, impedance):
    """EA output network from its driving-point impedance.

    The admittance is Ro_p's conductance, the node capacitance and two
    series Rz-Cz sections: Y = 1/Ro + sC + sum(sCz/(1 + sRzCz)). For given
    section poles the rest is linear, so only the two poles are searched.
    """
    s = 2j * np.pi * frequency
    admittance = 1 / impedance
    weight = 1 / np.abs(admittance)

    def solve(poles):
        columns = [np.ones_like(s), s] + [s / (1 + s / pole) for pole in poles]
        matrix = np.array(columns).T * weight[:, None]
        target = admittance * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        values, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        return values, np.array(columns).T @ values

    def residual(log_poles):
        _, fitted = solve(np.exp(log_poles))
        return complex_residual(fitted, admittance)

    # start from a pole a decade apart on either side of the admittance's midpoint
    magnitude = np.abs(admittance)
    middle = frequency[np.argmin(np.abs(magnitude - np.sqrt(magnitude[0] * magnitude[-1])))]
    start = np.log([2 * np.pi * middle / 10, 2 * np.pi * middle * 10])
    log_poles, _ = least_squares(residual, start)
    poles = np.sort(np.exp(log_poles))
    (conductance, capacitance, *sections), fitted = solve(poles)
    if conductance <= 0 or capacitance <= 0 or min(sections) <= 0:
        raise ExtractError("EA output network: a fitted element is not positive")
    # each section: sCz/(1 + s/pole) with Cz = section capacitance, Rz = 1/(pole*Cz)
    lead = [(1 / (pole * cz), cz) for pole, cz in zip(poles, sections)]
    error = float(np.max(np.abs(fitted / admittance - 1)))
    return {
        "resistance": 1 / conductance,
        "capacitance": capacitance,
        "lead": lead,
        "error": error,
    }


def fit_lowpass(frequency, response):
    """First-order low-pass k/(1 + s/w): returns k and the pole in Hz."""
    s = 2j * np.pi * frequency

    def residual(x):
        gain, log_pole = x
        return complex_residual(gain / (1 + s / np.exp(log_pole)), response)

    start = [abs(response[0]), np.log(2 * np.pi * frequency[-1])]
    (gain, log_pole), _ = least_squares(residual, start)
    fitted = gain / (1 + s / np.exp(log_pole))
    return gain, np.exp(log_pole) / (2 * np.pi), float(np.max(np.abs(fitted / response - 1)))


def fit_pair(frequency, response):
    """Second-order low-pass k*w^2/(s^2 + 2*z*w*s + w^2): k, f in Hz, z."""
    s = 2j * np.pi * frequency
    # linear start: response*(s^2 + a1*s + a0) = b0
    matrix = np.array([-response * s, -response, np.ones_like(s)]).T
    target = response * s * s
    stacked = np.vstack([matrix.real, matrix.imag])
    (a1, a0, b0), *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    if a0 <= 0 or a1 <= 0:
        raise ExtractError("gate pair: no second-order response found")
    omega = np.sqrt(a0)

    def residual(x):
        gain, log_omega, damping = x
        w = np.exp(log_omega)
        return complex_residual(gain * w * w / (s * s + 2 * damping * w * s + w * w), response)

    (gain, log_omega, damping), _ = least_squares(residual, [b0 / a0, np.log(omega), a1 / (2 * omega)])
    w = np.exp(log_omega)
    fitted = gain * w * w / (s * s + 2 * damping * w * s + w * w)
    if damping <= 0:
        raise ExtractError("gate pair: damping is not positive")
    return gain, w / (2 * np.pi), damping, float(np.max(np.abs(fitted / response - 1)))


def pass_saturation(vsg, threshold, slope, exponent, scale):
    """Pass current in saturation: scale * softplus((Vsg - Vt)/(2*slope))^exponent."""
    inversion = np.logaddexp(0, (vsg - threshold) / (2 * slope))
    return scale * inversion ** exponent


def fit_pass(vsg, current, low, high):
    """Pass device current against Vsg, fitted on a log scale between two currents."""
    band = (current >= low) & (current <= high)
    if np.count_nonzero(band) < 8:
        raise ExtractError("pass device sweep: too few points in the fitted band")
    x, y = vsg[band], current[band]
    if np.any(np.diff(y) <= 0) or np.any(np.diff(x) <= 0):
        raise ExtractError("pass device sweep: the current does not rise with Vsg")

    def residual(p):
        threshold, log_slope, exponent, log_scale = p
        return np.log(pass_saturation(x, threshold, np.exp(log_slope), exponent, np.exp(log_scale)) / y)

    knee = float(x[np.argmin(np.abs(y - np.sqrt(low * high)))])
    (threshold, log_slope, exponent, log_scale), _ = least_squares(
        residual, [knee - 0.1, np.log(0.04), 2.0, np.log(np.sqrt(low * high))])
    fitted = {"threshold": threshold, "slope": np.exp(log_slope),
              "exponent": exponent, "scale": np.exp(log_scale)}
    error = float(np.max(np.abs(np.exp(residual([threshold, log_slope, exponent, log_scale])) - 1)))
    return fitted, error


def pass_triode(vsd, saturation):
    ratio = np.minimum(vsd / saturation, 1.0)
    return 1 - (1 - ratio) ** 2


def fit_drain(vsd, current, nominal_vsd, overdrive, slope):
    """Length modulation and the saturation voltage from a sweep of Vsd.

    The current is written as I0*(1 + lambda*(Vsd - nominal))*triode(Vsd),
    with the triode edge at ratio*overdrive + 4*slope.
    """
    def shape(p, v):
        level, modulation, ratio = p
        edge = ratio * overdrive + 4 * slope
        return level * (1 + modulation * (v - nominal_vsd)) * pass_triode(v, edge)

    def residual(p):
        return shape(p, vsd) / current - 1

    start = [float(np.interp(nominal_vsd, vsd, current)), 0.1, 0.5]
    (level, modulation, ratio), _ = least_squares(residual, start)
    if ratio <= 0:
        raise ExtractError("pass device: saturation ratio is not positive")
    return {"modulation": modulation, "ratio": ratio,
            "error": float(np.max(np.abs(residual([level, modulation, ratio]))))}


def fit_ea_limits(fb, current, fb_rest, vref, transconductance):
    """Sink and source limits of the EA current against its input.

    The output is held at its operating point, so the current measured is the
    EA's own change from there: i(fb - vref) - i(fb_rest - vref), with i
    written as limit*tanh(gm*x/limit). Each side is fitted on its own points,
    because the slew boost shapes the source side. There the current first
    rises faster than gm allows, so no tanh fits, and the limit is the
    largest current seen.
    """
    order = np.argsort(fb)
    fb, current = fb[order], current[order]
    measured = current - float(np.interp(fb_rest, fb, current))

    def ea(x, limit):
        return limit * np.tanh(transconductance * x / limit)

    sink_side = fb < fb_rest
    source_side = fb > fb_rest
    if np.count_nonzero(sink_side) < 5 or np.count_nonzero(source_side) < 5:
        raise ExtractError("EA sweep: too few points on one side of the operating point")
    near = np.abs(fb - fb_rest) < 0.01
    if np.count_nonzero(near) < 3 or np.polyfit(fb[near], measured[near], 1)[0] <= 0:
        raise ExtractError("EA sweep: the output current does not rise with fb")
    x, y = fb[sink_side] - vref, measured[sink_side]
    scale = float(np.max(np.abs(y)))
    source = float(np.max(measured[source_side]))
    if scale <= 0 or source <= 0:
        raise ExtractError("EA sweep: the current does not follow the input")

    def residual(p):
        limit = np.exp(p[0])
        return (ea(x, limit) - ea(fb_rest - vref, limit) - y) / scale

    (log_limit,), _ = least_squares(residual, [np.log(scale)])
    return {"sink": float(np.exp(log_limit)), "source": source,
            "error": float(np.max(np.abs(residual([log_limit]))))}


# comparator idle, the macro with its logic loads, and the regulated start
IDLE_COMPARATOR = """VEN     cmp_en_s  0 0
VCLK    cmp_clk_s 0 0
REN     cmp_en_s  cmp_en  1k
RCLK    cmp_clk_s cmp_clk 1k
"""
MACRO = """XDUT vin 0 vout vref vcore trim4 trim3 trim2 trim1 trim0 cmp_en cmp_clk vtgt cmp_out ready isagate_top
CCMPOUT cmp_out 0 5f
CREADY  ready   0 5f
"""
def regulated_start(root):
    """Nodesets of the regulated state and the ok delay node's start resistor."""
    return f"""
.include {root / 'benches' / 'start_state.sp'}
XSTATE   vout xdut.fb xdut.fb xdut.sense xdut.xreg.gate xdut.vea xdut.xreg.ss xdut.xreg.ok
+        isagate_regulated_state
XOKSTART xdut.xreg.xbias.guard xdut.xreg.xbias.ready isagate_ok_start
"""


def step_deck(root, header, netlist, vcore):
    """The whole macro on the load step of the loadstep testbench, cut short."""
    ramp = STEP_START + STEP_EDGE
    return f"""* model comparison: transistor load step
{fixture(root, header, netlist, vcore, NOMINAL_CODE)}
{IDLE_COMPARATOR}ILOAD   vout 0 PWL(0 {LIGHT} {STEP_START} {LIGHT} {ramp} {HEAVY} {STEP_STOP} {HEAVY})
COUT    vout vesr {COUT}
RESR    vesr 0 {ESR}
{MACRO}{regulated_start(root)}
.control
optran 1 1 1 0 1u 0
save vout
tran 10n {STEP_STOP}
meas tran vout_before find v(vout) at={STEP_START - 0.1e-6}
meas tran vout_low min v(vout) from={STEP_START} to={STEP_STOP}
meas tran vout_end find v(vout) at={STEP_STOP - 0.1e-6}
let step_undershoot_mv = (vout_before - vout_low)*1e3
echo step_before = $&vout_before
echo step_undershoot_mv = $&step_undershoot_mv
.endc
.end
"""


def power_deck(root, header, netlist, vcore):
    """The whole macro from 0 V after a supply ramp, no load, until READY.

    The tester target is off. At 1.2 V it leaks through the unpowered
    comparator's input switches into the sense tap and holds VOUT near 0.34 V
    before VIN rises, which a chip without a tester does not see.
    """
    return f"""* model comparison: transistor power-up
{fixture(root, header, netlist, vcore, NOMINAL_CODE, supply=f"PWL(0 0 {SUPPLY_RAMP} {{vdd}})", target=0)}
{IDLE_COMPARATOR}COUT    vout vesr {COUT}
RESR    vesr 0 {ESR}
{MACRO}
.control
set wr_singlescale
save vin vout ready xdut.xreg.ok xdut.xreg.ss
stop when v(ready) > {vcore / 2}
tran 50n {POWER_STOP}
wrdata power.txt v(vin) v(vout) v(xdut.xreg.ok) v(xdut.xreg.ss) v(ready)
.endc
.end
"""


def short_deck(root, header, netlist, vcore):
    """The whole macro in regulation at no load, then VOUT shorted and held.

    The short's conductance rises over SHORT_EDGE, so the solver meets no
    step, and VSENSE reads its current.
    """
    return f"""* model comparison: transistor short circuit
{fixture(root, header, netlist, vcore, NOMINAL_CODE)}
{IDLE_COMPARATOR}COUT    vout vesr {COUT}
RESR    vesr 0 {ESR}
VSHORT  shorting  0 PWL(0 0 {SHORT_START} 0 {SHORT_START + SHORT_EDGE} 1)
VSENSE  vout      vshort 0
BSHORT  vshort    0 I = v(vshort)*v(shorting)/{SHORT_RESISTANCE}
{MACRO}{regulated_start(root)}
.control
optran 1 1 1 0 1u 0
set wr_singlescale
save vout i(VSENSE)
tran 10n {SHORT_STOP}
wrdata short.txt v(vout) i(VSENSE)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------
def parameter_overrides(parameters):
    """The model's parameters as a SystemVerilog override list."""
    return ",\n".join(
        f'        .{name}({value})' if isinstance(value, str) else f"        .{name}({value:.9g})"
        for name, value in parameters.items())


def model_bench(parameters, vdd):
    """Icarus testbench around the model with the extracted parameters."""
    overrides = parameter_overrides(parameters)
    start = round(STEP_START * 1e9)
    edge = round(STEP_EDGE * 1e9)
    stop = round(STEP_STOP * 1e9)
    before = start - 100
    return f"""`timescale 1ns / 1ps
// Generated by benches/model.py with the parameters extracted at one corner.
module model_step;
    real        vin   = {vdd};
    real        iload = {LIGHT};
    real        vref  = 1.2;
    real        vtgt  = 1.2024;
    real        vout, iq, lowest, settled;
    logic [4:0] trim    = {NOMINAL_CODE};
    logic       cmp_en  = 1'b0;
    logic       cmp_clk = 1'b0;
    logic       cmp_out;

    isagate_model #(
{overrides}
    ) dut (.vin(vin), .iload(iload), .vout(vout), .vref(vref), .trim(trim), .cmp_en(cmp_en),
           .cmp_clk(cmp_clk), .vtgt(vtgt), .cmp_out(cmp_out), .iq(iq));

    // waveform for the datasheet plot, every 20 ns from 5 us before the step
    integer wave;
    initial begin
        wave = $fopen("model_vout.txt", "w");
        #({start - 5000});
        repeat ({(stop - start + 5000) // 20 - 1}) begin
            $fwrite(wave, "%.9e %.9f\\n", $realtime * 1e-9, vout);
            #20;
        end
        $fclose(wave);
    end

    initial begin
        #({before});
        settled = vout;
        #100;
        lowest = vout;
        repeat ({edge}) begin
            #1 iload = iload + {(HEAVY - LIGHT) / edge:.9g};
            if (vout < lowest) lowest = vout;
        end
        iload = {HEAVY};
        repeat ({stop - start - edge}) begin
            #1 if (vout < lowest) lowest = vout;
        end
        $display("model_before = %.9f", settled);
        $display("model_low = %.9f", lowest);
        $display("model_vout_light = %.9f", dut.settled_vout_at({NOMINAL_CODE}, {LIGHT}));
        $display("model_vout_heavy = %.9f", dut.settled_vout_at({NOMINAL_CODE}, {HEAVY}));
        for (int code = 0; code < {CODES}; code++)
            $display("model_code %0d vout = %.9f", code, dut.settled_vout_at(code, {TRIM_LOAD}));
        $finish;
    end
endmodule
"""


def modes_bench(parameters, vdd):
    """Icarus testbench of the model's power-up and short, as the two decks."""
    overrides = parameter_overrides(parameters)
    ramp = round(SUPPLY_RAMP * 1e9)
    power_stop = round(POWER_STOP * 1e9)
    sample = round(POWER_SAMPLE * 1e9)
    short_start = round(SHORT_START * 1e9)
    short_edge = round(SHORT_EDGE * 1e9)
    short_stop = round(SHORT_STOP * 1e9)
    return f"""`timescale 1ns / 1ps
// Generated by benches/model.py with the parameters extracted at one corner.
module model_modes;
    real        vref    = 1.2;
    real        vtgt    = 1.2024;
    logic [4:0] trim    = {NOMINAL_CODE};
    logic       cmp_en  = 1'b0;
    logic       cmp_clk = 1'b0;

    // power-up from 0 V, no load
    real  up_vin = 0.0, up_iload = 0.0, up_vout, up_iq;
    logic up_cmp, up_ready;

    isagate_model #(
{overrides}
    ) up (.vin(up_vin), .iload(up_iload), .vout(up_vout), .vref(vref), .trim(trim), .cmp_en(cmp_en),
          .cmp_clk(cmp_clk), .vtgt(vtgt), .cmp_out(up_cmp), .iq(up_iq), .ready(up_ready));

    // short from regulation at no load
    real  held_vin = {vdd}, held_iload = 0.0, held_vout, held_iq;
    logic held_cmp, held_ready;

    isagate_model #(
{overrides}
    ) held (.vin(held_vin), .iload(held_iload), .vout(held_vout), .vref(vref), .trim(trim), .cmp_en(cmp_en),
            .cmp_clk(cmp_clk), .vtgt(vtgt), .cmp_out(held_cmp), .iq(held_iq), .ready(held_ready));

    initial begin
        repeat ({ramp}) #1 up_vin = up_vin + {vdd / ramp:.9g};
        up_vin = {vdd};
    end

    integer power_file;
    bit     power_done = 1'b0;
    initial begin
        power_file = $fopen("model_power.txt", "w");
        while (up_ready !== 1'b1 && $realtime < {power_stop}) begin
            $fwrite(power_file, "%.9e %.9f %.9f %0d %.9f %0d\\n", $realtime * 1e-9, up_vin, up_vout,
                    up.ok, up.ss, up_ready);
            #{sample};
        end
        $fwrite(power_file, "%.9e %.9f %.9f %0d %.9f %0d\\n", $realtime * 1e-9, up_vin, up_vout,
                up.ok, up.ss, up_ready);
        $fclose(power_file);
        power_done = 1'b1;
    end

    // The short and the ESR divide at vout, so the short's current is taken
    // from the capacitor's voltage, which keeps the explicit step stable.
    real    conductance = 0.0;
    integer short_file;
    bit     short_done = 1'b0;
    initial begin
        short_file = $fopen("model_short.txt", "w");
        repeat ({short_stop}) begin
            #1;
            if ($realtime >= {short_start}) begin
                conductance = ($realtime - {short_start}) / {short_edge};
                if (conductance > 1.0) conductance = 1.0;
                conductance = conductance / {SHORT_RESISTANCE};
            end
            held_iload = conductance * (held.vcap + {ESR} * held.pass_current) / (1.0 + {ESR} * conductance);
            if (int'($realtime) % 20 == 0)
                $fwrite(short_file, "%.9e %.9f %.9f\\n", $realtime * 1e-9, held_vout, held_iload);
        end
        $fclose(short_file);
        short_done = 1'b1;
    end

    initial begin
        wait (power_done && short_done);
        $finish;
    end
endmodule
"""


MODEL_LINE = re.compile(r"^model_code\s+(\d+)\s+vout\s*=\s*(\S+)\s*$")


def parse_model(text):
    values = parse_values(text, ("model_before", "model_low", "model_vout_light", "model_vout_heavy"))
    codes = {}
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("model_code"):
            match = MODEL_LINE.match(stripped)
            if not match:
                raise ExtractError(f"garbled model line: {stripped}")
            codes[int(match.group(1))] = number(match.group(2), line)
    if sorted(codes) != list(range(CODES)):
        raise ExtractError(f"model printed {len(codes)} of {CODES} codes")
    return values, [codes[code] for code in range(CODES)]


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def ladder_taps(table):
    """Tap ratio, sense ratio and resistance of the ladder alone at each code."""
    if table.shape[0] != CODES:
        raise ExtractError(f"ladder sweep: {table.shape[0]} of {CODES} codes")
    codes = table[:, 0] - 0.5
    if np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
        raise ExtractError("ladder sweep: codes out of order")
    fb, sense, top, current = table[:, 1], table[:, 2], table[:, 3], table[:, 4]
    if np.any(current >= 0):
        raise ExtractError("ladder sweep: the ladder draws no current")
    ratio = fb / top
    if np.any(ratio <= 0) or np.any(ratio >= 1):
        raise ExtractError("ladder sweep: tap ratio out of range")
    return ratio, float(sense[NOMINAL_CODE] / top[NOMINAL_CODE]), float(-top[NOMINAL_CODE] / current[NOMINAL_CODE])


def rising_crossing(x, y, level, after=None):
    """First x at which y rises through level, interpolated, searched from
    the first x at or beyond after. y must start below level there."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size:
        raise ExtractError("crossing: too few or unequal points")
    if np.any(np.diff(x) <= 0):
        raise ExtractError("crossing: the scale does not rise")
    first = 0 if after is None else int(np.searchsorted(x, after))
    if first >= x.size:
        raise ExtractError(f"crossing: nothing beyond {after:g}")
    above = np.nonzero(y[first:] >= level)[0]
    if not above.size:
        raise ExtractError(f"crossing: never reaches {level:g}")
    index = first + int(above[0])
    if index == first:
        raise ExtractError(f"crossing: already at {level:g} where the search starts")
    x0, x1, y0, y1 = x[index - 1], x[index], y[index - 1], y[index]
    return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def power_up(time, vin, vout, ok, ready):
    """Rise time of VOUT from 10 to 90% of 1.8 V, the delay of ok after VIN
    passes OK_SUPPLY, and the time of READY. ok and ready are given as
    fractions of their high levels."""
    supply_time = rising_crossing(time, vin, OK_SUPPLY)
    low = rising_crossing(time, vout, 0.1 * VOUT_NOMINAL)
    high = rising_crossing(time, vout, 0.9 * VOUT_NOMINAL)
    return {
        "rise": high - low,
        "ok_delay": rising_crossing(time, ok, 0.5, after=supply_time) - supply_time,
        "ready": rising_crossing(time, ready, 0.5),
    }


def ready_level(time, ss, ready):
    """ss at the moment READY rises on the power-up, READY given as a
    fraction of its high level."""
    moment = rising_crossing(time, ready, 0.5)
    return float(np.interp(moment, time, ss))


def held_mean(time, value, start, stop):
    """Mean of value from start to stop, by the trapezoid rule on its own samples."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ExtractError("held current: the time scale does not rise")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ExtractError(f"held current: the run does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 10:
        raise ExtractError("held current: fewer than 10 samples in the window")
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def error_pct(model_value, transistor_value, what):
    if not transistor_value > 0:
        raise ExtractError(f"{what}: the transistors give {transistor_value:g}")
    return abs(model_value - transistor_value) / transistor_value * 100


def softstart(table, fb_ratio):
    """Soft-start current on the ramp, from ss held in a DC sweep with columns
    ss, current into the source, READY and VOUT. READY is not used, because
    its detector has hysteresis and the sweep runs downwards.

    The current is the one that charges ss over the span of VOUT's 10 to 90%
    in the same time as the swept current does, a harmonic mean.
    """
    order = np.argsort(table[:, 0])
    ss, current, vout = (table[order, column] for column in (0, 1, 3))
    if np.any(np.diff(ss) <= 0):
        raise ExtractError("soft-start sweep: ss repeats")
    low, high = 0.1 * VOUT_NOMINAL * fb_ratio, 0.9 * VOUT_NOMINAL * fb_ratio
    if ss[0] > low or ss[-1] < high:
        raise ExtractError("soft-start sweep: the ramp is not covered")
    span = (ss > low) & (ss < high)
    if np.count_nonzero(span) < 10:
        raise ExtractError("soft-start sweep: fewer than 10 points on the ramp")
    grid = np.concatenate([[low], ss[span], [high]])
    charge = np.interp(grid, ss, current)
    if np.any(charge <= 0):
        raise ExtractError("soft-start sweep: ss is not charged on the ramp")
    charge_time = float(np.sum(0.5 * (1 / charge[1:] + 1 / charge[:-1]) * np.diff(grid)))
    follow = np.abs(vout[span] * fb_ratio - ss[span])
    return {
        "current": (high - low) / charge_time,
        "follow_error": float(np.max(follow)),
    }


def good_thresholds(fall, rise, vcore):
    """VOUT at which READY falls on the downward sweep and rises on the upward
    one, each table holding VOUT and READY. READY is read at half VCORE."""
    def crossing(table, falling):
        vout, share = table[:, 0], table[:, 1] / vcore
        direction = -1 if falling else 1
        if np.any(direction * np.diff(vout) <= 0):
            raise ExtractError("power-good sweep: VOUT does not run the expected way")
        state = share >= 0.5
        if state[0] != falling or state[-1] == falling:
            raise ExtractError("power-good sweep: READY does not change over the sweep")
        index = int(np.nonzero(state != state[0])[0][0])
        x0, x1, y0, y1 = vout[index - 1], vout[index], share[index - 1], share[index]
        return float(x0 + (0.5 - y0) * (x1 - x0) / (y1 - y0))

    low, high = crossing(fall, True), crossing(rise, False)
    if high < low:
        raise ExtractError(f"power-good: rises at {high:g} V, below its fall at {low:g} V")
    return {"GOOD_FALL": low, "GOOD_RISE": high}


def standing_current(values, ladder_resistance):
    """VIN current less load and ladder at no load, and the part of it that
    grows with the pass current, from the light and heavy operating points."""
    standing, passing = {}, {}
    for label, load in (("light", LIGHT), ("heavy", HEAVY)):
        ladder = values[f"{label}_vout"] / ladder_resistance
        standing[label] = values[f"{label}_supply"] - load - ladder
        passing[label] = load + ladder
    share = (standing["heavy"] - standing["light"]) / (passing["heavy"] - passing["light"])
    quiescent = standing["light"] - share * passing["light"]
    if quiescent <= 0:
        raise ExtractError(f"standing current of {quiescent:g} A at no load")
    return {"QUIESCENT_CURRENT": quiescent, "FOLLOWER_LOAD_SHARE": share}


def limit_points(values):
    """The model's current limit from the pass current with VOUT held 10% low
    and shorted, at both ends of the supply."""
    limits = {}
    for supply in LIMIT_SUPPLIES:
        for label in ("regulation", "short"):
            current = values[f"limit_{label}_{supply_label(supply)}"]
            if current <= 0:
                raise ExtractError(f"no pass current with VOUT held, {label} at {supply} V")
            limits[label, supply] = current
    low, high = LIMIT_SUPPLIES
    return {
        "LIMIT_SUPPLY_LOW": low,
        "LIMIT_SUPPLY_HIGH": high,
        "LIMIT_VOUT": LIMIT_VOUT,
        "LIMIT_REGULATION_LOW": limits["regulation", low],
        "LIMIT_REGULATION_HIGH": limits["regulation", high],
        "LIMIT_SHORT_LOW": limits["short", low],
        "LIMIT_SHORT_HIGH": limits["short", high],
    }


def extract(workdir, values, vdd):
    """Model parameters from the block runs in workdir and the printed values."""
    workdir = Path(workdir)
    parameters = {}
    notes = {}

    ratios, sense_ratio, ladder_resistance = ladder_taps(read_table(workdir / "ladder.txt", 5))

    # pass device
    sweep = read_table(workdir / "pass_vsg.txt", 2)
    vsg, current = sweep[:, 0], -sweep[:, 1]
    fit, error = fit_pass(vsg, current, 0.2 * LIGHT, 2 * HEAVY)
    notes["pass_fit_error"] = error
    heavy_vsg = float(np.interp(HEAVY, current, vsg))
    overdrive = 2 * fit["slope"] * np.logaddexp(0, (heavy_vsg - fit["threshold"]) / (2 * fit["slope"]))
    drain = read_table(workdir / "pass_vsd.txt", 2)
    fit_sd = fit_drain(drain[:, 0], -drain[:, 1], vdd - 1.8, overdrive, fit["slope"])
    notes["drain_fit_error"] = fit_sd["error"]

    # EA, follower and gate pair at each load
    per_load = {}
    for label in ("light", "heavy"):
        frequency, open_loop = read_ac(workdir / f"{label}_open.txt", ["fb", "vea", "gate", "vout", "tap"])
        frequency_i, inject = read_ac(workdir / f"{label}_inject.txt", ["vea", "fb"])
        if len(frequency_i) != len(frequency) or np.any(np.abs(frequency_i / frequency - 1) > 1e-9):
            raise ExtractError(f"{label}: the two AC runs differ in frequency")
        impedance = inject["vea"]
        transfer = open_loop["vea"] / open_loop["fb"]
        band = frequency <= 30e6
        network = fit_network(frequency[band], impedance[band])
        gm, gm_pole, gm_error = fit_lowpass(frequency[band], (transfer / impedance)[band])
        follower = open_loop["gate"] / open_loop["vea"]
        pair_band = (frequency >= 2e5) & (frequency <= 60e6)
        _, pair_hz, damping, pair_error = fit_pair(frequency[pair_band], follower[pair_band])
        sweep = read_table(workdir / f"{label}_ea.txt", 3)
        limits = fit_ea_limits(sweep[:, 1], sweep[:, 2], values[f"{label}_fb"], 1.2, gm)
        per_load[label] = {
            "network": network, "gm": gm, "gm_pole": gm_pole,
            "follower_gain": float(follower[0].real), "pair_hz": pair_hz, "damping": damping,
            "limits": limits,
        }
        notes[f"{label}_network_error"] = network["error"]
        notes[f"{label}_gm_error"] = gm_error
        notes[f"{label}_pair_error"] = pair_error
        notes[f"{label}_ea_limit_error"] = limits["error"]

    def mean(getter):
        return 0.5 * (getter(per_load["light"]) + getter(per_load["heavy"]))

    gm = mean(lambda p: p["gm"])
    resistance = mean(lambda p: p["network"]["resistance"])
    sink = mean(lambda p: p["limits"]["sink"])
    source = mean(lambda p: p["limits"]["source"])
    follower_gain = mean(lambda p: p["follower_gain"])

    def ea_current(x):
        limit = sink if x < 0 else source
        return limit * math.tanh(gm * x / limit)

    rests, shifts = [], []
    for label in ("light", "heavy"):
        vin, vea, gate, fb = (values[f"{label}_{name}"] for name in ("vin", "vea", "gate", "fb"))
        rests.append(vin - vea + resistance * ea_current(fb - 1.2))
        shifts.append(gate - vin - follower_gain * (vea - vin))

    parameters.update({
        "EA_TRANSCONDUCTANCE": gm,
        "EA_TRANSCONDUCTANCE_HZ": mean(lambda p: p["gm_pole"]),
        "EA_SINK_LIMIT": sink,
        "EA_SOURCE_LIMIT": source,
        "EA_OUTPUT_RESISTANCE": resistance,
        "EA_REST_DROP": float(np.mean(rests)),
        "EA_OUTPUT_CAPACITANCE": mean(lambda p: p["network"]["capacitance"]),
        "LEAD_RESISTANCE_1": mean(lambda p: p["network"]["lead"][0][0]),
        "LEAD_CAPACITANCE_1": mean(lambda p: p["network"]["lead"][0][1]),
        "LEAD_RESISTANCE_2": mean(lambda p: p["network"]["lead"][1][0]),
        "LEAD_CAPACITANCE_2": mean(lambda p: p["network"]["lead"][1][1]),
        "FOLLOWER_SHIFT": float(np.mean(shifts)),
        "FOLLOWER_GAIN": follower_gain,
        "GATE_PAIR_HZ_LIGHT": per_load["light"]["pair_hz"],
        "GATE_PAIR_HZ_HEAVY": per_load["heavy"]["pair_hz"],
        "GATE_DAMPING_LIGHT": per_load["light"]["damping"],
        "GATE_DAMPING_HEAVY": per_load["heavy"]["damping"],
        "LIGHT_CURRENT": LIGHT + values["light_vout"] / ladder_resistance,
        "HEAVY_CURRENT": HEAVY + values["heavy_vout"] / ladder_resistance,
        "PASS_SPECIFIC_CURRENT": fit["scale"],
        "PASS_THRESHOLD": fit["threshold"],
        "PASS_SLOPE": fit["slope"],
        "PASS_EXPONENT": fit["exponent"],
        "PASS_FIT_VSD": vdd - 1.8,
        "PASS_LENGTH_MODULATION": fit_sd["modulation"],
        "PASS_SATURATION_RATIO": fit_sd["ratio"],
        "OUTPUT_CAPACITANCE": COUT,
        "OUTPUT_ESR": ESR,
        "LADDER_RESISTANCE": ladder_resistance,
        "SENSE_RATIO": sense_ratio,
    })
    parameters.update(standing_current(values, ladder_resistance))
    notes["ea_rest_spread"] = abs(rests[0] - rests[1])
    notes["follower_shift_spread"] = abs(shifts[0] - shifts[1])

    # soft-start and READY
    ramp = softstart(read_table(workdir / "softstart.txt", 4), ratios[NOMINAL_CODE])
    if values["ss_capacitance"] <= 0:
        raise ExtractError("ss capacitance is not positive")
    if values["ss_rest"] > vdd + 0.01:
        raise ExtractError(f"ss rests at {values['ss_rest']:g} V, above VIN")
    parameters.update({
        "SOFTSTART_CURRENT": ramp["current"],
        "SOFTSTART_CAPACITANCE": values["ss_capacitance"],
        "SOFTSTART_HEADROOM": max(vdd - values["ss_rest"], 0.0),
    })
    notes["ss_follow_error"] = ramp["follow_error"]

    parameters.update(limit_points(values))
    return parameters, ratios, notes


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_ngspice(workdir, name, text):
    workdir = Path(workdir)
    (workdir / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise ExtractError(f"ngspice exited with {result.returncode} on {name}.sp, see {name}.log")
    check_log(output)
    return output


def run_icarus(root, workdir, name, text):
    workdir = Path(workdir)
    (workdir / f"{name}.sv").write_text(text)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", f"{name}.vvp", str(Path(root) / "model" / "isagate_model.sv"),
         f"{name}.sv"], cwd=workdir, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ExtractError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()}")
    result = subprocess.run(["vvp", "-n", f"{name}.vvp"], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"fatal|error", output, re.IGNORECASE):
        raise ExtractError(f"the model run failed, see {name}.log")
    return output


def model_parameters(workdir, parameters, ratios):
    taps = Path(workdir) / "ladder_taps.txt"
    taps.write_text("".join(f"{code} {ratio:.9f}\n" for code, ratio in enumerate(ratios)))
    return dict(parameters, LADDER_TAPS_FILE=f'"{taps}"', STEP_NS=MODEL_STEP_NS)


def run_model(root, workdir, parameters, ratios, vdd):
    parameters = model_parameters(workdir, parameters, ratios)
    return parse_model(run_icarus(root, workdir, "model_step", model_bench(parameters, vdd)))


def run_modes(root, workdir, parameters, ratios, vdd):
    """The model's power-up and short, as (time, vin, vout, ok, ready) and
    (time, current) arrays."""
    parameters = model_parameters(workdir, parameters, ratios)
    run_icarus(root, workdir, "model_modes", modes_bench(parameters, vdd))
    power = read_table(Path(workdir) / "model_power.txt", 6)
    held = read_table(Path(workdir) / "model_short.txt", 3)
    return (power[:, 0], power[:, 1], power[:, 2], power[:, 3], power[:, 5]), (held[:, 0], held[:, 2])


def figures(values, model_values, model_codes, step):
    model_undershoot = (model_values["model_before"] - model_values["model_low"]) * 1e3
    transistor_undershoot = step["step_undershoot_mv"]
    if transistor_undershoot <= 0:
        raise ExtractError("the transistors show no undershoot")
    # steps as the ladder testbench takes them, against the nominal code's output
    steps = [100 * (model_codes[code + 1] - model_codes[code]) / model_codes[NOMINAL_CODE]
             for code in range(CODES - 1)]
    result = {
        "model_undershoot_mv": model_undershoot,
        "transistor_undershoot_mv": transistor_undershoot,
        "undershoot_error_pct": abs(model_undershoot - transistor_undershoot) / transistor_undershoot * 100,
        "model_vout_1ma": model_values["model_vout_light"],
        "transistor_vout_1ma": values["light_vout"],
        "model_vout_50ma": model_values["model_vout_heavy"],
        "transistor_vout_50ma": values["heavy_vout"],
        "model_load_regulation_mv": (model_values["model_vout_light"] - model_values["model_vout_heavy"]) * 1e3,
        "transistor_load_regulation_mv": (values["light_vout"] - values["heavy_vout"]) * 1e3,
    }
    differences = []
    for code in CHECKED_CODES:
        result[f"model_vout_code_{code:02d}"] = model_codes[code]
        result[f"transistor_vout_code_{code:02d}"] = values[f"code_{code:02d}_vout"]
        differences.append(abs(model_codes[code] - values[f"code_{code:02d}_vout"]) * 1e3)
    result["code_vout_error_max_mv"] = max(differences)
    result["model_step_min_pct"] = min(steps)
    result["model_step_max_pct"] = max(steps)
    return result


def mode_figures(transistor_power, model_power, transistor_short, model_short):
    """Rise time and held short-circuit current of the model beside the transistors'."""
    result = {}
    for label, (time, current) in (("transistor", transistor_short), ("model", model_short)):
        result[f"{label}_short_ma"] = held_mean(time, current, SHORT_STOP - SHORT_HELD, SHORT_STOP) * 1e3
    result["short_error_pct"] = error_pct(result["model_short_ma"], result["transistor_short_ma"], "short current")
    for label, up in (("transistor", transistor_power), ("model", model_power)):
        result[f"{label}_rise_us"] = up["rise"] * 1e6
        result[f"{label}_ready_us"] = up["ready"] * 1e6
    result["rise_error_pct"] = error_pct(result["model_rise_us"], result["transistor_rise_us"], "rise time")
    return result


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcore = float(os.environ["SIGNOFF_VCORE"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    try:
        for stale in workdir.glob("*.txt"):
            stale.unlink()
        run_ngspice(workdir, "devices", devices_deck(root, header, netlist, vdd))
        output = run_ngspice(workdir, "blocks", blocks_deck(root, header, netlist, vdd, vcore))
        values = parse_values(output, block_names())
        parameters, ratios, notes = extract(workdir, values, vdd)
        run_ngspice(workdir, "good", good_deck(root, header, netlist, vdd, vcore))
        parameters.update(good_thresholds(read_table(workdir / "good_fall.txt", 2),
                                          read_table(workdir / "good_rise.txt", 2), vcore))

        # ok's delay and READY's level come from the power-up, where the bias
        # starts as it does on the chip and ss rises as it does there
        run_ngspice(workdir, "power", power_deck(root, header, netlist, vcore))
        time, vin, vout, ok, ss, ready = read_table(workdir / "power.txt", 6).T
        transistor_power = power_up(time, vin, vout, ok / np.maximum(vin, OK_SUPPLY), ready / vcore)
        parameters["OK_DELAY"] = transistor_power["ok_delay"]
        parameters["READY_LEVEL"] = ready_level(time, ss, ready / vcore)
        with open(workdir / "model_parameters.txt", "w") as record:
            for name, value in list(parameters.items()) + list(notes.items()):
                record.write(f"{name:<26} {value:.6g}\n")

        model_values, model_codes = run_model(root, workdir, parameters, ratios, vdd)
        power, model_short = run_modes(root, workdir, parameters, ratios, vdd)
        model_power = power_up(*power)
        output = run_ngspice(workdir, "step", step_deck(root, header, netlist, vcore))
        step = parse_values(output, ("step_before", "step_undershoot_mv"))
        run_ngspice(workdir, "short", short_deck(root, header, netlist, vcore))
        held = read_table(workdir / "short.txt", 3)
        result = figures(values, model_values, model_codes, step)
        result.update(mode_figures(transistor_power, model_power, (held[:, 0], held[:, 2]), model_short))
        result["ok_delay_us"] = parameters["OK_DELAY"] * 1e6
        result["softstart_current_na"] = parameters["SOFTSTART_CURRENT"] * 1e9
        result["softstart_capacitance_pf"] = parameters["SOFTSTART_CAPACITANCE"] * 1e12
        result["ready_level_v"] = parameters["READY_LEVEL"]
        result["good_rise_v"] = parameters["GOOD_RISE"]
        result["good_fall_v"] = parameters["GOOD_FALL"]
        result["standing_ua"] = parameters["QUIESCENT_CURRENT"] * 1e6
        result["follower_load_share_ppm"] = parameters["FOLLOWER_LOAD_SHARE"] * 1e6
        for supply in LIMIT_SUPPLIES:
            for label in ("regulation", "short"):
                name = f"limit_{label}_{supply_label(supply)}"
                result[f"{name}_ma"] = values[name] * 1e3
    except ExtractError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
