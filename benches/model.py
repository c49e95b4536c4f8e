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

LEVELS = ("isagate_regulator.sp", "isagate_top.sp")

VEA = "xreg.vea"
GATE = "xreg.gate"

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


def fixture(root, header, netlist, vcore, code):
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

VIN     vin      0 {{vdd}}
VCORE   vcore    0 {vcore}
{drivers}
VREF    vref_s   0 1.2
VTGT    vtgt_s   0 1.2024
RREF    vref_s   vref    10k
RTGT    vtgt_s   vtgt    10k
"""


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
XREG   vin 0 vout vref vcore ready tap fb sense ibn_cmp s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b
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

.include {root / 'benches' / 'sweep_hold.sp'}

.nodeset v(vout)=1.8 v(fb)=1.2 v(tap)=1.2 v(sense)=1.2
.nodeset v({GATE})={vdd - 1.0} v({VEA})={vdd - 1.9}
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

    add(".control")
    add("\n".join(control))
    add(".endc")
    add(".end")
    return "\n".join(out) + "\n"


def devices_deck(root, header, netlist, vdd):
    """The pass device alone, swept in Vsg and Vsd, and the ladder alone at
    1.8 V through every code. Its switch gates are driven at VIN, as the level
    shifters do."""
    switches = []
    for bit in range(5):
        switches.append(f"BS{bit}  s{bit}  0 V = {code_bit(bit, vdd)}")
        switches.append(f"BSB{bit} s{bit}b 0 V = {vdd} - v(s{bit})")
    switches = "\n".join(switches)
    return f"""* model extraction: pass device and ladder
.include {header}
.include {netlist}

VIN    vin   0 {{vdd}}
XPT    vin 0 gate 0 drain isagate_pass
VSG    vin   gate  1.0
VSD    vin   drain {vdd - 1.8}

VCODE  code  0 {NOMINAL_CODE + 0.5}
{switches}
VLAD   top   0 1.8
XLAD   top fb sense 0 s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b isagate_ladder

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


def step_deck(root, header, netlist, vcore):
    """The whole macro on the load step of the loadstep testbench, cut short."""
    ramp = STEP_START + STEP_EDGE
    return f"""* model comparison: transistor load step
{fixture(root, header, netlist, vcore, NOMINAL_CODE)}
VEN     cmp_en_s  0 0
VCLK    cmp_clk_s 0 0
REN     cmp_en_s  cmp_en  1k
RCLK    cmp_clk_s cmp_clk 1k
ILOAD   vout 0 PWL(0 {LIGHT} {STEP_START} {LIGHT} {ramp} {HEAVY} {STEP_STOP} {HEAVY})
COUT    vout vesr {COUT}
RESR    vesr 0 {ESR}
XDUT vin 0 vout vref vcore trim4 trim3 trim2 trim1 trim0 cmp_en cmp_clk vtgt cmp_out ready isagate_top
CCMPOUT cmp_out 0 5f
CREADY  ready   0 5f

.nodeset v(vout)=1.8 v(xdut.fb)=1.2 v(xdut.sense)=1.2
.nodeset v(xdut.xreg.gate)={{vdd-1.0}} v(xdut.xreg.vea)={{vdd-1.9}}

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


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------
def model_bench(parameters, vdd):
    """Icarus testbench around the model with the extracted parameters."""
    overrides = ",\n".join(
        f'        .{name}({value})' if isinstance(value, str) else f"        .{name}({value:.9g})"
        for name, value in parameters.items())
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
        "QUIESCENT_CURRENT": values["light_supply"] - LIGHT - values["light_vout"] / ladder_resistance,
    })
    notes["ea_rest_spread"] = abs(rests[0] - rests[1])
    notes["follower_shift_spread"] = abs(shifts[0] - shifts[1])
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


def run_model(root, workdir, parameters, ratios, vdd):
    workdir = Path(workdir)
    taps = workdir / "ladder_taps.txt"
    taps.write_text("".join(f"{code} {ratio:.9f}\n" for code, ratio in enumerate(ratios)))
    parameters = dict(parameters, LADDER_TAPS_FILE=f'"{taps}"', STEP_NS=MODEL_STEP_NS)
    (workdir / "model_step.sv").write_text(model_bench(parameters, vdd))
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", "model_step.vvp", str(Path(root) / "model" / "isagate_model.sv"),
         "model_step.sv"], cwd=workdir, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ExtractError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()}")
    result = subprocess.run(["vvp", "-n", "model_step.vvp"], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (workdir / "model_step.log").write_text(output)
    if result.returncode != 0 or re.search(r"fatal|error", output, re.IGNORECASE):
        raise ExtractError("the model run failed, see model_step.log")
    return parse_model(output)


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
        names = [f"{label}_{name}" for label in ("light", "heavy")
                 for name in ("vout", "fb", "vea", "gate", "vin", "supply")]
        names += [f"code_{code:02d}_vout" for code in CHECKED_CODES]
        values = parse_values(output, names)
        parameters, ratios, notes = extract(workdir, values, vdd)
        with open(workdir / "model_parameters.txt", "w") as record:
            for name, value in list(parameters.items()) + list(notes.items()):
                record.write(f"{name:<26} {value:.6g}\n")
        model_values, model_codes = run_model(root, workdir, parameters, ratios, vdd)
        output = run_ngspice(workdir, "step", step_deck(root, header, netlist, vcore))
        step = parse_values(output, ("step_before", "step_undershoot_mv"))
        result = figures(values, model_values, model_codes, step)
    except ExtractError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
