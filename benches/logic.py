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

# The search bench's 22 parts run in four simulations of a few parts each,
# since the model's time step makes the run's length grow with its parts.
SHARDS = {"tb_trim_search": [(0, 6), (6, 12), (12, 17), (17, 22)]}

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
def compile_bench(top, sources, folder, name=None, parameters=()):
    """Compile one simulation of top, named name, with its parameters set."""
    name = name or top
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing source: {', '.join(missing)}")
    binary = folder / f"{name}.vvp"
    settings = [f"-P{top}.{key}={value}" for key, value in parameters]
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(binary)] + settings + [str(path) for path in sources],
        capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")
    return binary


def simulate(top, binary, folder):
    log = folder / f"{top}.log"
    with open(log, "w") as output:
        status = subprocess.run(["vvp", "-n", str(binary)], stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise BenchError(f"vvp failed on {top} with status {status}:\n{text}")
    return text


def simulations():
    """Each simulation's name, its top module and the parameters it sets."""
    for top in RUNS:
        shards = SHARDS.get(top)
        if not shards:
            yield top, top, ()
            continue
        for first, last in shards:
            yield f"{top}_{first}_{last}", top, (("FIRST_PART", first), ("LAST_PART", last))


def run_benches(folder):
    """Every simulation's output, the shards of one top joined in order."""
    binaries = {}
    for name, top, parameters in simulations():
        binaries[name] = (top, compile_bench(top, RUNS[top][0], folder, name, parameters))

    # Three simulations at a time at most. The search shards are the longest
    # and come first, so the others run after them.
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {name: pool.submit(simulate, name, binary, folder) for name, (_, binary) in binaries.items()}
        outputs = {name: job.result() for name, job in jobs.items()}
    return {top: [outputs[name] for name, (owner, _) in binaries.items() if owner == top] for top in RUNS}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        outputs = run_benches(folder)
        failures = 0
        unknowns = None
        for top, (_, kind) in RUNS.items():
            for text in outputs[top]:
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
