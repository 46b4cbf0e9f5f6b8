"""Yosys and OpenSTA on the designs in synth/: the counter mapped onto a cell library, and the array of four slices."""

from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ugram.liberty import LibertyError, read_library, timing_types
ROOT = Path(__file__).resolve().parent.parent
YOSYS_SCRIPT = ROOT / "synth" / "counter_map.tcl"
STA_SCRIPT = ROOT / "sta" / "counter.tcl"
DESIGN = "synth/counter.v"
THREE_STATE_CELL = "sky130_fd_sc_hd__ebufn_2"
TIMEOUT = 300.0

# sections that sta/counter.tcl prints, in order
REPORTS = {
    "setup": "register setup",
    "hold": "register hold",
    "output_max": "clock to count, max",
    "output_min": "clock to count, min",
    "enable_max": "output_enable_b to count, max",
    "enable_min": "output_enable_b to count, min",
}
SECTIONS = ["check_setup", *REPORTS, "worst", "end"]
THREE_STATE_REPORTS = ("output_max", "output_min", "enable_max", "enable_min")

CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)
SECTION = re.compile(r"^ugram: section (\w+)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$")


class MappingError(Exception):
    pass


@dataclass
class Timing:
    slacks: dict[str, float]
    worst_max: float
    worst_min: float


@dataclass
class Mapping:
    liberty: Path
    netlist: Path
    cells: dict[str, int]
    timing: Timing


def library_cells(path: Path) -> set[str]:
    """Names of the cell groups of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"no Liberty file at {path}")
    names = set(CELL_GROUP.findall(path.read_text(errors="replace")))
    if not names:
        raise MappingError(f"{path} holds no cell group, so it is empty or garbled")
    return names


def parse_stat(text: str, where: str = "yosys stat") -> dict[str, int]:
    """Cell counts by type from the output of Yosys's stat on one module."""
    lines = text.splitlines()
    modules = [number for number, line in enumerate(lines) if re.match(r"^=== \S+ ===$", line)]
    if len(modules) != 1:
        raise MappingError(f"{where}: expected the statistics of exactly one module, found {len(modules)}")

    total = None
    for number in range(modules[0] + 1, len(lines)):
        fields = lines[number].split()
        if fields and fields[-1] == "cells" and len(fields) in (2, 3) and fields[0].isdigit():
            total = int(fields[0])
            break
    if total is None:
        raise MappingError(f"{where}: no cell count line")

    cells: dict[str, int] = {}
    for line in lines[number + 1:]:
        fields = line.split()
        if not fields:
            break
        if len(fields) not in (2, 3) or not fields[0].isdigit():
            raise MappingError(f"{where}: unparsed line in the cell list: {line.strip()!r}")
        name = fields[-1]
        if name in cells:
            raise MappingError(f"{where}: cell type {name} is listed twice")
        cells[name] = int(fields[0])

    if not cells:
        raise MappingError(f"{where}: the cell list is empty")
    if sum(cells.values()) != total:
        raise MappingError(f"{where}: the cell list adds up to {sum(cells.values())}, not to the {total} cells "
                           f"of its count line, so it is cut short or garbled")
    return cells


def unmapped(cells: dict[str, int], library: set[str]) -> list[str]:
    """Cell types that are internal to Yosys or missing from the library."""
    return sorted(name for name in cells if name.startswith("$") or name not in library)


def yosys_warnings(text: str) -> list[str]:
    """Warnings of Yosys's own passes. ABC's notes on the network are relayed with an ABC prefix and left out."""
    return [line.strip() for line in text.splitlines()
            if re.search(r"\bwarning\b", line, re.IGNORECASE) and not line.startswith("ABC:")]


