"""The one-load control loop.

A job is one deck template and the list of its points. The points are dealt
out to one ngspice process per worker, and each process reads the netlist and
the models once and runs its points from a `.control` block that changes only
sources and capacitors with `alter`.

A job keeps the measures of every point that a worker ran to the end in
finished.json in its run folder, under a key made of the deck's text before the
points, the point's own lines and the contents of each file the deck includes.
A job run again reads back every point whose key it finds there and simulates
only the rest, so that a run that was stopped goes on from its last finished
worker, whatever the number of workers.
"""

from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from ugram import measure

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
RUNS = ROOT / "build" / "run"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

# newton iteration limits per operating point and per time point
ITERATIONS = {"itl1": 500, "itl2": 200, "itl4": 100}

# a point may take this many accepted time points per tmax of run length
STEPS_PER_TMAX = 8
STEPS_FLOOR = 20000

RETRIES = 2

# the measures of a job's finished points, in the job's run folder
FINISHED = "finished.json"

# a job prints progress at most this often, and once more at its end if it took longer
PROGRESS_INTERVAL = 10.0

# counts over every job of this process, for the report
TOTALS = {"jobs": 0, "points": 0, "runs": 0, "retries": 0, "reused": 0}
_totals_lock = threading.Lock()


class SimulationError(Exception):
    def __init__(self, job: str, point: int | None, message: str, parameters: dict | None = None):
        where = f"job {job}" + (f", point {point}" if point is not None else "")
        if parameters:
            shown = ", ".join(f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"
                              for key, value in parameters.items() if not isinstance(value, (list, dict)))
            where += f" ({shown})"
        super().__init__(f"{where}: {message}")
        self.job = job
        self.point = point


@dataclass
class Job:
    name: str
    deck: str
    context: dict
    points: list[dict]
    measures: list[str]
    retries: int = 0
    runs: int = 0
    reused: int = 0
    folders: list[Path] = field(default_factory=list)
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)


def workers() -> int:
    """One worker per core, or UGRAM_WORKERS where it is set."""
    value = os.environ.get("UGRAM_WORKERS")
    if value:
        count = int(value)
        if count < 1:
            raise ValueError(f"UGRAM_WORKERS must be at least 1, not {value}")
        return count
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0)) or 1
    return os.cpu_count() or 1


def progress_enabled() -> bool:
    """Progress lines go to stderr unless UGRAM_PROGRESS is 0."""
    value = os.environ.get("UGRAM_PROGRESS", "1")
    if value not in ("0", "1"):
        raise ValueError(f"UGRAM_PROGRESS must be 0 or 1, not {value}")
    return value == "1"


def number(value: float) -> str:
    if isinstance(value, jinja2.Undefined):
        # raises the undefined error, which names the variable
        str(value)
    return f"{value:.9e}"


_environment = None


def environment() -> jinja2.Environment:
    global _environment
    if _environment is None:
        _environment = jinja2.Environment(
            loader=jinja2.FileSystemLoader(str(DECKS)),
            undefined=jinja2.StrictUndefined,
            keep_trailing_newline=True,
            trim_blocks=True,
            lstrip_blocks=True,
        )
        _environment.filters["n"] = number
    return _environment


def step_limit(point: dict) -> int:
    return int(math.ceil(STEPS_PER_TMAX * point["tstop"] / point["tmax"])) + STEPS_FLOOR


def render(job: Job, points: list[dict]) -> str:
    for index, point in enumerate(points):
        for key in ("tmax", "tstop"):
            value = point.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                    or value <= 0:
                raise SimulationError(job.name, index, f"every point needs a finite positive {key}, not {value!r}")
    # a measure at the stop time itself can fall just outside the last time point
    prepared = [dict(point, steps=step_limit(point), t_last=point["tstop"] - point["tmax"] / 2) for point in points]
    template = environment().get_template(job.deck)
    return template.render(job.context, points=prepared, iterations=ITERATIONS)


_digests: dict[tuple[str, int, int], str] = {}
_digests_lock = threading.Lock()


