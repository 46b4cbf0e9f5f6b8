"""The one-load control loop.

A job is one deck template and the list of its points. The points are dealt
out to one ngspice process per worker, and each process reads the netlist and
the models once and runs its points from a `.control` block that changes only
sources and capacitors with `alter`.

A worker folder that ran to the end keeps a record of its deck and of the files
that the deck includes; a job that deals the same deck to that folder again,
on unchanged inputs, reads the finished output instead of simulating, so that
a run that was stopped goes on from its last finished worker.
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

# a worker folder that ran to the end records its deck and inputs here, so that a job run again with the
# same deck and inputs reads the finished output instead of simulating again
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


_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+[\"']?([^\s\"']+)", re.I | re.M)


def fingerprint(text: str, folder: Path) -> dict:
    """The deck's sha256 and that of each file it includes (one level), by path.

    A missing include gives None, so that a deck whose input is gone is never taken as finished.
    """
    inputs = {}
    for name in _INCLUDE.findall(text):
        path = Path(name) if Path(name).is_absolute() else folder / name
        inputs[name] = _digest(path) if path.is_file() else None
    return {"deck": hashlib.sha256(text.encode()).hexdigest(), "inputs": inputs}


def finished(job: Job, folder: Path, text: str, count: int) -> list[dict[str, float]] | None:
    """The results of a worker folder that already ran this deck on the same inputs to the end, or None."""
    try:
        record = json.loads((folder / FINISHED).read_text())
        output = (folder / "ngspice.out").read_text()
    except (OSError, ValueError):
        return None
    if not isinstance(record, dict) or record.get("returncode") != 0:
        return None
    current = fingerprint(text, folder)
    if None in current["inputs"].values() or {key: record.get(key) for key in current} != current:
        return None
    try:
        return measure.parse(output, [job.measures] * count, job=f"{job.name} in {folder}")
    except measure.MeasureError:
        return None


def reused(spent: dict) -> str:
    """A clause for a note of spent runs: how many worker outputs were read back from finished folders."""
    count = spent.get("reused", 0)
    if not count:
        return ""
    return f", {count} worker {'output' if count == 1 else 'outputs'} read back from finished runs of the same deck"


def _run_chunk(job: Job, folder: Path, points: list[dict]) -> list[dict[str, float]]:
    text = render(job, points)
    reused = finished(job, folder, text, len(points))
    if reused is not None:
        with job.lock:
            job.reused += 1
        return reused
    with job.lock:
        job.runs += 1
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "deck.sp"
    deck.write_text(text)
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
    record = dict(fingerprint(text, folder), returncode=completed.returncode)
    (folder / FINISHED).write_text(json.dumps(record, indent=1) + "\n")
    return results


def _run_worker(job: Job, folder: Path, points: list[dict], indices: list[int]) -> list[dict[str, float]]:
    points = [dict(point) for point in points]
    attempts = [0] * len(points)
    while True:
        try:
            return _run_chunk(job, folder, points)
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
    workers_done = points_done = 0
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
    chunks = deal(job.points, count)
    folders = [base / f"w{worker}" for worker in range(count)]
    job.folders = folders
    results: list[dict[str, float] | None] = [None] * len(job.points)
    progress = progress_enabled()
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [
            pool.submit(_run_worker, job, folder, [job.points[i] for i in chunk], chunk)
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