def _sections(text: str, names: list[str], where: str) -> dict[str, list[str]]:
    order: list[str] = []
    sections: dict[str, list[str]] = {}
    for line in text.splitlines():
        match = SECTION.match(line.strip())
        if match:
            name = match.group(1)
            if name in sections:
                raise MappingError(f"{where}: section {name} appears twice")
            order.append(name)
            sections[name] = []
        elif order:
            sections[order[-1]].append(line)
    missing = [name for name in names if name not in sections]
    if missing:
        raise MappingError(f"{where}: section {', '.join(missing)} is missing, so the run ended early")
    if order != names:
        raise MappingError(f"{where}: sections {order} are not in the order {names}")
    return sections


def _path_slack(body: list[str], name: str, label: str, where: str) -> float:
    ends = [line.split(":")[0] for line in body if line.startswith(("Startpoint:", "Endpoint:"))]
    if "Startpoint" not in ends or "Endpoint" not in ends:
        raise MappingError(f"{where}: section {name} reports no path ({label})")
    found = [match for match in map(SLACK.match, body) if match]
    if len(found) != 1:
        raise MappingError(f"{where}: section {name} holds {len(found)} slack lines, expected one")
    slack, verdict = float(found[0].group(1)), found[0].group(2)
    if verdict != "MET" or slack < 0:
        raise MappingError(f"{where}: section {name} ({label}) is violated with slack {slack:g} ns")
    return slack


def _worst(lines: list[str], where: str) -> tuple[float, float]:
    worst: dict[str, float] = {}
    for line in lines:
        match = WORST.match(line.strip())
        if match:
            worst[match.group(1)] = float(match.group(2))
        elif line.strip():
            raise MappingError(f"{where}: unparsed line in section worst: {line.strip()!r}")
    for kind in ("max", "min"):
        if kind not in worst:
            raise MappingError(f"{where}: no worst {kind} slack")
        if worst[kind] < 0:
            raise MappingError(f"{where}: worst {kind} slack is {worst[kind]:g} ns")
    return worst["max"], worst["min"]


def parse_sta(text: str, three_state_cell: str = THREE_STATE_CELL, where: str = "sta log") -> Timing:
    """Slack of every report section of sta/counter.tcl. A warning, an error or a missing section fails."""
    lines = text.splitlines()
    problems = [line.strip() for line in lines if re.search(r"warning|error", line, re.IGNORECASE)]
    if problems:
        raise MappingError(f"{where}: OpenSTA printed a warning or error:\n  " + "\n  ".join(problems))

    sections = _sections(text, SECTIONS, where)

    # constraints
    leftover = [line.strip() for line in sections["check_setup"] if line.strip()]
    if leftover:
        raise MappingError(f"{where}: check_setup reported:\n  " + "\n  ".join(leftover))

    # path reports
    slacks: dict[str, float] = {}
    for name, label in REPORTS.items():
        body = sections[name]
        slacks[name] = _path_slack(body, name, label, where)
        if name in THREE_STATE_REPORTS and not any(f"({three_state_cell})" in line for line in body):
            raise MappingError(f"{where}: the path of section {name} does not pass through {three_state_cell}")

    worst_max, worst_min = _worst(sections["worst"], where)
    return Timing(slacks, worst_max, worst_min)


def _tool(name: str) -> str:
    location = shutil.which(name)
    if location is None:
        raise MappingError(f"{name} is not on PATH")
    return location


def _run(command: list[str], log: Path, timeout: float) -> tuple[int, str]:
    # TMPDIR stays short because Yosys's abc hangs with a long one.
    environment = dict(os.environ, TMPDIR="/tmp")
    name = Path(command[0]).name
    try:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True,
                                   errors="replace", start_new_session=True)
    except OSError as error:
        raise MappingError(f"cannot start {name}: {error}") from error

    # a time-out ends the tool's whole session, so that no abc process is left behind
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired as error:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log.write_text(output)
        raise MappingError(f"{name} did not finish within {timeout:g} s, log in {log}") from error
    log.write_text(output)
    return process.returncode, output


def _error_lines(text: str) -> str:
    lines = [line.strip() for line in text.splitlines()
             if re.search(r"error|cannot|not supported", line, re.IGNORECASE)]
    return "\n  ".join(lines[-8:]) or "no error line in the log"


