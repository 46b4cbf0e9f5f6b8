"""The bit-cell bench, run on the kit's device models with the project's cell, precharge and write drivers."""

from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ugram import ngspice
from ugram.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
BENCH = "bitslice.sp"
CELLS = "sram_cells.sp"

FIGURES = ("read_time_ns", "read_disturb_mv", "written_node_v")
SIZES = ("w_load", "w_access", "w_driver")
CELL_INSTANCE = "xcell"

# the vectors that the plots read
WAVEFORMS = ("v(bl)", "v(blb)", "v(wl)", "v(xcell.q)", "v(xcell.qb)")

# the notes' figures, which the report sets beside the runs
NOTES = {"read_time_ns": 1.45, "read_disturb_mv": 144.0}


MODEL_SETS = ("combined", "ngspice")


class StudyError(Exception):
    pass


@dataclass
class Variant:
    """One run of the bench: a name, the model set and the cell's sizes that differ from its own."""

    name: str
    model_set: str = "combined"
    sizes: dict[str, float] = field(default_factory=dict)


@dataclass
class Outcome:
    variant: Variant
    figures: dict[str, float]
    folder: Path

    @property
    def written(self) -> bool:
        return self.figures["written_node_v"] > 1.62


def bench_text(variant: Variant, kit: Kit, vdd: float, temp: float, save: bool = False) -> str:
    """The committed bench with the corner's models, the cell subcircuits and the variant's sizes put in."""
    unknown = sorted(set(variant.sizes) - set(SIZES))
    if unknown:
        raise StudyError(f"{variant.name}: unknown cell sizes {unknown}; known: {', '.join(SIZES)}")
    for name, value in variant.sizes.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{variant.name}: {name} must be a positive width in um, not {value!r}")
    bench = _read(DECKS / BENCH)
    cells = _read(DECKS / CELLS)

    lines = bench.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise StudyError(f"{DECKS / BENCH} has no title line")
    include = [n for n, line in enumerate(lines) if line.split()[:2] == [".include", CELLS]]
    if len(include) != 1:
        raise StudyError(f"{DECKS / BENCH} must include {CELLS} exactly once")
    instance = [n for n, line in enumerate(lines) if line.split()[:1] == [CELL_INSTANCE]]
    if len(instance) != 1:
        raise StudyError(f"{DECKS / BENCH} must hold one cell instance {CELL_INSTANCE}")
    ends = [n for n, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise StudyError(f"{DECKS / BENCH} must end with one .end")

    if variant.sizes:
        lines[instance[0]] += " " + " ".join(f"{name}={value:g}" for name, value in variant.sizes.items())
    lines[include[0]] = cells.rstrip("\n")
    options = " ".join(f"{key}={value}" for key, value in ngspice.ITERATIONS.items())
    header = [kit.corner_header("tt", variant.model_set).rstrip("\n"), f".temp {temp:g}", f".param vdd={vdd:g}",
              f".options {options}"]
    if save:
        lines[ends[0]:ends[0]] = [".save " + " ".join(WAVEFORMS)]
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def _read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from error


def parse_figures(text: str, where: str, names: tuple[str, ...] = FIGURES) -> dict[str, float]:
    """The named figures from ngspice's output; a failed or missing measure is an error."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        # ngspice's reason line for a failed measure is an error by itself
        error = re.match(r"^\s*Error: measure\s+(\w+)", line)
        if error:
            raise StudyError(f"{where}: measure {error.group(1)} failed: {line.strip()}")
        failed = re.match(r"^\s*(\w+)\s.*failed", line)
        if failed and failed.group(1) in names + ("read_time", "low_node"):
            raise StudyError(f"{where}: measure {failed.group(1)} failed: {line.strip()}")
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            name = match.group(1)
            try:
                value = float(match.group(2))
            except ValueError:
                raise StudyError(f"{where}: {name} is not a number: {line.strip()}") from None
            if not math.isfinite(value):
                raise StudyError(f"{where}: {name} is {value}")
            if name in figures:
                raise StudyError(f"{where}: {name} printed twice")
            figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise StudyError(f"{where}: no value for {', '.join(missing)}")
    return figures


def run_bench(variant: Variant, kit: Kit, folder: Path, vdd: float = 1.8, temp: float = 25.0,
              save: bool = False) -> Outcome:
    """Runs the bench once in its own folder, with a raw file of the waveforms where save is set."""
    if variant.model_set not in MODEL_SETS:
        raise StudyError(f"{variant.name}: unknown model set {variant.model_set}; known: {', '.join(MODEL_SETS)}")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(bench_text(variant, kit, vdd, temp))
    where = f"bench {variant.name} in {folder}"
    figures = parse_figures(_ngspice(folder, ["deck.sp"], "ngspice.out", where), where)

    # ngspice measures nothing in batch mode with a raw file, so the waveforms take a second run
    if save:
        (folder / "waves.sp").write_text(bench_text(variant, kit, vdd, temp, save=True))
        _ngspice(folder, ["-r", "bench.raw", "waves.sp"], "waves.out", where)
        if not (folder / "bench.raw").is_file():
            raise StudyError(f"{where}: ngspice wrote no raw file")
    return Outcome(variant, figures, folder)


def _ngspice(folder: Path, arguments: list[str], log: str, where: str) -> str:
    completed = subprocess.run(["ngspice", "-b", *arguments], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / log).write_text(completed.stdout)
    if completed.returncode != 0:
        tail = "\n".join(completed.stdout.splitlines()[-5:])
        raise StudyError(f"{where}: ngspice exited with {completed.returncode}:\n{tail}")
    for marker in ("could not find a valid modelname", "error", "timestep too small"):
        found = [line for line in completed.stdout.splitlines() if marker in line.lower()]
        if found:
            raise StudyError(f"{where}: {found[0].strip()}")
    return completed.stdout
