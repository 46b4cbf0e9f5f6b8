"""The bit-cell bench, run on the kit's device models with the project's cell, precharge and write drivers."""

from __future__ import annotations

import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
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

# limits of the specification rows on the bench
WRITE_LIMIT_V = 1.62
DISTURB_LIMIT_MV = 300.0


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
        return self.figures["written_node_v"] > WRITE_LIMIT_V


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


# the bit-cell study

CELL_SUBCKT = "ugram_sram_cell"
RAW = "bench.raw"
SIZE_ROLES = {"w_load": "load", "w_access": "access", "w_driver": "driver"}

# the study's corner, which the report states
VDD = 1.8
TEMP = 25.0


WEAK_DRIVER = 0.6
STRONG_LOAD = 6.0

# libs.tech/combined bins nfet_01v8 only from W 0.42, so its write fault uses 0.42 in place of 0.36
NARROW_ACCESS = {"combined": 0.42, "ngspice": 0.36}

STUDY = ("nominal", "weak_driver", "write_fault", "strong_load", "narrow_access")
SAVED = ("nominal", "weak_driver", "write_fault")
SAVED_MODEL_SET = "combined"
ALONE = ("strong_load", "narrow_access")

# the notes' fault figures by run: figure, value and section
NOTES_FAULTS = {"weak_driver": ("read_disturb_mv", 351.0, "L6"), "write_fault": ("written_node_v", 0.075, "L7")}

PLOTTED = {"v(bl)": "BL", "v(blb)": "BLB", "v(wl)": "WL", "v(xcell.q)": "Q", "v(xcell.qb)": "QB"}


def study_runs() -> list[tuple[Variant, bool]]:
    """Every run of the study on both model sets, and whether it keeps its waveforms."""
    runs = []
    for model_set in MODEL_SETS:
        narrow = NARROW_ACCESS[model_set]
        sizes = {
            "nominal": {},
            "weak_driver": {"w_driver": WEAK_DRIVER},
            "write_fault": {"w_load": STRONG_LOAD, "w_access": narrow},
            "strong_load": {"w_load": STRONG_LOAD},
            "narrow_access": {"w_access": narrow},
        }
        for name in STUDY:
            save = model_set == SAVED_MODEL_SET and name in SAVED
            runs.append((Variant(name, model_set, sizes[name]), save))
    return runs


def run_folder(folder: Path, variant: Variant) -> Path:
    return Path(folder) / variant.model_set / variant.name


def run_study(kit: Kit, folder: Path, worker_count: int | None = None) -> list[Outcome]:
    """Runs the study on a pool of workers, one ngspice run each, and returns the outcomes in study order."""
    runs = study_runs()
    count = min(worker_count or ngspice.workers(), len(runs))
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(run_bench, variant, kit, run_folder(folder, variant), VDD, TEMP, save)
                   for variant, save in runs]
    outcomes = []
    errors = []
    for (variant, _), future in zip(runs, futures):
        try:
            outcomes.append(future.result())
        except StudyError as error:
            errors.append(f"{variant.model_set} {variant.name}: {error}")
    if errors:
        raise StudyError(f"{len(errors)} of {len(runs)} bit-cell runs failed:\n" + "\n".join(errors))
    return outcomes


# waveforms and plots

def read_waveforms(path: Path) -> dict:
    """Time and the plotted vectors of a bench raw file; a missing file or vector is an error."""
    import numpy as np
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no raw file at {path}")

    # spicelib raises assorted exception types on a damaged file, so every one of them becomes a StudyError
    try:
        raw = RawRead(path, verbose=False)
        names = raw.get_trace_names()
    except Exception as error:
        raise StudyError(f"cannot read raw file {path}: {error}") from error
    if not names:
        raise StudyError(f"raw file {path} holds no plot")
    missing = [name for name in ("time", *PLOTTED) if name not in names]
    if missing:
        raise StudyError(f"raw file {path} lacks {', '.join(missing)}; it holds {', '.join(names)}")

    waves = {}
    for name in ("time", *PLOTTED):
        try:
            values = np.asarray(raw.get_trace(name).get_wave(0), dtype=float)
        except Exception as error:
            raise StudyError(f"cannot read {name} from raw file {path}: {error}") from error
        if values.ndim != 1 or len(values) < 2:
            raise StudyError(f"raw file {path}: {name} holds {values.size} points")
        if not np.all(np.isfinite(values)):
            raise StudyError(f"raw file {path}: {name} holds a value that is not finite")
        waves[name] = values
    if len({len(values) for values in waves.values()}) != 1:
        raise StudyError(f"raw file {path}: its vectors differ in length")
    return waves


