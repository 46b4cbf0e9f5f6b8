"""Hand calculations of the bit cell's read from an operating point of its access and driver nfets."""

from __future__ import annotations

import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from ugram import studies
from ugram.handcalc import spice_number
from ugram.kit import Kit
from ugram.studies import Outcome, StudyError, Variant

DIVIDER = "read_divider.sp"
CELL_SUBCKT = studies.CELL_SUBCKT
DIVIDER_FIGURES = ("divider_node_v", "access_current_a")
DIVIDER_SIZES = ("w_access", "w_driver", "length")

# Bench over hand calculation on the nominal cell. Each window covers what the calculation leaves out, and a
# factor of 2 or a figure taken on the cell's high side lies far outside it.
WINDOWS = {
    # The load pfet on the low node is off, so the divider leaves out only its leakage. The bit line sags
    # before the node peaks, which lowers the node by about 0.3 mV per 100 mV, and the word line's edge couples
    # a few millivolts into the node for some 10 ps. Together these stay within 5% of the divider.
    "read_disturb_mv": (0.95, 1.05),
    # BLB enters the read about 13 mV below BL, because its precharge after the write has not settled, and
    # that shortens the bench's time by about 7%. The access current falls by under 1% over the 200 mV. The
    # second half of the word line's ramp, the precharge pfets that conduct until PRE_B is within a threshold
    # of VPWR, and the device drains on the bit line lengthen it by a few percent.
    "read_time_ns": (0.90, 1.05),
}


@dataclass
class Divider:
    variant: Variant
    node_v: float
    current_a: float
    folder: Path


@dataclass(frozen=True)
class HandCheck:
    figure: str
    bench: float
    hand: float
    low: float
    high: float

    @property
    def ratio(self) -> float:
        return self.bench / self.hand

    @property
    def holds(self) -> bool:
        return self.low <= self.ratio <= self.high

    def describe(self) -> str:
        return (f"{self.figure} {self.bench:.4g} on the bench against {self.hand:.4g} from the hand calculation, "
                f"ratio {self.ratio:.3f}, window {self.low:g} to {self.high:g}")


def _positive(text: str, what: str) -> float:
    try:
        value = spice_number(text)
    except ValueError:
        raise StudyError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{what} must be positive, not {text!r}")
    return value


def cell_sizes() -> dict[str, float]:
    """The cell's own widths and length, from the parameters of its subcircuit line."""
    path = studies.DECKS / studies.CELLS
    lines = [line for line in studies._read(path).splitlines() if line.split()[:2] == [".subckt", CELL_SUBCKT]]
    if len(lines) != 1:
        raise StudyError(f"{path} must define {CELL_SUBCKT} exactly once, on one line")
    sizes = {name: _positive(value, f"{path}: {name} of {CELL_SUBCKT}")
             for name, value in re.findall(r"(\w+)=(\S+)", lines[0])}
    missing = [name for name in (*studies.SIZES, "length") if name not in sizes]
    if missing:
        raise StudyError(f"{path}: {CELL_SUBCKT} has no default for {', '.join(missing)}")
    return sizes


def bit_line_load() -> tuple[float, float]:
    """The bench's capacitance on each bit line in F and the separation in V at which its read time ends."""
    path = studies.DECKS / studies.BENCH
    lines = studies._read(path).splitlines()

    # capacitors
    values = {}
    for name, node in (("cbl", "bl"), ("cblb", "blb")):
        found = [line.split() for line in lines if line.split()[:1] == [name]]
        if len(found) != 1 or len(found[0]) != 4 or found[0][1:3] != [node, "0"]:
            raise StudyError(f"{path} must hold one capacitor '{name} {node} 0 VALUE'")
        values[name] = _positive(found[0][3], f"{path}: capacitance of {name}")
    if values["cbl"] != values["cblb"]:
        raise StudyError(f"{path}: the bit lines differ in capacitance "
                         f"({values['cbl']:g} F on BL, {values['cblb']:g} F on BLB)")

    # separation
    measures = [line for line in lines
                if [word.lower() for word in line.split()[:3]] in ([".meas", "tran", "read_time"],
                                                                   [".measure", "tran", "read_time"])]
    if len(measures) != 1:
        raise StudyError(f"{path} must hold one read_time measure")
    target = re.search(r"\btarg\s+v\(separation\)\s+val=(\S+)", measures[0], re.IGNORECASE)
    if not target:
        raise StudyError(f"{path}: the read_time measure has no target on v(separation)")
    separation = _positive(target.group(1), f"{path}: separation of read_time")
    return values["cbl"], separation


