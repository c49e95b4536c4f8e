#!/usr/bin/env python3
# ==============================================================================
# crossings.py                       Corner crossing and mismatch report
# ==============================================================================
import argparse
import csv
import datetime
import math
import re
import shlex
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VERDICTS = ("not measured", "measured", "missed", "met")
RESULTS_HEADER = ["Corner", "Row", "Figure", "Value", "Limit", "Verdict"]

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+?)(?:: (.*))?$")
PRINTED = r"\w+=[^,\s]+(?:\(sigma [^)]*\))?"
FIGURE_LIST = re.compile(rf"^{PRINTED}(?:, {PRINTED})*(?: and (?P<more>\d+) more)?$")
SAMPLE = re.compile(r"\bsample (\d+)$")
ECHO = re.compile(r'^\s*echo\s+"([^"]*)"\s*$')


class ReadError(Exception):
    """A run left output that cannot be read."""


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    samples: int = 0
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def title(self):
        return self.about or self.name

    @property
    def limit(self):
        bounds = (("least", self.min), ("most", self.max))
        bars = [f"at {word} {bar:g}" for word, bar in bounds if bar is not None]
        return ", ".join(bars) or "no limit"

    def margin(self, value):
        margins = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(margins, default=0.0)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = ""
    cap: str = ""
    vcore: float = None
    rank: int = 0

    @property
    def passives(self):
        if not self.res and not self.cap:
            return "typical"
        if self.res == self.cap:
            return self.res
        return f"res {self.res or 'typical'}, cap {self.cap or 'typical'}"

    @property
    def conditions(self):
        text = f"{self.process}, {self.temp:g} C, VIN {self.vdd:g} V, res and cap {self.passives}"
        return text + (f", vcore {self.vcore:g} V" if self.vcore is not None else "")


@dataclass
class Configuration:
    corners: dict
    benches: dict
    rows: list

    @classmethod
    def load(cls, root, path):
        merged = _load_toml(Path(root), str(path), ())
        corners = {}
        for rank, entry in enumerate(merged["corner"]):
            params = entry.get("params", {})
            corners[entry["name"]] = Corner(
                entry["name"], entry.get("process", "tt"), float(entry["vdd"]), float(entry["temp"]),
                entry.get("res", ""), entry.get("cap", ""),
                float(params["vcore"]) if "vcore" in params else None, rank,
            )
        benches = {entry["name"]: entry for entry in merged["bench"]}
        known = Row.__dataclass_fields__
        rows = [Row(**{key: entry[key] for key in entry if key in known}) for entry in merged["spec"]]
        return cls(corners, benches, rows)

    def corner(self, name):
        if name not in self.corners:
            raise ReadError(f"the configuration has no corner {name}")
        return self.corners[name]

    def rows_of(self, bench, samples):
        """The rows that signoff sim judges for one bench, as --samples leaves them."""
        chosen = []
        for row in self.rows:
            if row.bench != bench or (row.samples and samples == 0):
                continue
            if row.samples and samples:
                row = Row(**{**row.__dict__, "samples": samples})
            chosen.append(row)
        return chosen