def plot_waveforms(raw: Path, out: Path, title: str) -> Path:
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    waves = read_waveforms(raw)
    time_ns = waves["time"] * 1e9
    chart = Figure(figsize=(8, 5.5))
    FigureCanvasAgg(chart)
    bit_lines, nodes = chart.subplots(2, 1, sharex=True)

    # bit lines and word line
    for name in ("v(bl)", "v(blb)", "v(wl)"):
        bit_lines.plot(time_ns, waves[name], label=PLOTTED[name], linewidth=1)
    bit_lines.set_ylabel("V")
    bit_lines.legend(loc="lower left", fontsize=8)
    bit_lines.set_title(title)

    # internal nodes
    for name in ("v(xcell.q)", "v(xcell.qb)"):
        nodes.plot(time_ns, waves[name], label=PLOTTED[name], linewidth=1)
    nodes.axhline(DISTURB_LIMIT_MV / 1e3, color="0.5", linestyle="--", linewidth=0.8,
                  label=f"{DISTURB_LIMIT_MV:g} mV")
    nodes.set_xlabel("time (ns)")
    nodes.set_ylabel("V")
    nodes.legend(loc="center left", fontsize=8)

    chart.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    chart.savefig(out, dpi=100)
    return out


def write_end_node(waves: dict, node: str = "v(xcell.q)") -> float:
    """A node's voltage at the last time point before the word line's first fall, with the word line in full."""
    wl = waves["v(wl)"]
    if float(wl.max()) <= float(wl[0]):
        raise StudyError("the word line never rises")

    # the node follows the word line's ramp at once, so the point is taken within 1% of the full level
    above = wl >= 0.99 * float(wl.max())
    first = int(above.argmax())
    falls = (~above[first:]).nonzero()[0]
    if not len(falls):
        raise StudyError("the word line never falls after its first rise")
    return float(waves[node][first + int(falls[0]) - 1])


def write_fault_end_q(outcomes: list[Outcome]) -> float:
    outcome = _by_run(outcomes)[(SAVED_MODEL_SET, "write_fault")]
    return write_end_node(read_waveforms(outcome.folder / RAW))


def plot_name(variant: Variant) -> str:
    return f"{variant.model_set}_{variant.name}.png"


def plot_study(outcomes: list[Outcome], folder: Path) -> dict[tuple[str, str], Path]:
    """One plot of every run that keeps its waveforms, by model set and run name."""
    by_run = _by_run(outcomes)
    plots = {}
    for variant, save in study_runs():
        if not save:
            continue
        outcome = by_run[(variant.model_set, variant.name)]
        title = f"bitslice, {label(outcome.variant)}, libs.tech/{variant.model_set}"
        plots[(variant.model_set, variant.name)] = plot_waveforms(outcome.folder / RAW,
                                                                  Path(folder) / plot_name(variant), title)
    return plots


# report

def cell_sizes() -> dict[str, float]:
    """The nominal widths, read from the parameters of the cell subcircuit."""
    path = DECKS / CELLS
    found = [line for line in _read(path).splitlines() if line.split()[:2] == [".subckt", CELL_SUBCKT]]
    if len(found) != 1:
        raise StudyError(f"{path} must define {CELL_SUBCKT} exactly once")
    parameters = dict(re.findall(r"(\w+)=(\S+)", found[0]))
    sizes = {}
    for name in (*SIZES, "length"):
        try:
            sizes[name] = float(parameters[name])
        except KeyError:
            raise StudyError(f"{path}: {CELL_SUBCKT} has no default for {name}") from None
        except ValueError:
            raise StudyError(f"{path}: {CELL_SUBCKT} default {name}={parameters[name]} is not a number") from None
    return sizes


