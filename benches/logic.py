#!/usr/bin/env python3
# ==============================================================================
# logic.py                           Trim search benches in Icarus
# ==============================================================================
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRIM = ROOT / "rtl" / "isagate_trim.sv"
MODEL = ROOT / "model" / "isagate_model.sv"
BENCHES = ROOT / "benches" / "logic"

# top module, its sources, and the summary it prints
RUNS = {
    "tb_trim_search": ([BENCHES / "tb_trim_search.sv", BENCHES / "trim_part.sv", TRIM, MODEL], "failures"),
    "tb_trim_sequence": ([BENCHES / "tb_trim_sequence.sv", BENCHES / "trim_part.sv", TRIM, MODEL], "failures"),
    "tb_trim_power": ([BENCHES / "tb_trim_power.sv", BENCHES / "trim_part.sv", TRIM, MODEL], "failures"),
    "tb_trim_reset": ([BENCHES / "tb_trim_reset.sv", TRIM], "reset_unknowns"),
}

CASE = re.compile(r"^(pass|FAIL)\s+\S")
UNKNOWN = re.compile(r"^unknown\s+\S")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(Exception):
    """A testbench did not run to a readable summary."""


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------
def summary(text, name):
    """Return N from the single "name = N" line, which must close the output."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    while lines and FINISH.match(lines[-1]):
        lines.pop()
    mentions = [line for line in lines if line.lstrip().startswith(name)]
    if not mentions:
        raise BenchError(f"no {name} line")
    if len(mentions) > 1:
        raise BenchError(f"{len(mentions)} {name} lines")
    match = re.fullmatch(rf"{name} = (\d+)", mentions[0])
    if not match:
        raise BenchError(f"garbled summary: {mentions[0]}")
    if lines[-1] != mentions[0]:
        raise BenchError(f"output goes on after the summary: {lines[-1]}")
    return int(match.group(1))


def parse_failures(text):
    """Failures of a search bench, checked against its case lines."""
    count = summary(text, "failures")
    cases = [line for line in text.splitlines() if CASE.match(line)]
    if not cases:
        raise BenchError("no case lines")
    missed = sum(1 for line in cases if line.startswith("FAIL"))
    if missed != count:
        raise BenchError(f"failures = {count} but {missed} FAIL lines")
    return count


def parse_reset(text):
    """Unknown output samples of the reset test."""
    count = summary(text, "reset_unknowns")
    named = sum(1 for line in text.splitlines() if UNKNOWN.match(line))
    if (count == 0) != (named == 0):
        raise BenchError(f"reset_unknowns = {count} but {named} unknown lines")
    return count


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
def compile_bench(top, sources, folder):
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing source: {', '.join(missing)}")
    binary = folder / f"{top}.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(path) for path in sources],
        capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return binary


def simulate(top, binary, folder):
    log = folder / f"{top}.log"
    with open(log, "w") as output:
        status = subprocess.run(["vvp", "-n", str(binary)], stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise BenchError(f"vvp failed on {top} with status {status}:\n{text}")
    return text


def run_benches(folder):
    binaries = {top: compile_bench(top, sources, folder) for top, (sources, _) in RUNS.items()}

    # Two simulations at a time at most. The search bench is the longest and
    # comes first, so the others run one after another beside it.
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {top: pool.submit(simulate, top, binary, folder) for top, binary in binaries.items()}
        return {top: job.result() for top, job in jobs.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        outputs = run_benches(folder)
        failures = 0
        unknowns = None
        for top, (_, kind) in RUNS.items():
            text = outputs[top]
            for line in text.splitlines():
                if CASE.match(line) or UNKNOWN.match(line):
                    print(line)
            if kind == "failures":
                failures += parse_failures(text)
            else:
                unknowns = parse_reset(text)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