def run(liberty: Path, work: Path, timeout: float = TIMEOUT, yosys: str = "yosys", sta: str = "sta") -> Mapping:
    """Maps the counter onto a Liberty file with Yosys and times the netlist with OpenSTA."""
    yosys_path, sta_path = _tool(yosys), _tool(sta)
    liberty = Path(liberty).resolve()
    library = library_cells(liberty)

    work = Path(work).resolve()
    # Yosys splits its command line at blanks.
    for path in (liberty, work, YOSYS_SCRIPT):
        if re.search(r"\s", str(path)):
            raise MappingError(f"path {str(path)!r} holds a blank, which the yosys command line cannot carry")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    netlist, statistics = work / "counter.v", work / "stat.txt"

    # mapping
    log = work / "yosys.out"
    status, output = _run([yosys_path, "-p", f"tcl {YOSYS_SCRIPT} {liberty} {netlist} {statistics}"], log, timeout)
    cells = parse_stat(statistics.read_text(), where=str(statistics)) if statistics.is_file() else None
    if cells is not None:
        left = unmapped(cells, library)
        if left:
            raise MappingError(f"mapping onto {liberty} left unmapped cells: "
                               + ", ".join(f"{name} ({cells[name]})" for name in left))
    if status != 0:
        raise MappingError(f"yosys exited with {status}, log in {log}:\n  " + _error_lines(output))
    if cells is None:
        raise MappingError(f"yosys wrote no statistics to {statistics}, log in {log}")
    warnings = yosys_warnings(output)
    if warnings:
        raise MappingError(f"yosys printed warnings, log in {log}:\n  " + "\n  ".join(warnings))
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no netlist to {netlist}, log in {log}")

    # timing
    driver = work / "sta.tcl"
    driver.write_text(f"set liberty {{{liberty}}}\nset netlist {{{netlist}}}\nsource {{{STA_SCRIPT}}}\n")
    log = work / "sta.out"
    status, output = _run([sta_path, "-no_init", "-no_splash", "-exit", str(driver)], log, timeout)
    timing = parse_sta(output, where=str(log))
    if status != 0:
        raise MappingError(f"sta exited with {status}, log in {log}")
    return Mapping(liberty, netlist, cells, timing)


def summary(mapping: Mapping) -> str:
    lines = [
        f"# Mapping with {mapping.liberty.name}",
        "",
        f"Yosys mapped {DESIGN} onto `{mapping.liberty}` with no unmapped cell, and OpenSTA timed the netlist "
        f"`{mapping.netlist.name}` with no warning or error. Slack is given in ns.",
        "",
        "| cell | count |",
        "| --- | --- |",
        *[f"| {name} | {count} |" for name, count in sorted(mapping.cells.items())],
        f"| total | {sum(mapping.cells.values())} |",
        "",
        "| path | slack |",
        "| --- | --- |",
        *[f"| {REPORTS[name]} | {slack:.4f} |" for name, slack in mapping.timing.slacks.items()],
        f"| worst setup, every endpoint | {mapping.timing.worst_max:.4f} |",
        f"| worst hold, every endpoint | {mapping.timing.worst_min:.4f} |",
        "",
    ]
    return "\n".join(lines)


# the 16 by 4 array of four slices

ARRAY_TOP = "ugram_sram16x4"
ARRAY_SLICE = "ugram_sram16x1_hd"
ARRAY_SLICES = 4
ARRAY_DESIGN = ROOT / "synth" / "ugram_sram16x4.v"
ARRAY_YOSYS_SCRIPT = ROOT / "synth" / "ugram_sram16x4_read.tcl"
ARRAY_STA_SCRIPT = ROOT / "sta" / "ugram_sram16x4.tcl"

# a clock well above the expected minimum period of about 12 ns
ARRAY_PERIOD = 20.0