def _digest(path: Path) -> str:
    """sha256 of a file, kept per process for as long as its size and time stamp stay the same."""
    status = path.stat()
    key = (str(path), status.st_mtime_ns, status.st_size)
    with _digests_lock:
        if key not in _digests:
            _digests[key] = hashlib.sha256(path.read_bytes()).hexdigest()
        return _digests[key]


INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+[\"']?([^\s\"']+)", re.I | re.M)
POINT = re.compile(r'^echo "ugram point (\d+) begin"\n(.*?)^echo "ugram point \1 end"$', re.M | re.S)


def point_keys(text: str, folder: Path) -> list[str | None]:
    """The key of each point of a rendered deck, in order.

    A key is the sha256 of the text before the first point, the point's own lines and the sha256 of each
    file that the deck includes (one level down). The points of a deck whose include is missing get None,
    so that they are never read back.
    """
    blocks = list(POINT.finditer(text))
    if not blocks:
        return []
    head = text[:blocks[0].start()]
    inputs = []
    for name in INCLUDE.findall(head):
        path = Path(name) if Path(name).is_absolute() else Path(folder) / name
        if not path.is_file():
            return [None] * len(blocks)
        inputs.append([name, _digest(path)])
    return [hashlib.sha256(json.dumps([head, block[2], inputs]).encode()).hexdigest() for block in blocks]


def load_finished(base: Path) -> dict[str, dict[str, float]]:
    """The finished points of a job's run folder; a missing or garbled file holds none."""
    try:
        found = json.loads((Path(base) / FINISHED).read_text())
    except (OSError, ValueError):
        return {}
    if not isinstance(found, dict):
        return {}
    return {key: values for key, values in found.items()
            if isinstance(values, dict) and all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                                for value in values.values())}


def record_finished(base: Path, found: dict[str, dict[str, float]]) -> None:
    """Adds points to a job's finished.json, written whole to a temporary file and renamed."""
    path = Path(base) / FINISHED
    merged = {**load_finished(base), **found}
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(merged, indent=0, sort_keys=True) + "\n")
    temporary.replace(path)


def reused(spent: dict) -> str:
    """A clause for a note of spent runs: how many points were read back from finished runs."""
    count = spent.get("reused", 0)
    if not count:
        return ""
    return f", {count} {'point' if count == 1 else 'points'} read back from finished runs of the same deck"


