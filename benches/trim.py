#!/usr/bin/env python3
# ==============================================================================
# trim.py                            Trim search bench and accuracy check
# ==============================================================================
"""Trim the regulator at 27 C, 5.0 V and 10 mA, then check it everywhere.

Each decision of the successive approximation is taken from an operating
point of the whole macro at the trial code, followed by a short transient in
which the transistor comparator is clocked. The final code is then held while
the output is solved at every supply, temperature and load of the range. One
ngspice run does all of it, so a mismatch sample keeps its draw throughout.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from bench_values import finite, print_figures

TRIM_VDD = 5.0
TRIM_TEMP = 27
TRIM_LOAD = 10e-3
SUPPLIES = (3.0, 5.0, 5.5)
TEMPERATURES = (-40, 27, 125)
LOADS = (0.0, 10e-3, 50e-3)
SUPPLY_STEP = 0.05
NOMINAL = 1.8
BITS = 5

LEVELS = ("isagate_regulator.sp", "isagate_top.sp")

DECISION = re.compile(r"^decision\s+code\s*=\s*(\S+)\s+cmp\s*=\s*(\S+)\s*$")
CHECK = re.compile(
    r"^check\s+vdd\s*=\s*(\S+)\s+temp\s*=\s*(\S+)\s+iload\s*=\s*(\S+)"
    r"\s+vin\s*=\s*(\S+)\s+vout\s*=\s*(\S+)\s+vea\s*=\s*(\S+)\s+gate\s*=\s*(\S+)\s*$"
)


class MeasureError(Exception):
    """The simulation output cannot be read as a complete trim run."""


# ngspice's last resorts, which give a state that need not be a DC solution
FALLBACK = re.compile(r"transient op started|could not be simulated|dc solution failed", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------
def _number(text, line):
    return finite(text, line.strip(), MeasureError)


def parse_log(text):
    """Return the decisions and checks printed by the trim deck."""
    decisions = []
    checks = []
    for line in text.splitlines():
        stripped = line.strip()
        if FALLBACK.search(stripped):
            raise MeasureError(f"operating point not solved as DC: {stripped}")
        if stripped.startswith("decision"):
            match = DECISION.match(stripped)
            if not match:
                raise MeasureError(f"garbled decision line: {stripped}")
            code = _number(match.group(1), line)
            cmp = _number(match.group(2), line)
            if cmp not in (0.0, 1.0) or code != int(code):
                raise MeasureError(f"decision out of range: {stripped}")
            decisions.append((int(code), int(cmp)))
        elif stripped.startswith("check"):
            match = CHECK.match(stripped)
            if not match:
                raise MeasureError(f"garbled check line: {stripped}")
            values = [_number(group, line) for group in match.groups()]
            check = dict(zip(("vdd", "temp", "iload", "vin", "vout", "vea", "gate"), values))
            # an aborted sweep leaves a shorter vector, whose last point ngspice hands out instead
            if abs(check["vin"] - check["vdd"]) > 1e-3:
                raise MeasureError(f"check at {check['vdd']} V was solved at {check['vin']} V: {stripped}")
            checks.append(check)

    if len(decisions) != BITS:
        raise MeasureError(f"expected {BITS} decisions, found {len(decisions)}")
    expected = len(SUPPLIES) * len(TEMPERATURES) * len(LOADS)
    if len(checks) != expected:
        raise MeasureError(f"expected {expected} checks, found {len(checks)}")
    return decisions, checks


# ------------------------------------------------------------------------------
# Search and figures
# ------------------------------------------------------------------------------
def search_code(decisions):
    """Replay the decisions as the trim search takes them, MSB first.

    A decision of 1 means the output lay above the target at the trial code,
    so that bit is cleared.
    """
    result = 0
    for index, (trial, above) in enumerate(decisions):
        bit = 1 << (BITS - 1 - index)
        if trial != result | bit:
            raise MeasureError(f"trial {trial} does not follow the search (expected {result | bit})")
        if not above:
            result |= bit
    return result


def error_pct(vout):
    return (vout / NOMINAL - 1.0) * 100.0


def worst_check(checks):
    """The check with the largest output error magnitude (first on a tie)."""
    if not checks:
        raise MeasureError("no checks to judge")
    worst = checks[0]
    for check in checks[1:]:
        if abs(error_pct(check["vout"])) > abs(error_pct(worst["vout"])):
            worst = check
    return worst


def figures(decisions, checks):
    code = search_code(decisions)
    worst = worst_check(checks)
    errors = [error_pct(check["vout"]) for check in checks]
    headroom = min(check["vdd"] - check["vea"] for check in checks)
    return {
        "final_code": code,
        "error_pct": abs(error_pct(worst["vout"])),
        "error_low_pct": min(errors),
        "error_high_pct": max(errors),
        "worst_vdd": worst["vdd"],
        "worst_temp": worst["temp"],
        "worst_iload_ma": worst["iload"] * 1e3,
        "worst_vea": worst["vea"],
        "worst_gate": worst["gate"],
        "vin_minus_vea_min": headroom,
    }


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(root, header, netlist, vcore):
    levels = "\n".join(f".include {root / 'design' / name}" for name in LEVELS)
    search = []
    search.append("let result = 0")
    search.append(f"let weight = {1 << (BITS - 1)}")
    search.append("while weight >= 1")
    search.append("  let trial = result + weight")
    search.append("  alterparam code = $&trial")
    search.append("  reset")
    search.append("  tran 5n 2u")
    search.append("  meas tran cmp_final find v(cmp_out) at=1.9u")
    search.append(f"  let above = cmp_final gt {vcore / 2}")
    search.append("  echo decision code = $&trial cmp = $&above")
    search.append("  if above = 0")
    search.append("    let result = trial")
    search.append("  end")
    search.append("  let weight = floor(weight/2)")
    search.append("end")
    search.append("alterparam code = $&result")
    search.append("alterparam enable = 0")

    # Each temperature and load takes one operating point, at the highest
    # supply, where the nodesets (written on vin_dc) fit as well as at the
    # trim supply, and reaches the others by one DC sweep of VIN downwards.
    # Two sweeps from the trim supply cost an operating point each, which
    # was most of the testbench's time.
    top = max(SUPPLIES)
    search.append(f"alterparam vin_dc = {top}")
    for temp in TEMPERATURES:
        for load in LOADS:
            # reset restores the header's temperature, so set it afterwards
            search.append("reset")
            search.append(f"set temp = {temp}")
            search.append(f"alter ILOAD dc = {load}")
            search.append(f"dc VIN {top} {min(SUPPLIES)} {-SUPPLY_STEP}")
            for vdd in SUPPLIES:
                index = round((top - vdd) / SUPPLY_STEP)
                search.append(f"let vout_now = v(vout)[{index}]")
                search.append(f"let vin_now = v(vin)[{index}]")
                search.append(f"let vea_now = v(xdut.vea)[{index}]")
                search.append(f"let gate_now = v(xdut.xreg.gate)[{index}]")
                search.append(
                    f"echo check vdd = {vdd} temp = {temp} iload = {load}"
                    " vin = $&vin_now vout = $&vout_now vea = $&vea_now gate = $&gate_now"
                )

    control = "\n".join(search)
    return f"""* trim search and accuracy check