# sections that sta/ugram_sram16x4.tcl prints, in order
ARRAY_REPORTS = {
    "clock_max": "CLK to DOUT, max",
    "clock_min": "CLK to DOUT, min",
    "enable_max": "OE_B to DOUT, max",
    "enable_min": "OE_B to DOUT, min",
    "setup": "ADDR, DIN and WE setup",
    "hold": "ADDR, DIN and WE hold",
}
ARRAY_SECTIONS = ["check_setup", "instances", *ARRAY_REPORTS, "clock_checks", "worst", "end"]
CONSTRAINT_REPORTS = ("setup", "hold")
INSTANCE = re.compile(r"^ugram instance (\S+) (\S+) (\S+)$")
NO_PATHS = "No paths found."


@dataclass
class ArrayTiming:
    instances: dict[str, str]
    slacks: dict[str, float]
    worst_max: float
    worst_min: float


@dataclass
class Array:
    liberty: Path
    period: float
    cells: dict[str, int]
    timing: ArrayTiming


def _instance_rows(lines: list[str], where: str) -> list[tuple[str, str, str]]:
    """Name, reference and linked cell of each instance line that the Tcl prints."""
    rows = []
    for line in lines:
        if not line.strip():
            continue
        match = INSTANCE.match(line.strip())
        if not match:
            raise MappingError(f"{where}: unparsed line in section instances: {line.strip()!r}")
        rows.append(match.groups())
    return rows


def parse_array_sta(text: str, constraints: bool, slice_cell: str = ARRAY_SLICE, count: int = ARRAY_SLICES,
                    where: str = "sta log") -> ArrayTiming:
    """Slack of every section of sta/ugram_sram16x4.tcl.

    A warning, an error, a missing section or an instance that is not linked to the slice's
    Liberty cell fails. The setup and hold sections must report a path exactly when the
    library has constraints, and the clock checks must list no violation.
    """
    lines = text.splitlines()
    problems = [line.strip() for line in lines if re.search(r"warning|error", line, re.IGNORECASE)]
    if problems:
        raise MappingError(f"{where}: OpenSTA printed a warning or error:\n  " + "\n  ".join(problems))
    sections = _sections(text, ARRAY_SECTIONS, where)

    leftover = [line.strip() for line in sections["check_setup"] if line.strip()]
    if leftover:
        raise MappingError(f"{where}: check_setup reported:\n  " + "\n  ".join(leftover))

    # instances and their Liberty cells
    instances: dict[str, str] = {}
    for name, reference, linked in _instance_rows(sections["instances"], where):
        if name in instances:
            raise MappingError(f"{where}: instance {name} is listed twice")
        if linked == "none" or linked.rsplit("/", 1)[-1] != slice_cell or reference != slice_cell:
            raise MappingError(f"{where}: instance {name} of {reference} is linked to {linked}, not to the Liberty "
                               f"cell {slice_cell}")
        instances[name] = linked
    if len(instances) != count:
        raise MappingError(f"{where}: {len(instances)} instances for the {count} slices of the array")

    # path reports
    slacks: dict[str, float] = {}
    for name, label in ARRAY_REPORTS.items():
        body = sections[name]
        if name in CONSTRAINT_REPORTS and not constraints:
            if [line.strip() for line in body if line.strip()] != [NO_PATHS]:
                raise MappingError(f"{where}: section {name} ({label}) reports a path, but the library has no "
                                   "setup or hold")
            continue
        slacks[name] = _path_slack(body, name, label, where)
        if not any(f"({slice_cell})" in line for line in body):
            raise MappingError(f"{where}: the path of section {name} does not pass through {slice_cell}")

    violations = [line.strip() for line in sections["clock_checks"] if line.strip()]
    if violations:
        raise MappingError(f"{where}: the clock breaks the slices' pulse width or period:\n  "
                           + "\n  ".join(violations))

    worst_max, worst_min = _worst(sections["worst"], where)
    return ArrayTiming(instances, slacks, worst_max, worst_min)


def has_constraints(liberty_path: Path, slice_cell: str = ARRAY_SLICE) -> bool:
    """Whether the slice's cell in a Liberty file has setup_rising or hold_rising groups."""
    try:
        kinds = timing_types(read_library(liberty_path), slice_cell)
    except LibertyError as error:
        raise MappingError(f"cannot read the slice from {liberty_path}: {error}") from error
    return any(kind in ("setup_rising", "hold_rising") for found in kinds.values() for kind in found)