def _run_chunk(job: Job, folder: Path, points: list[dict]) -> list[dict[str, float]]:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "deck.sp"
    deck.write_text(render(job, points))
    if shutil.which("ngspice") is None:
        raise SimulationError(job.name, None, "ngspice is not on PATH")
    # line buffering keeps ngspice's messages on stderr in order with the point markers
    try:
        completed = subprocess.run(
            ["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
        )
    except FileNotFoundError as error:
        raise SimulationError(job.name, None, f"cannot start ngspice: {error}") from error
    (folder / "ngspice.out").write_text(completed.stdout)
    results = measure.parse(completed.stdout, [job.measures] * len(points), job=f"{job.name} in {folder}")
    if completed.returncode != 0:
        tail = "\n".join(completed.stdout.splitlines()[-5:])
        raise SimulationError(job.name, None, f"ngspice exited with {completed.returncode} in {folder}:\n{tail}")
    return results


def _run_worker(job: Job, folder: Path, points: list[dict], indices: list[int],
                keys: list[str | None]) -> list[dict[str, float]]:
    points = [dict(point) for point in points]
    attempts = [0] * len(points)
    while True:
        with job.lock:
            job.runs += 1
        try:
            results = _run_chunk(job, folder, points)
            # under the keys of the points as the job asked for them, before any retry at half the step
            with job.lock:
                record_finished(folder.parent, {key: values for key, values in zip(keys, results) if key is not None})
            return results
        except measure.TimestepTooSmall as error:
            local = error.point
            if local is None or attempts[local] >= RETRIES:
                raise SimulationError(job.name, indices[local] if local is not None else None,
                                      f"timestep too small after {RETRIES} retries at half the step",
                                      points[local] if local is not None else None) from error
            attempts[local] += 1
            with job.lock:
                job.retries += 1
            points[local]["tmax"] = points[local]["tmax"] / 2
        except measure.StepLimit as error:
            local = error.point
            raise SimulationError(job.name, indices[local] if local is not None else None,
                                  f"step count limit reached: {error}",
                                  points[local] if local is not None else None) from error
        except measure.MeasureError as error:
            local = error.point
            raise SimulationError(job.name, indices[local] if local is not None else None, str(error),
                                  points[local] if local is not None else None) from error


def _report_progress(job: Job, futures: list, chunks: list[list[int]]) -> None:
    """One line on stderr as workers finish, at most every PROGRESS_INTERVAL, and at the end of a long job."""
    start = time.monotonic()
    shown = start
    workers_done = 0
    points_done = job.reused
    sizes = {future: len(chunk) for future, chunk in zip(futures, chunks)}
    for future in as_completed(futures):
        if future.exception() is not None:
            continue
        workers_done += 1
        points_done += sizes[future]
        now = time.monotonic()
        last = workers_done == len(futures)
        if now - shown > PROGRESS_INTERVAL or (last and now - start > PROGRESS_INTERVAL):
            print(f"ugram: job {job.name}: {workers_done} of {len(futures)} workers done, "
                  f"{points_done} of {len(job.points)} points, {now - start:.1f} s", file=sys.stderr, flush=True)
            shown = now


def deal(points: list[dict], count: int) -> list[list[int]]:
    """The point indices of each worker, longest run first to the worker with the fewest steps so far.

    A run's length is taken as its stop time over its step. Each worker keeps its points in job order.
    """
    lengths = [point["tstop"] / point["tmax"] for point in points]
    loads = [0.0] * count
    chunks: list[list[int]] = [[] for _ in range(count)]
    for index in sorted(range(len(points)), key=lambda i: (-lengths[i], i)):
        worker = min(range(count), key=lambda w: (loads[w], w))
        chunks[worker].append(index)
        loads[worker] += lengths[index]
    return [sorted(chunk) for chunk in chunks]


def run(job: Job, worker_count: int | None = None, runs: Path | None = None) -> list[dict[str, float]]:
    """Runs every point of a job and returns the measures of each, in order."""
    if not job.points:
        return []
    count = min(worker_count or workers(), len(job.points))
    base = (runs or RUNS) / job.name
    for index, point in enumerate(job.points):
        for key in ("tmax", "tstop"):
            value = point.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                    or value <= 0:
                raise SimulationError(job.name, index, f"every point needs a finite positive {key}, not {value!r}")
    results: list[dict[str, float] | None] = [None] * len(job.points)
    keys = [point_keys(render(job, [point]), base / "w0")[0] for point in job.points]
    known = load_finished(base)
    todo = []
    for index, key in enumerate(keys):
        if key is not None and key in known:
            results[index] = dict(known[key])
        else:
            todo.append(index)
    job.reused = len(job.points) - len(todo)
    count = min(count, len(todo))
    chunks = [[todo[i] for i in chunk] for chunk in deal([job.points[i] for i in todo], count)] if todo else []
    folders = [base / f"w{worker}" for worker in range(count)]
    job.folders = folders
    progress = progress_enabled()
    with ThreadPoolExecutor(max_workers=max(count, 1)) as pool:
        futures = [
            pool.submit(_run_worker, job, folder, [job.points[i] for i in chunk], chunk, [keys[i] for i in chunk])
            for folder, chunk in zip(folders, chunks)
        ]
        if progress:
            _report_progress(job, futures, chunks)

        # errors are raised in worker order
        for future, chunk in zip(futures, chunks):
            for index, values in zip(chunk, future.result()):
                results[index] = values
    with _totals_lock:
        TOTALS["jobs"] += 1
        TOTALS["points"] += len(job.points)
        TOTALS["runs"] += job.runs
        TOTALS["retries"] += job.retries
        TOTALS["reused"] += job.reused
    return results  # type: ignore[return-value]