def divider_text(variant: Variant, kit: Kit, vdd: float, temp: float) -> str:
    """The divider deck with the corner's models and the cell's sizes, as the variant changes them."""
    sizes = cell_sizes()
    for name, value in variant.sizes.items():
        if name not in studies.SIZES:
            raise StudyError(f"{variant.name}: unknown cell size {name}; known: {', '.join(studies.SIZES)}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise StudyError(f"{variant.name}: {name} must be a positive width in um, not {value!r}")
        sizes[name] = value

    path = studies.DECKS / DIVIDER
    lines = studies._read(path).splitlines()
    if not lines or not lines[0].startswith("*"):
        raise StudyError(f"{path} has no title line")
    if [line.strip().lower() for line in lines].count(".end") != 1:
        raise StudyError(f"{path} must end with one .end")
    header = [kit.corner_header("tt", variant.model_set).rstrip("\n"), f".temp {temp:g}", f".param vdd={vdd:g}",
              ".param " + " ".join(f"{name}={sizes[name]:g}" for name in DIVIDER_SIZES)]
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def divider_figures(text: str, vdd: float, where: str) -> tuple[float, float]:
    """Node voltage and access current from the divider's output; a value outside the rails is an error."""
    figures = studies.parse_figures(text, where, DIVIDER_FIGURES)
    node, current = figures["divider_node_v"], figures["access_current_a"]
    if not 0 < node < vdd:
        raise StudyError(f"{where}: divider node at {node:g} V lies outside 0 to {vdd:g} V")
    if current <= 0:
        raise StudyError(f"{where}: access current {current:g} A does not flow from the bit line")
    return node, current


def run_divider(variant: Variant, kit: Kit, folder: Path, vdd: float = 1.8, temp: float = 25.0) -> Divider:
    """One operating point of the divider in its own folder."""
    if variant.model_set not in studies.MODEL_SETS:
        raise StudyError(f"{variant.name}: unknown model set {variant.model_set}; "
                         f"known: {', '.join(studies.MODEL_SETS)}")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(divider_text(variant, kit, vdd, temp))
    where = f"divider {variant.name} in {folder}"
    node, current = divider_figures(studies._ngspice(folder, ["deck.sp"], "ngspice.out", where), vdd, where)
    return Divider(variant, node, current, folder)


def hand_figures(divider: Divider, capacitance: float, separation: float) -> dict[str, float]:
    """Read disturb as the divider's node, and read time as the bit line's charge to the separation over the
    access current at the start of the read."""
    for name, value in (("access current", divider.current_a), ("capacitance", capacitance),
                        ("separation", separation)):
        if not math.isfinite(value) or value <= 0:
            raise StudyError(f"hand calculation of {divider.variant.name}: {name} must be positive, not {value:g}")
    return {"read_disturb_mv": divider.node_v * 1e3,
            "read_time_ns": capacitance * separation / divider.current_a * 1e9}


def hand_checks(outcome: Outcome, divider: Divider, capacitance: float, separation: float) -> dict[str, HandCheck]:
    hand = hand_figures(divider, capacitance, separation)
    return {name: HandCheck(name, outcome.figures[name], hand[name], low, high)
            for name, (low, high) in WINDOWS.items()}