def _load_toml(root, path, seen):
    if path in seen:
        raise ReadError(f"configuration {path} includes itself")
    try:
        data = tomllib.loads((root / path).read_text())
    except FileNotFoundError:
        raise ReadError(f"configuration {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ReadError(f"configuration {path} cannot be parsed: {error}") from None
    merged = {"corner": [], "bench": [], "spec": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = _load_toml(root, include, (*seen, path))
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------
@dataclass
class Value:
    value: float
    where: str
    unit: str = ""
    netlist: str = ""

    @property
    def sample(self):
        match = SAMPLE.search(self.where)
        return int(match.group(1)) if match else None


@dataclass
class Log:
    command: list
    status: int = None
    seconds: int = None
    rows: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    figures: int = 0


@dataclass
class Command:
    config: str
    bench: str
    corner: str
    samples: int = None
    at: dict = field(default_factory=dict)


def parse_log(text):
    """Command, exit status, row verdicts and run faults from a case log."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("command: "):
        raise ReadError("the log does not begin with its command line")
    log = Log(shlex.split(lines[0].removeprefix("command: ")))
    bench = log.command[3] if len(log.command) > 3 else ""
    for line in lines[1:]:
        stripped = line.strip()
        if match := re.fullmatch(r"(exit|seconds): (\S+)", stripped):
            try:
                setattr(log, "status" if match.group(1) == "exit" else "seconds", int(match.group(2)))
            except ValueError:
                raise ReadError(f"garbled line in the log: {stripped}") from None
        elif match := ROW_LINE.match(stripped):
            log.rows[match.group(1)] = (match.group(2), match.group(3) or "")
        elif stripped.startswith(("SIGNOFF ERROR", "Traceback")):
            log.errors.append(stripped)
        elif bench and stripped.startswith(bench + " ") and ": " in stripped:
            label, _, summary = stripped.partition(": ")
            if match := FIGURE_LIST.match(summary):
                log.figures += summary.count("=") + int(match.group("more") or 0)
            else:
                log.faults.append((label, summary))
    return log


def parse_command(words):
    if words[:2] != ["signoff", "sim"]:
        raise ReadError(f"not a signoff sim command: {' '.join(words)}")
    options, positional, index = {}, [], 2
    while index < len(words):
        word = words[index]
        if word.startswith("-"):
            if index + 1 == len(words):
                raise ReadError(f"option {word} has no value in the command")
            options.setdefault(word, []).append(words[index + 1])
            index += 2
        else:
            positional.append(word)
            index += 1
    if len(positional) != 2 or len(options.get("--corner", [])) != 1 or "," in options["--corner"][0]:
        raise ReadError(f"the command names no single configuration, bench and corner: {' '.join(words)}")
    try:
        samples = int(options["--samples"][0]) if "--samples" in options else None
        at = dict(item.split("=", 1) for item in options.get("--at", []))
    except ValueError:
        raise ReadError(f"garbled --samples or --at in the command: {' '.join(words)}") from None
    return Command(positional[0], positional[1], options["--corner"][0], samples, at)


def read_values(path):
    """{row: [Value]} from spec/values.csv."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ReadError(f"{path} is missing") from None
    records = list(csv.reader(text.splitlines()))
    if not records or records[0] != VALUES_HEADER:
        raise ReadError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    values = {}
    for line, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise ReadError(f"{path} line {line} has {len(record)} fields, not {len(VALUES_HEADER)}")
        name, where, number, unit, netlist = record
        try:
            value = float(number)
        except ValueError:
            raise ReadError(f"{path} line {line}: {number!r} is not a number") from None
        if not math.isfinite(value):
            raise ReadError(f"{path} line {line}: {number!r} is not a finite number")
        values.setdefault(name, []).append(Value(value, where, unit, netlist))
    return values


def _cells(line):
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0] or parts[-1]:
        return None
    return [part.strip().replace(r"\|", "|") for part in parts[1:-1]]


def read_table(path):
    """{row title: {column: text}} from spec/table.md."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise ReadError(f"{path} is missing") from None
    if not lines or _cells(lines[0]) != TABLE_HEADER:
        raise ReadError(f"{path} does not begin with the header of a specification table")
    entries = {}
    for line in lines[2:]:
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise ReadError(f"{path} has a garbled line: {line.strip()}")
        entries[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return entries


def verdict_of(status):
    for word in VERDICTS:
        if status.startswith(word):
            return word
    return ""


def figures_of(path):
    """{name: value} of the 'name = number' lines of a run log; unreadable numbers are left out."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return found


def deck_messages(deck, folders):
    """Failure messages that the deck echoes, as found in its run logs."""
    patterns = []
    for line in Path(deck).read_text().splitlines():
        match = ECHO.match(line)
        if match and not re.match(r"[\w$&]+ = ", match.group(1)):
            parts = re.split(r"\$&\w+", match.group(1))
            patterns.append(re.compile(r"\S+".join(map(re.escape, parts))))
    found = []
    for folder in folders:
        log = folder / "run.log"
        if patterns and log.exists():
            for line in log.read_text(errors="replace").splitlines():
                if any(pattern.fullmatch(line.strip()) for pattern in patterns):
                    found.append(line.strip())
    return found


def run_logs(folder):
    """(point folder, log) of each run of a bench; a command bench logs to command.log."""
    logs = []
    for point in sorted(Path(folder).glob("*/")):
        for name in ("command.log", "run.log"):
            if (point / name).exists():
                logs.append((point, point / name))
                break
    return logs


def failure_line(log):
    lines = [line.strip() for line in Path(log).read_text(errors="replace").splitlines() if line.strip()]
    for line in lines:
        if re.search(r"\berror\b|\bfailed\b|exited with", line, re.IGNORECASE):
            return line
    return lines[-1] if lines else "the log is empty"


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
@dataclass
class Result:
    row: Row
    verdict: str
    values: list = field(default_factory=list)
    detail: str = ""
    failed_samples: list = field(default_factory=list)

    @property
    def worst(self):
        return worst(self.row, self.values)

    @property
    def passed(self):
        return self.verdict in ("met", "measured") or (self.row.stretch and self.verdict == "missed")


@dataclass
class Case:
    name: str
    command: Command = None
    corner: Corner = None
    seconds: int = None
    results: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    figures: int = None
    messages: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures

    @property
    def bench(self):
        return self.command.bench if self.command else self.name.split("-")[0]

    @property
    def netlist(self):
        kinds = {value.netlist for result in self.results for value in result.values if value.netlist}
        return ", ".join(sorted(kinds))


def worst(row, values):
    """The value with the least margin to the row's limits; the first one on a tie."""
    if not values:
        return None
    return min(values, key=lambda value: row.margin(value.value))


def judge(row, values, table, printed):
    """One row's result from values.csv, table.md and the row line of the log."""
    found = values.get(row.name, []) if values is not None else []
    entry = table.get(row.title) if table is not None else None
    status, detail = printed.get(row.name, ("", ""))
    if entry is not None:
        status = entry["Status"]
    verdict = verdict_of(status)
    if not verdict:
        return Result(row, "missing", found, "the run left no verdict for this row")
    if verdict == "not measured":
        return Result(row, verdict, [], detail or "signoff measured no value")
    if not found:
        return Result(row, "missing", [], f"the verdict is '{status}', but values.csv holds no value")
    within = row.margin(worst(row, found).value) >= 0
    if verdict != "measured" and within != (verdict == "met"):
        return Result(row, "missing", found, f"the verdict is '{status}', but values.csv says otherwise")
    return Result(row, verdict, found, detail)


def read_case(runs, name, root=ROOT):
    """A case as its run left it. What cannot be read is a failure of the case."""
    case = Case(name)
    try:
        _read_run(case, Path(runs), Path(root))
    except ReadError as error:
        case.failures.append(("output", f"cannot be read: {error}"))
    except (OSError, UnicodeDecodeError, KeyError, TypeError) as error:
        case.failures.append(("output", f"cannot be read: {type(error).__name__}: {error}"))
    return case


def _read_run(case, runs, root):
    path = runs / f"{case.name}.log"
    if not path.exists():
        raise ReadError(f"{path} is missing, so the run did not take place")
    log = parse_log(path.read_text(errors="replace"))
    case.command = parse_command(log.command)
    case.seconds = log.seconds
    config = Configuration.load(root, case.command.config)
    case.corner = config.corner(case.command.corner)
    if case.command.bench not in config.benches:
        raise ReadError(f"the configuration has no bench {case.command.bench}")

    if log.status is None:
        case.failures.append(("run", "the log has no exit status, so the run was cut short"))
    case.failures += [("run", line) for line in log.errors]

    spec = runs / case.name / "spec"
    try:
        values = read_values(spec / "values.csv")
        table = read_table(spec / "table.md")
    except ReadError as error:
        values = table = None
        case.failures.append(("output", f"cannot be read: {error}"))

    rows = config.rows_of(case.command.bench, case.command.samples)
    for row in rows:
        result = judge(row, values, table, log.rows)
        if row.samples and result.verdict == "not measured":
            _sample_failures(result, spec / case.command.bench, case.command.corner)
        case.results.append(result)
        if not result.passed:
            reason = f"{result.verdict}: {result.detail}" if result.detail else result.verdict
            if result.verdict == "missed":
                low = result.worst
                reason = f"missed: {number(low.value, row.unit)} ({row.limit}) at {low.where}"
            case.failures.append((row.name, reason))
    told = " ".join(reason for _, reason in case.failures)
    for label, fault in log.faults:
        if re.sub(r"^\d+ of \d+ runs failed: ", "", fault) not in told:
            case.failures.append(("run", f"{label}: {fault}"))

    folders = [point for point, _ in run_logs(spec / case.command.bench)]
    deck = config.benches[case.command.bench].get("deck")
    if deck:
        case.messages = deck_messages(root / deck, folders)
        case.failures += [("deck", f"the testbench reported: {message}") for message in case.messages]
    if not rows:
        case.figures = log.figures
        if not case.figures:
            case.failures.append(("figures", "no row judges this testbench, and its run printed no figure"))
    if log.status not in (None, 0) and case.passed:
        case.failures.append(("run", f"signoff sim exited with {log.status}"))


def _sample_failures(result, folder, corner):
    """Values and reasons from each sample's own run, where signoff gave none for the row."""
    for point, log in run_logs(folder):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", point.name)
        if not match:
            continue
        value = figures_of(log).get(result.row.quantity.lower())
        if value is None:
            result.failed_samples.append((int(match.group(1)), failure_line(log)))
        else:
            result.values.append(Value(value, f"{corner} sample {match.group(1)}"))
    result.values.sort(key=lambda value: value.sample)
    result.failed_samples.sort()


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def escape(text):
    text = str(text).replace("\\", "\\\\")
    for mark in ("*", "`", "|"):
        text = text.replace(mark, "\\" + mark)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        cells = [escape(cell) for cell in row]
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def number(value, unit=""):
    return f"{value:.5g} {unit}".strip()


def title(text, mark):
    return [text, mark * len(text), ""]


def corners_table(cases):
    used = {case.corner.name: case.corner for case in cases if case.corner is not None}
    rows = [[corner.name, corner.process, f"{corner.temp:g}", f"{corner.vdd:g}", corner.passives,
             "" if corner.vcore is None else f"{corner.vcore:g}"]
            for corner in sorted(used.values(), key=lambda corner: corner.rank)]
    return ["Corner", "Process", "Temperature (C)", "VIN (V)", "Resistors and capacitors", "vcore (V)"], rows


def summary_table(cases):
    rows = []
    for case in cases:
        samples = case.command.samples if case.command and case.command.samples else ""
        rows.append([case.name, case.bench, case.corner.conditions if case.corner else "", samples,
                     case.netlist, "" if case.seconds is None else case.seconds,
                     "passed" if case.passed else "failed"])
    return ["Case", "Testbench", "Conditions", "Samples", "Netlist", "Time (s)", "Result"], rows


def results_table(cases, bench):
    rows = []
    for case in cases:
        if case.bench != bench:
            continue
        corner = case.corner.name if case.corner else case.name
        plain = [result for result in case.results if not result.row.samples]
        if not plain and not case.results:
            rows.append([corner, "", "", "", "", "failed" if not case.passed else "no row"])
        for result in plain:
            low = result.worst
            value = number(low.value, result.row.unit) if low else "none"
            rows.append([corner, result.row.name, result.row.figure, value, result.row.limit, result.verdict])
    return RESULTS_HEADER, rows


def figures_table(cases, bench):
    rows = []
    for case in cases:
        if case.bench == bench:
            corner = case.corner.name if case.corner else case.name
            printed = "" if case.figures is None else case.figures
            rows.append([corner, printed, len(case.messages), "passed" if case.passed else "failed"])
    return ["Corner", "Figures printed", "Failure messages", "Result"], rows


def mismatch_table(cases):
    rows = []
    for case in cases:
        for result in case.results:
            if not result.row.samples:
                continue
            row, values = result.row, result.values
            corner = case.corner.name if case.corner else case.name
            count = f"{len(values)} of {row.samples}" if len(values) != row.samples else f"{row.samples}"
            if values:
                low = worst(row, values)
                numbers = [value.value for value in values]
                sigma = number(statistics.stdev(numbers), row.unit) if len(numbers) > 1 else ""
                rows.append([row.name, corner, count, number(low.value, row.unit),
                             "" if low.sample is None else low.sample, number(min(numbers), row.unit),
                             number(max(numbers), row.unit), sigma, row.limit, result.verdict])
            else:
                rows.append([row.name, corner, f"0 of {row.samples}", "none", "", "", "", "",
                             row.limit, result.verdict])
    header = ["Row", "Corner", "Samples", "Worst", "Worst sample", "Least", "Greatest", "Sigma", "Limit", "Verdict"]
    return header, rows


def failures_table(cases):
    rows = []
    for case in cases:
        rows += [[case.name, item, reason] for item, reason in case.failures]
        for result in case.results:
            for sample, reason in result.failed_samples:
                rows.append([case.name, f"{result.row.name} sample {sample}", reason])
    return ["Case", "Item", "Reason"], rows


def render(cases, commit, date):
    passed = sum(case.passed for case in cases)
    mismatch = [case for case in cases if case.command and case.command.samples]
    benches = list(dict.fromkeys(case.bench for case in cases if case not in mismatch))
    lines = [
        ".. Generated by benches/crossings.py. Run make crossings to rewrite it.",
        "",
        *title("Corner crossings and mismatch of isagate", "="),
        "The blocks of the regulator, its trim search and the whole macro are simulated at crossings of "
        "the process, temperature, supply and passive ranges that the locked corners leave out, and the "
        "mismatch rows are sampled at the locked extremes. Each case is one run of signoff sim, judged "
        "against the rows of the sign-off configuration. A run that crashed, printed no figure or missed a "
        "row is a failure.",
        "",
        "This document is generated by ``make crossings`` with ``benches/crossings.py``, which reads what "
        f"the runs left in ``build/crossings``. It was made from commit {commit} on {date}.",
        "",
    ]

    lines += title("1. Corners", "-")
    lines += ["The corners of the cases are listed below."]
    lines += [""] + list_table(*corners_table(cases))
    lines += [
        "A block testbench is held at the VIN of its corner, because some block rows otherwise sweep VIN "
        "over the supply range. The trim testbench trims at 27 C and 5.0 V and then checks its own grid of "
        "supply, temperature and load, so only the process, the passives and vcore are taken from the corner.",
        "",
    ]

    lines += title("2. Summary", "-")
    lines += [f"{passed} of {len(cases)} cases passed. Every case is listed below with its result."]
    lines += [""] + list_table(*summary_table(cases))

    lines += title("3. Results at the crossings", "-")
    for index, bench in enumerate(benches, start=1):
        lines += title(f"3.{index} {bench}", "~")
        chosen = [case for case in cases if case.bench == bench and case not in mismatch]
        if chosen and all(case.figures is not None and not case.results for case in chosen):
            lines += [f"No row judges the {bench} testbench. A case passes when its run ends cleanly, prints "
                      "its figures and echoes no failure message. Its runs are listed below."]
            lines += [""] + list_table(*figures_table(chosen, bench))
        else:
            lines += [f"The rows of the {bench} testbench are listed below with the figure that judges each."]
            lines += [""] + list_table(*results_table(chosen, bench))

    lines += title("4. Mismatch at the extremes", "-")
    if mismatch:
        lines += ["The worst sample and the spread of each mismatch row are given below. Sigma is the sample "
                  "standard deviation."]
        lines += [""] + list_table(*mismatch_table(mismatch))
        plain = [case for case in mismatch if any(not result.row.samples for result in case.results)]
        if plain:
            lines += ["The same runs measured the rows without mismatch at each corner, as listed below."]
            rows = []
            for bench in dict.fromkeys(case.bench for case in plain):
                rows += results_table(plain, bench)[1]
            lines += [""] + list_table(RESULTS_HEADER, rows)
    else:
        lines += ["No mismatch case was run.", ""]

    lines += title("5. Failures", "-")
    header, rows = failures_table(cases)
    if rows:
        lines += ["Every failure, missing figure and crashed run is listed below with the reason from its log."]
        lines += [""] + list_table(header, rows)
    else:
        lines += ["No run failed, and every row was met.", ""]
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def describe_commit(root):
    def git(*words):
        result = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
        if result.returncode != 0:
            raise ReadError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = f"``{git('rev-parse', '--short', 'HEAD')}``"
    return commit + " plus uncommitted changes" * bool(git("status", "--porcelain", "--untracked-files=no"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/crossings.rst from the runs of make crossings.")
    parser.add_argument("--runs", type=Path, required=True, help="folder of the case logs and out folders")
    parser.add_argument("--out", type=Path, required=True, help="document to write")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root")
    parser.add_argument("cases", nargs="+", help="case names, as the logs are named")
    args = parser.parse_args(argv)

    if not args.runs.is_dir():
        print(f"crossings: {args.runs} is not a folder; run make crossings first", file=sys.stderr)
        return 2
    try:
        commit = describe_commit(args.root)
    except (ReadError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    cases = [read_case(args.runs, name, args.root) for name in args.cases]
    for case in cases:
        for item, reason in case.failures:
            print(f"crossings: {case.name}: {item}: {reason}", file=sys.stderr)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    args.out.write_text(render(cases, commit, date))
    print(f"{sum(case.passed for case in cases)} of {len(cases)} cases passed; {args.out} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