def parse_ngspice_version(text: str) -> str:
    match = re.search(r"\bngspice-(\d+(?:\.\d+)*)\b", text)
    if match is None:
        raise StudyError("no version in the output of ngspice -v")
    return f"ngspice-{match.group(1)}"


def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    completed = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               errors="replace")
    if completed.returncode != 0:
        raise StudyError(f"ngspice -v exited with {completed.returncode}")
    return parse_ngspice_version(completed.stdout)


def _width(value: float) -> str:
    text = f"{value:g}"
    return text if "." in text or "e" in text else f"{text}.0"


def label(variant: Variant) -> str:
    if not variant.sizes:
        return "nominal"
    parts = [f"{SIZE_ROLES[name]} W {_width(variant.sizes[name])}" for name in SIZES if name in variant.sizes]
    text = " with ".join(parts)
    return f"{text} alone" if variant.name in ALONE else text


def _by_run(outcomes: list[Outcome]) -> dict[tuple[str, str], Outcome]:
    by_run: dict[tuple[str, str], Outcome] = {}
    for outcome in outcomes:
        key = (outcome.variant.model_set, outcome.variant.name)
        if key in by_run:
            raise StudyError(f"run {key[1]} on {key[0]} is given twice")
        by_run[key] = outcome
    expected = [(variant.model_set, variant.name) for variant, _ in study_runs()]
    missing = [f"{name} on {model_set}" for model_set, name in expected if (model_set, name) not in by_run]
    if missing:
        raise StudyError(f"the study lacks {', '.join(missing)}")
    unknown = [f"{name} on {model_set}" for model_set, name in sorted(set(by_run) - set(expected))]
    if unknown:
        raise StudyError(f"runs outside the study: {', '.join(unknown)}")
    for key, outcome in by_run.items():
        missing_figures = [name for name in FIGURES if name not in outcome.figures]
        if missing_figures:
            raise StudyError(f"run {key[1]} on {key[0]} has no {', '.join(missing_figures)}")
    return by_run


def _listed(items: list[str]) -> str:
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def _sets(model_sets: list[str]) -> str:
    return _listed([f"libs.tech/{model_set}" for model_set in model_sets])


def write_statement(outcomes: list[Outcome], model_set: str) -> str:
    """Which runs of one model set write, in a sentence."""
    runs = [outcome for outcome in outcomes if outcome.variant.model_set == model_set]
    if not runs:
        raise StudyError(f"no run on {model_set}")
    taken = [label(outcome.variant) for outcome in runs if outcome.written]
    missed = [label(outcome.variant) for outcome in runs if not outcome.written]
    if not missed:
        return f"On libs.tech/{model_set} every run writes."
    if not taken:
        return f"On libs.tech/{model_set} no run writes."
    return (f"On libs.tech/{model_set} the write is taken in these runs: {_listed(taken)}. "
            f"It is not taken in these: {_listed(missed)}.")


def alone_statement(by_run: dict[tuple[str, str], Outcome], model_set: str) -> str:
    """The runs with one change of the write pair, set against the notes."""
    runs = [by_run[(model_set, name)] for name in ALONE]
    failing = [label(outcome.variant) for outcome in runs if not outcome.written]
    if not failing:
        return "Both runs with one change write, as the notes state."
    if len(failing) == 1:
        return f"The run with {failing[0]} does not write, which differs from the notes."
    return "Neither run with one change writes, which differs from the notes."


def _figure(name: str, value: float) -> str:
    decimals = {"read_time_ns": 3, "read_disturb_mv": 1, "written_node_v": 3}[name]
    # adding zero turns a rounded -0.0 into 0.0
    return f"{round(value, decimals) + 0.0:.{decimals}f}"