def run_array(liberty: Path, work: Path, netlist: Path = ARRAY_DESIGN, timeout: float = TIMEOUT,
              period: float = ARRAY_PERIOD, yosys: str = "yosys", sta: str = "sta") -> Array:
    """Reads the macro's Liberty and the array netlist in Yosys, and times the array in OpenSTA."""
    yosys_path, sta_path = _tool(yosys), _tool(sta)
    liberty, netlist = Path(liberty).resolve(), Path(netlist).resolve()
    for path in (liberty, netlist):
        if not path.is_file():
            raise MappingError(f"no file at {path}")
    constraints = has_constraints(liberty)

    work = Path(work).resolve()
    for path in (liberty, netlist, work, ARRAY_YOSYS_SCRIPT):
        if re.search(r"\s", str(path)):
            raise MappingError(f"path {str(path)!r} holds a blank, which the yosys command line cannot carry")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys reads the library and the netlist
    log, statistics = work / "yosys.out", work / "stat.txt"
    status, output = _run([yosys_path, "-p", f"tcl {ARRAY_YOSYS_SCRIPT} {liberty} {netlist} {statistics}"], log,
                          timeout)
    if status != 0:
        raise MappingError(f"yosys exited with {status}, log in {log}:\n  " + _error_lines(output))
    warnings = yosys_warnings(output)
    if warnings:
        raise MappingError(f"yosys printed warnings, log in {log}:\n  " + "\n  ".join(warnings))
    if not statistics.is_file():
        raise MappingError(f"yosys wrote no statistics to {statistics}, log in {log}")
    cells = parse_stat(statistics.read_text(), where=str(statistics))
    if cells != {ARRAY_SLICE: ARRAY_SLICES}:
        raise MappingError(f"{statistics}: the array holds {cells}, expected {ARRAY_SLICES} {ARRAY_SLICE}")

    # OpenSTA times the array
    driver = work / "sta.tcl"
    driver.write_text(f"set liberty {{{liberty}}}\nset netlist {{{netlist}}}\nset period {period!r}\n"
                      f"source {{{ARRAY_STA_SCRIPT}}}\n")
    log = work / "sta.out"
    status, output = _run([sta_path, "-no_init", "-no_splash", "-exit", str(driver)], log, timeout)
    timing = parse_array_sta(output, constraints, where=str(log))
    if status != 0:
        raise MappingError(f"sta exited with {status}, log in {log}")
    return Array(liberty, period, cells, timing)


def array_summary(array: Array) -> str:
    lines = [
        f"# The 16 by 4 array with {array.liberty.name}",
        "",
        f"Yosys read `{array.liberty}` and {ARRAY_DESIGN.relative_to(ROOT)} with no warning, and OpenSTA linked "
        f"the {ARRAY_SLICES} slices of {ARRAY_TOP} to {ARRAY_SLICE} and timed them with a {array.period:g} ns clock, "
        "with no warning or error. Slack is given in ns.",
        "",
        "| path | slack |",
        "| --- | --- |",
        *[f"| {ARRAY_REPORTS[name]} | {slack:.4f} |" for name, slack in array.timing.slacks.items()],
        f"| worst setup, every endpoint | {array.timing.worst_max:.4f} |",
        f"| worst hold, every endpoint | {array.timing.worst_min:.4f} |",
        "",
    ]
    if not any(name in array.timing.slacks for name in CONSTRAINT_REPORTS):
        lines += ["The library has no setup or hold yet, so the slices' inputs are not timed.", ""]
    return "\n".join(lines)


# min period and pulse-width checks of one clocked cell

