"""Mapping of the small design in synth/ with a written cell library, and OpenSTA on the mapped netlist."""

from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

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


def parse_sta(text: str, three_state_cell: str = THREE_STATE_CELL, where: str = "sta log") -> Timing:
    """Slack of every report section of sta/counter.tcl. A warning, an error or a missing section fails."""
    lines = text.splitlines()
    problems = [line.strip() for line in lines if re.search(r"warning|error", line, re.IGNORECASE)]
    if problems:
        raise MappingError(f"{where}: OpenSTA printed a warning or error:\n  " + "\n  ".join(problems))

    # split into sections
    order: list[str] = []
    sections: dict[str, list[str]] = {}
    for line in lines:
        match = SECTION.match(line.strip())
        if match:
            name = match.group(1)
            if name in sections:
                raise MappingError(f"{where}: section {name} appears twice")
            order.append(name)
            sections[name] = []
        elif order:
            sections[order[-1]].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise MappingError(f"{where}: section {', '.join(missing)} is missing, so the run ended early")
    if order != SECTIONS:
        raise MappingError(f"{where}: sections {order} are not in the order {SECTIONS}")

    # constraints
    leftover = [line.strip() for line in sections["check_setup"] if line.strip()]
    if leftover:
        raise MappingError(f"{where}: check_setup reported:\n  " + "\n  ".join(leftover))

    # path reports
    slacks: dict[str, float] = {}
    for name in REPORTS:
        body = sections[name]
        if not any(line.startswith("Startpoint:") for line in body) or \
                not any(line.startswith("Endpoint:") for line in body):
            raise MappingError(f"{where}: section {name} reports no path")
        found = [SLACK.match(line) for line in body]
        found = [match for match in found if match]
        if len(found) != 1:
            raise MappingError(f"{where}: section {name} holds {len(found)} slack lines, expected one")
        slack, verdict = float(found[0].group(1)), found[0].group(2)
        if verdict != "MET" or slack < 0:
            raise MappingError(f"{where}: section {name} ({REPORTS[name]}) is violated with slack {slack:g} ns")
        if name in THREE_STATE_REPORTS and not any(f"({three_state_cell})" in line for line in body):
            raise MappingError(f"{where}: the path of section {name} does not pass through {three_state_cell}")
        slacks[name] = slack

    # worst slack
    worst: dict[str, float] = {}
    for line in sections["worst"]:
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
    return Timing(slacks, worst["max"], worst["min"])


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