def _nominal_section(by_run: dict[tuple[str, str], Outcome]) -> list[str]:
    combined = by_run[("combined", "nominal")]
    ngspice = by_run[("ngspice", "nominal")]
    rows = []
    for name, title in (("read_time_ns", "read time (ns)"), ("read_disturb_mv", "read disturb (mV)")):
        ours = combined.figures[name]
        notes = NOTES[name]
        rows.append([title, _figure(name, ours), _figure(name, ngspice.figures[name]), f"{notes:g}",
                     f"{(ours - notes) / notes * 100:+.1f}%"])
    text = (f"The nominal cell reads in {_figure('read_time_ns', combined.figures['read_time_ns'])} ns on "
            f"libs.tech/combined, and its low node rises to "
            f"{_figure('read_disturb_mv', combined.figures['read_disturb_mv'])} mV during the read. The reference "
            f"notes give {NOTES['read_time_ns']:g} ns and {NOTES['read_disturb_mv']:g} mV in section L5. The last "
            "column gives the difference of libs.tech/combined from the notes.")
    return ["## Nominal cell", "", text, "",
            *_table(["figure", "libs.tech/combined", "libs.tech/ngspice", "reference notes (L5)",
                     "combined against the notes"], rows), ""]


def _runs_section(by_run: dict[tuple[str, str], Outcome], nominal: dict[str, float]) -> list[str]:
    rows = []
    for variant, _ in study_runs():
        outcome = by_run[(variant.model_set, variant.name)]
        widths = {name: outcome.variant.sizes.get(name, nominal[name]) for name in SIZES}
        rows.append([f"libs.tech/{variant.model_set}", label(outcome.variant),
                     *[_width(widths[name]) for name in ("w_load", "w_access", "w_driver")],
                     _figure("read_time_ns", outcome.figures["read_time_ns"]),
                     _figure("read_disturb_mv", outcome.figures["read_disturb_mv"]),
                     _figure("written_node_v", outcome.figures["written_node_v"]),
                     "yes" if outcome.written else "no"])
    text = (f"A write is taken when Q, read after the word line has fallen at the end of the write, is above "
            f"{WRITE_LIMIT_V:g} V. The read-disturb limit is {DISTURB_LIMIT_MV:g} mV. Widths are in um.")
    return ["## Every run", "", text, "",
            *_table(["model set", "run", "load W", "access W", "driver W", "read time (ns)",
                     "read disturb (mV)", "written node (V)", "written"], rows), ""]


def _faults_section(by_run: dict[tuple[str, str], Outcome], write_end_q_v: float) -> list[str]:
    runs = {"weak_driver": f"driver W {_width(WEAK_DRIVER)}",
            "write_fault": f"load W {_width(STRONG_LOAD)} with narrow access"}
    titles = {"read_disturb_mv": "read disturb (mV)", "written_node_v": "written node (V)"}
    rows = []
    for name, (figure, value, section) in NOTES_FAULTS.items():
        rows.append([runs[name], titles[figure], *[_figure(figure, by_run[(model_set, name)].figures[figure])
                                                   for model_set in MODEL_SETS], f"{value:g} ({section})"])

    above = [model_set for model_set in MODEL_SETS
             if by_run[(model_set, "weak_driver")].figures["read_disturb_mv"] > DISTURB_LIMIT_MV]
    below = [model_set for model_set in MODEL_SETS if model_set not in above]
    disturb = f"With the driver at W {_width(WEAK_DRIVER)}, the read disturb "
    if not below:
        disturb += f"exceeds the {DISTURB_LIMIT_MV:g} mV limit on both model sets, as in the notes."
    elif not above:
        disturb += f"stays within the {DISTURB_LIMIT_MV:g} mV limit on both model sets, unlike the notes."
    else:
        disturb += (f"exceeds the {DISTURB_LIMIT_MV:g} mV limit on {_sets(above)} and stays within it on "
                    f"{_sets(below)}.")

    written = [model_set for model_set in MODEL_SETS if by_run[(model_set, "write_fault")].written]
    held = [model_set for model_set in MODEL_SETS if model_set not in written]
    fault = f"With the load at W {_width(STRONG_LOAD)} and the narrow access device, the write "
    if not written:
        fault += "is not taken on either model set, as in the notes."
    elif not held:
        fault += "is still taken on both model sets, unlike the notes."
    else:
        fault += f"is not taken on {_sets(held)} and is still taken on {_sets(written)}."
    fault += (" A write that is not taken leaves Q at ground by the time the bench reads it. Just before the word "
              f"line falls at the end of the write, Q of the libs.tech/{SAVED_MODEL_SET} run is at "
              f"{write_end_q_v * 1e3:.1f} mV (read from its raw file), against the notes' "
              f"{NOTES_FAULTS['write_fault'][1]:g} V.")

    intro = (f"Each fault run breaks one stability condition of the cell. The access width of the write fault is "
             f"{_width(NARROW_ACCESS['combined'])} on libs.tech/combined, because its smallest nfet_01v8 bin "
             f"starts there, and the notes' {_width(NARROW_ACCESS['ngspice'])} on libs.tech/ngspice.")
    return ["## Faults", "", intro, "",
            *_table(["run", "figure", *[f"libs.tech/{model_set}" for model_set in MODEL_SETS],
                     "reference notes"], rows), "", disturb, "", fault, ""]