CLOCK_DESIGN = ROOT / "synth" / "dfxtp_1_clock.v"
CLOCK_TOP = "dfxtp_1_clock"
CLOCK_CELL = "sky130_fd_sc_hd__dfxtp_1"
CLOCK_STA_SCRIPT = ROOT / "sta" / "clock_checks.tcl"
CLOCK_SECTIONS = ["instances", "checks", "violators", "end"]

NUMBER = r"(-?\d+(?:\.\d+)?)"
WIDTH_ROW = re.compile(rf"^(\S+) \((high|low)\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)$")
PERIOD_ROW = re.compile(rf"^(\S+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)$")
WIDTH_HEADER = re.compile(r"^Pin\s+Width\s+Width\s+Slack$")
PERIOD_HEADER = re.compile(r"^Pin\s+Period\s+Period\s+Slack$")
# the first line of each two-line column heading, and the rule under it
HEADING_LINES = re.compile(r"^(Required\s+Actual|Min|-+)$")
# the report prints 4 digits, so a slack may differ from its own difference by one in the last
ROUNDING = 1.5e-4


@dataclass(frozen=True)
class ClockCheck:
    """One row of OpenSTA's clock checks in ns: a min period (check "period") or a pulse width ("high", "low").

    required is the least period or width that the library allows at the clock's slew, and actual is
    that of the clock.
    """

    pin: str
    check: str
    required: float
    actual: float
    slack: float
    violated: bool


@dataclass
class ClockChecks:
    liberty: Path
    period: float
    high: float
    slew: float
    instances: dict[str, str]
    worst_period: ClockCheck
    worst_width: ClockCheck
    violators: list[ClockCheck]

    @property
    def period_violated(self) -> bool:
        return any(check.check == "period" for check in self.violators)

    @property
    def width_violated(self) -> bool:
        return any(check.check != "period" for check in self.violators)


def _clock_rows(lines: list[str], section: str, where: str) -> list[ClockCheck]:
    rows: list[ClockCheck] = []
    kind = None
    for line in lines:
        text = line.strip()
        if not text or HEADING_LINES.match(text):
            continue
        if WIDTH_HEADER.match(text):
            kind = "width"
            continue
        if PERIOD_HEADER.match(text):
            kind = "period"
            continue
        width, period = WIDTH_ROW.match(text), PERIOD_ROW.match(text)
        if kind == "width" and width:
            pin, check, required, actual, slack, verdict = width.groups()
            row = ClockCheck(pin, check, float(required), float(actual), float(slack), verdict == "VIOLATED")
        elif kind == "period" and period:
            pin, actual, required, slack, verdict = period.groups()
            row = ClockCheck(pin, "period", float(required), float(actual), float(slack), verdict == "VIOLATED")
        else:
            raise MappingError(f"{where}: unparsed line in section {section}: {text!r}")
        # a slack that rounds to zero may carry either verdict
        signed = row.violated != (row.slack < 0) and abs(row.slack) >= 1e-4
        if abs(row.actual - row.required - row.slack) > ROUNDING or signed:
            raise MappingError(f"{where}: the {row.check} check of {row.pin} in section {section} gives slack "
                               f"{row.slack:g} ns for {row.actual:g} ns against {row.required:g} ns")
        rows.append(row)
    return rows