.include {header}
.include {netlist}
{levels}

.param code     = 16
.param vin_dc   = {TRIM_VDD}
.param iload_dc = {TRIM_LOAD}
.param enable   = 1
.param bit4 = {{floor(code/16)}}
.param bit3 = {{floor(code/8) - 2*floor(code/16)}}
.param bit2 = {{floor(code/4) - 2*floor(code/8)}}
.param bit1 = {{floor(code/2) - 2*floor(code/4)}}
.param bit0 = {{code - 2*floor(code/2)}}

VIN     vin      0 {{vin_dc}}
ILOAD   vout     0 {{iload_dc}}
COUT    vout     vesr 1u
RESR    vesr     0 0.05
VCORE   vcore    0 {vcore}
VTRIM4  trim4_s  0 {{{vcore}*bit4}}
VTRIM3  trim3_s  0 {{{vcore}*bit3}}
VTRIM2  trim2_s  0 {{{vcore}*bit2}}
VTRIM1  trim1_s  0 {{{vcore}*bit1}}
VTRIM0  trim0_s  0 {{{vcore}*bit0}}
VEN     cmp_en_s 0 {{{vcore}*enable}}
VCLK    cmp_clk_s 0 PULSE(0 {vcore} 0.5u 5n 5n 495n 1u)
RTRIM4  trim4_s  trim4   1k
RTRIM3  trim3_s  trim3   1k
RTRIM2  trim2_s  trim2   1k
RTRIM1  trim1_s  trim1   1k
RTRIM0  trim0_s  trim0   1k
REN     cmp_en_s cmp_en  1k
RCLK    cmp_clk_s cmp_clk 1k
VREF    vref_s   0 1.2
VTGT    vtgt_s   0 1.2024
RREF    vref_s   vref    10k
RTGT    vtgt_s   vtgt    10k
XDUT vin 0 vout vref vcore trim4 trim3 trim2 trim1 trim0 cmp_en cmp_clk vtgt cmp_out ready isagate_top
CCMPOUT cmp_out 0 5f
CREADY  ready   0 5f

.include {root / 'benches' / 'sweep_hold.sp'}

* Start the solver from the regulated state at vin_dc, with the fixture's
* nodesets: the trim supply for the search, and the highest supply for the
* checks. A DC sweep point that fails from its neighbour falls back to gmin
* stepping, which lost the bias and ok at 4.95 V, -40 C and 10 mA on ss with
* low resistors and capacitors, until the ok delay node got its start
* resistor. The soft-start's two held samples need one each, or sweeps at
* -40 C on ss with high resistors and capacitors stop part way.
.include {root / 'benches' / 'start_state.sp'}
XSTATE   vout xdut.fb xdut.fb xdut.sense xdut.xreg.gate xdut.vea xdut.xreg.ss xdut.xreg.ok
+        isagate_regulated_state supply={{vin_dc}}
XOKSTART xdut.xreg.xbias.guard xdut.xreg.xbias.ready isagate_ok_start
XSMPSTART xdut.xreg.xss.smp xdut.fb xdut.xreg.xss.pus 0 isagate_sample_start

.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
* An XSPICE instance lowers trtol to 1 for the whole circuit, so the default is restored.
set xtrtol=7
set temp = {TRIM_TEMP}
{control}
.endc
.end
"""


def run(root, workdir, header, netlist, vcore):
    workdir = Path(workdir)
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
    )
    path = workdir / "trim.sp"
    path.write_text(deck(Path(root), header, netlist, vcore))
    result = subprocess.run(
        ["ngspice", "-b", str(path)],
        cwd=workdir,
        capture_output=True,
        text=True,
    )
    (workdir / "trim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {workdir / 'trim.log'}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "reltol" not in line:
            raise MeasureError(f"ngspice reported: {line.strip()}")
    return result.stdout


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vcore = float(os.environ["SIGNOFF_VCORE"])
    except KeyError as missing:
        print(f"trim: {missing} is not set", file=sys.stderr)
        return 2
    try:
        output = run(Path.cwd(), workdir, header, netlist, vcore)
        decisions, checks = parse_log(output)
        result = figures(decisions, checks)
    except MeasureError as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1

    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