def _write_section(outcomes: list[Outcome], by_run: dict[tuple[str, str], Outcome]) -> list[str]:
    intro = ("The reference notes state in section L7 that growing the load alone or narrowing the access device "
             "alone still writes, and that both must change before the write fails.")
    lines = ["## Which runs write", "", intro, ""]
    for model_set in MODEL_SETS:
        lines += [f"{write_statement(outcomes, model_set)} {alone_statement(by_run, model_set)}", ""]
    return lines


def _plots_section(plots: dict[tuple[str, str], Path], by_run: dict[tuple[str, str], Outcome]) -> list[str]:
    rows = [[f"libs.tech/{model_set}", label(by_run[(model_set, name)].variant), str(path)]
            for (model_set, name), path in plots.items()]
    text = ("Each plot shows BL, BLB and WL above the internal nodes Q and QB against time in ns, read from the "
            "run's raw file. The plots lie in build/ and are not committed.")
    return ["## Waveforms", "", text, "", *_table(["model set", "run", "plot"], rows), ""]


def _table(header: list[str], rows: list[list]) -> list[str]:
    def row(cells: list) -> str:
        return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |"

    return [row(header), "| " + " | ".join("---" for _ in header) + " |", *[row(cells) for cells in rows]]


def bitcell_report(outcomes: list[Outcome], plots: dict[tuple[str, str], Path], write_end_q_v: float, kit: Kit,
                   version: str, runs: Path, command: str = "make lib") -> str:
    """The bit-cell report in Markdown; it holds no date, so the same results give the same text.

    write_end_q_v is Q of the saved write-fault run just before the word line falls at the end of the write.
    """
    if not math.isfinite(write_end_q_v):
        raise StudyError(f"Q at the end of the write phase is {write_end_q_v}")
    by_run = _by_run(outcomes)
    nominal = cell_sizes()
    models = _listed([f"{kit.models_lib(model_set)}" for model_set in MODEL_SETS])
    lines = [
        "# ugram bit-cell study", "",
        f"The bit-cell bench {Path(BENCH).stem} ({DECKS.name}/{BENCH}) writes a 1 over a stored 0 in the "
        f"project's 6T cell ({DECKS.name}/{CELLS}), precharges both bit lines and reads the cell, with 1 pF on "
        f"each bit line. The nominal cell has load W {_width(nominal['w_load'])}, access W "
        f"{_width(nominal['w_access'])} and driver W {_width(nominal['w_driver'])}, all L "
        f"{_width(nominal['length'])}. Read time runs from the word line's 50% point in the read phase to 200 mV "
        "of bit-line separation, and read disturb is the highest voltage of the low internal node during the "
        "read.", "",
        f"Every run used the tt section of {models}, at {VDD:g} V and {TEMP:g} C in {version}. libs.tech/combined "
        "holds the project's models, and libs.tech/ngspice is a second model set for comparison only. The runs "
        f"were kept in {runs}. The report was written by `{command}`.", "",
    ]
    lines += _nominal_section(by_run)
    lines += _runs_section(by_run, nominal)
    lines += _write_section(outcomes, by_run)
    lines += _faults_section(by_run, write_end_q_v)
    lines += _plots_section(plots, by_run)
    return "\n".join(lines).rstrip("\n") + "\n"


def write_bitcell_report(out: Path, text: str) -> None:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