def parse_clock_checks(text: str, cell: str, clock_pin: str, where: str = "sta log"
                       ) -> tuple[dict[str, str], ClockCheck, ClockCheck, list[ClockCheck]]:
    """Instances, the worst period and pulse-width checks, and the violations, from sta/clock_checks.tcl.

    A warning, an error, a missing section, an unparsed line, an instance of the cell that is not
    linked to its Liberty cell, or a check on any pin but the cell's clock pin fails. So does a
    design where OpenSTA made no min period or no pulse-width check, because OpenSTA skips a
    library's period without a word when it cannot use it.
    """
    lines = text.splitlines()
    problems = [line.strip() for line in lines if re.search(r"warning|error", line, re.IGNORECASE)]
    if problems:
        raise MappingError(f"{where}: OpenSTA printed a warning or error:\n  " + "\n  ".join(problems))
    sections = _sections(text, CLOCK_SECTIONS, where)
    if [line for line in sections["end"] if line.strip()]:
        raise MappingError(f"{where}: unparsed line after section end")

    # instances of the cell
    instances: dict[str, str] = {}
    for name, reference, linked in _instance_rows(sections["instances"], where):
        if reference != cell:
            continue
        if linked == "none" or linked.rsplit("/", 1)[-1] != cell:
            raise MappingError(f"{where}: instance {name} of {cell} is linked to {linked}, not to its Liberty cell")
        instances[name] = linked
    if not instances:
        raise MappingError(f"{where}: the design holds no instance of {cell}")
    pins = {f"{name}/{clock_pin}" for name in instances}

    # checks
    found = {}
    for section in ("checks", "violators"):
        rows = _clock_rows(sections[section], section, where)
        strays = sorted({row.pin for row in rows} - pins)
        if strays:
            raise MappingError(f"{where}: section {section} checks {', '.join(strays)}, which is not the clock pin "
                               f"{clock_pin} of an instance of {cell}")
        found[section] = rows
    worst = {"period": [row for row in found["checks"] if row.check == "period"],
             "width": [row for row in found["checks"] if row.check != "period"]}
    for kind, rows in worst.items():
        if len(rows) != 1:
            raise MappingError(f"{where}: section checks holds {len(rows)} min {kind} checks, expected one; "
                               f"OpenSTA made none if the library's group is missing or of a form it ignores")
    violators = found["violators"]
    if any(not row.violated for row in violators):
        raise MappingError(f"{where}: section violators lists a check that is met")
    for kind, rows in worst.items():
        listed = [row for row in violators if (row.check == "period") == (kind == "period")]
        if rows[0].violated != bool(listed) and abs(rows[0].slack) >= 1e-4:
            raise MappingError(f"{where}: the worst min {kind} check is {'' if rows[0].violated else 'not '}"
                               f"violated, but section violators lists {len(listed)} such checks")
    return instances, worst["period"][0], worst["width"][0], violators


def run_clock_checks(liberty: Path, work: Path, period: float, high: float, slew: float,
                     cell: str = CLOCK_CELL, clock_pin: str = "CLK", netlist: Path = CLOCK_DESIGN,
                     top: str = CLOCK_TOP, clock_port: str = "CLK", timeout: float = TIMEOUT,
                     sta: str = "sta") -> ClockChecks:
    """OpenSTA's min period and pulse-width checks of a clock on every instance of a cell in a netlist.

    The clock, of period and high phase in ns, enters at clock_port and has a transition of slew ns
    (set_clock_transition), so OpenSTA looks the library's tables up at that slew.
    """
    sta_path = _tool(sta)
    liberty, netlist = Path(liberty).resolve(), Path(netlist).resolve()
    for path in (liberty, netlist):
        if not path.is_file():
            raise MappingError(f"no file at {path}")
    for name, value in (("period", period), ("high", high), ("slew", slew)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < float("inf"):
            raise MappingError(f"the clock's {name} is {value!r}, not a positive time in ns")
    if high >= period:
        raise MappingError(f"a high phase of {high:g} ns leaves no low phase in a period of {period:g} ns")

    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    driver = work / "sta.tcl"
    settings = {"liberty": liberty, "netlist": netlist, "top": top, "clock_port": clock_port}
    driver.write_text("".join(f"set {name} {{{value}}}\n" for name, value in settings.items())
                      + f"set period {period!r}\nset high {high!r}\nset slew {slew!r}\n"
                      + f"source {{{CLOCK_STA_SCRIPT}}}\n")
    log = work / "sta.out"
    status, output = _run([sta_path, "-no_init", "-no_splash", "-exit", str(driver)], log, timeout)
    if status != 0:
        raise MappingError(f"sta exited with {status}, log in {log}:\n  " + _error_lines(output))
    instances, worst_period, worst_width, violators = parse_clock_checks(output, cell, clock_pin, where=str(log))
    return ClockChecks(liberty, period, high, slew, instances, worst_period, worst_width, violators)
