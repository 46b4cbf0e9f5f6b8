import json
import math
import os
import re
import sys
from pathlib import Path

import jinja2
import pytest

from ugram import ngspice
from ugram.ngspice import Job, SimulationError

DECKS = Path(__file__).parent / "cases" / "decks"
CONTEXT = {"edge": 1e-9, "rise": 1e-12, "vdd": 1.8, "resistance": 1e3}
MEASURES = ["delay", "settle"]
ALWAYS = 1000

# The fake reads the deck it is given and answers every point with the value
# 1000 K + load in fF, where K is the point's place in that deck. Point 1 of a
# deck gets the trouble of the mode on the first FAILS calls.
FAKE = r'''
import fcntl
import os
import re
import sys
from pathlib import Path

mode = os.environ["FAKE_NGSPICE_MODE"]
fails = int(os.environ["FAKE_NGSPICE_FAILS"])
state = Path(os.environ["FAKE_NGSPICE_STATE"])

# call counter, shared by workers
with open(state / "calls", "a+") as calls:
    fcntl.flock(calls, fcntl.LOCK_EX)
    calls.seek(0)
    call = len(calls.read().split()) + 1
    calls.write(f"{call}\n")
deck = Path(sys.argv[-1]).read_text()
(state / f"deck{call}.sp").write_text(deck)

print("Circuit: * fake ngspice")
blocks = re.finditer(r'^echo "ugram point (\d+) begin"\n(.*?)^echo "ugram point \1 end"$', deck, re.M | re.S)
for block in blocks:
    point, body = int(block[1]), block[2]
    load = float(re.search(r"^alter @c1\[capacitance\] = (\S+)$", body, re.M)[1])
    value = 1000 * point + load / 1e-15
    trouble = point == 1 and call <= fails
    print(f"ugram point {point} begin")
    print("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
    if trouble and mode == "timestep":
        print('doAnalyses: TRAN:  Timestep too small; time = 1.00005e-09, timestep = 1.25e-23: trouble with node "out"')
        print("tran simulation(s) aborted")
    if trouble and mode == "step_limit":
        print("1 : condition met: stop  after 28001")
        print("doAnalyses: pause requested")
        print("tran simulation interrupted")
    if trouble and mode == "garbled":
        print("xyzzy")
    for name in re.findall(r"^meas tran (\w+)", body, re.M):
        if not (trouble and mode == "missing" and name == "settle"):
            print(f"{name:<20}= {value:.6e}")
    print(f"ugram point {point} end")
sys.exit(1 if mode == "exit" else 0)
'''


@pytest.fixture(autouse=True)
def decks(monkeypatch):
    # drop the cached environment, which holds the old folder
    monkeypatch.setattr(ngspice, "DECKS", DECKS)
    monkeypatch.setattr(ngspice, "_environment", None)


@pytest.fixture
def fake(tmp_path, monkeypatch):
    def install(mode: str = "good", fails: int = ALWAYS) -> Path:
        folder = tmp_path / "bin"
        folder.mkdir()
        script = folder / "ngspice"
        script.write_text(f"#!{sys.executable}\n{FAKE}")
        script.chmod(0o755)
        state = tmp_path / "fake"
        state.mkdir()
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
        monkeypatch.setenv("FAKE_NGSPICE_FAILS", str(fails))
        monkeypatch.setenv("FAKE_NGSPICE_STATE", str(state))
        return state
    return install


def rc_job(name: str, femtofarads: list[int], deck: str = "rc.sp.j2", context: dict | None = None) -> Job:
    points = [{"load": value * 1e-15, "tmax": 1e-11, "tstop": 1e-8} for value in femtofarads]
    return Job(name, deck, dict(CONTEXT) if context is None else context, points, MEASURES)


def deck_points(text: str) -> list[tuple[int, float]]:
    """Load in fF and tmax of every point of a rendered deck."""
    loads = re.findall(r"^alter @c1\[capacitance\] = (\S+)$", text, re.M)
    steps = re.findall(r"^tran (\S+) ", text, re.M)
    return [(round(float(load) / 1e-15), float(tmax)) for load, tmax in zip(loads, steps, strict=True)]


def calls(state: Path) -> int:
    return len((state / "calls").read_text().split())


# rendering

@pytest.mark.parametrize("key", ["tmax", "tstop"])
@pytest.mark.parametrize("value", [pytest.param(None, id="missing"), 0.0, -1e-15, math.nan])
def test_render_needs_positive_times(key, value):
    point = {"load": 1e-13, "tmax": 1e-11, "tstop": 1e-8}
    if value is None:
        del point[key]
    else:
        point[key] = value
    job = rc_job("times", [])
    with pytest.raises(SimulationError, match=f"job times, point 1: every point needs a finite positive {key}"):
        ngspice.render(job, [{"load": 1e-13, "tmax": 1e-11, "tstop": 1e-8}, point])


@pytest.mark.parametrize("key", ["tmax", "tstop"])
def test_render_takes_small_positive_times(key):
    point = {"load": 1e-13, "tmax": 1e-11, "tstop": 1e-8, key: 1e-15}
    assert "tran " in ngspice.render(rc_job("times", []), [point])


@pytest.mark.parametrize("key, value", [("tmax", "1e-11"), ("tstop", None), ("tstop", math.inf),
                                        ("tmax", math.inf)])
def test_render_rejects_garbled_times(key, value):
    point = {"load": 1e-13, "tmax": 1e-11, "tstop": 1e-8, key: value}
    with pytest.raises(SimulationError, match=key):
        ngspice.render(rc_job("times", []), [point])


def test_render_adds_last_time_and_step_limit():
    point = {"load": 1e-13, "tmax": 1e-11, "tstop": 1e-8}
    text = ngspice.render(rc_job("render", []), [point])
    assert f"stop after {ngspice.step_limit(point)}\n" in text
    assert "find v(out) at=9.995000000e-09\n" in text
    assert "option itl1=500 itl2=200 itl4=100" in text
    assert "steps" not in point and "t_last" not in point


def test_step_limit_grows_with_run_length():
    assert ngspice.step_limit({"tstop": 4.0, "tmax": 1.0}) == 32 + ngspice.STEPS_FLOOR
    limits = [ngspice.step_limit({"tstop": tstop, "tmax": tmax})
              for tstop, tmax in [(1e-9, 1e-11), (2e-9, 1e-11), (2e-9, 5e-12), (2e-8, 5e-12)]]
    assert limits == sorted(set(limits))
    assert limits[-1] >= ngspice.STEPS_PER_TMAX * 4000 + ngspice.STEPS_FLOOR


@pytest.mark.parametrize("name", [
    "resistance",
    "vdd",
])
def test_unknown_template_variable(name):
    context = {key: value for key, value in CONTEXT.items() if key != name}
    with pytest.raises(jinja2.UndefinedError, match=name):
        ngspice.render(rc_job("strict", [100], context=context), rc_job("strict", [100]).points)


# splitting

def test_points_are_dealt_to_workers_in_order(tmp_path, fake):
    fake()
    femtofarads = [100 * (index + 1) for index in range(7)]
    job = rc_job("split", femtofarads)
    results = ngspice.run(job, 3, runs=tmp_path / "run")

    assert job.folders == [tmp_path / "run" / "split" / f"w{worker}" for worker in range(3)]
    loads = [[load for load, _ in deck_points((folder / "deck.sp").read_text())] for folder in job.folders]
    assert sorted(sum(loads, [])) == femtofarads
    assert all(0 < len(chunk) < 7 for chunk in loads)
    for folder, chunk in zip(job.folders, loads):
        assert (folder / "ngspice.out").read_text().count(" begin\n") == len(chunk)

    assert len(results) == 7
    for load, result in zip(femtofarads, results):
        place, value = divmod(round(result["delay"]), 1000)
        assert value == load
        assert place == next(chunk for chunk in loads if load in chunk).index(load)
        assert result["settle"] == result["delay"]
    assert job.runs == 3 and job.retries == 0


def test_long_points_are_spread_over_the_workers():
    # two long runs and two short ones, in an order that dealing by index would give one worker both long ones
    points = [{"tstop": 100e-9, "tmax": 1e-11}, {"tstop": 10e-9, "tmax": 1e-11},
              {"tstop": 100e-9, "tmax": 1e-11}, {"tstop": 10e-9, "tmax": 1e-11}]
    chunks = ngspice.deal(points, 2)
    assert sorted(map(sorted, chunks)) == [[0, 1], [2, 3]] or sorted(map(sorted, chunks)) == [[0, 3], [1, 2]]
    assert all(len(chunk) == 2 for chunk in chunks)


def test_dealing_keeps_each_workers_points_in_order():
    points = [{"tstop": t * 1e-9, "tmax": 1e-11} for t in (5, 50, 20, 40, 10, 30)]
    chunks = ngspice.deal(points, 3)
    assert sorted(sum(chunks, [])) == list(range(6))
    assert all(chunk == sorted(chunk) for chunk in chunks)
    lengths = [sum(points[i]["tstop"] for i in chunk) for chunk in chunks]
    assert max(lengths) - min(lengths) <= 20e-9


def test_a_point_without_a_step_is_refused(tmp_path):
    job = rc_job("broken", [100, 200])
    job.points[1]["tmax"] = 0.0
    with pytest.raises(ngspice.SimulationError, match="point 1.*tmax"):
        ngspice.run(job, 2, runs=tmp_path / "run")


def test_empty_job_runs_nothing(tmp_path):
    assert ngspice.run(rc_job("empty", []), 3, runs=tmp_path / "run") == []
    assert not (tmp_path / "run").exists()


# retries

@pytest.mark.parametrize("fails", [1, 2])
def test_timestep_stop_is_retried_at_half_the_step(tmp_path, fake, fails):
    state = fake("timestep", fails)
    job = rc_job("retry", [100, 200, 300])
    results = ngspice.run(job, 1, runs=tmp_path / "run")

    assert [round(result["delay"]) for result in results] == [100, 1200, 2300]
    assert job.retries == fails and job.runs == fails + 1 == calls(state)
    decks = [deck_points((state / f"deck{call}.sp").read_text()) for call in range(1, fails + 2)]
    for previous, current in zip(decks, decks[1:]):
        assert current[1][1] == pytest.approx(previous[1][1] / 2, rel=1e-9)
        assert current[0] == decks[0][0] and current[2] == decks[0][2]
    assert job.points[1]["tmax"] == 1e-11


def test_timestep_stop_fails_after_two_retries(tmp_path, fake):
    state = fake("timestep")
    job = rc_job("retry", [100, 200, 300])
    with pytest.raises(SimulationError, match="timestep too small after 2 retries") as caught:
        ngspice.run(job, 1, runs=tmp_path / "run")

    assert caught.value.job == "retry" and caught.value.point == 1
    assert "job retry, point 1 (load=2e-13, tmax=2.5e-12" in str(caught.value)
    assert job.runs == calls(state) == 3 and job.retries == 2


# stops and errors

def test_step_limit_is_not_retried(tmp_path, fake):
    state = fake("step_limit")
    job = rc_job("limit", [100, 200, 300])
    with pytest.raises(SimulationError, match="step count limit reached") as caught:
        ngspice.run(job, 2, runs=tmp_path / "run")

    # point 1 of worker 0 is point 2 of the job
    assert caught.value.point == 2
    assert "load=3e-13" in str(caught.value)
    assert calls(state) == 2 and job.retries == 0


@pytest.mark.parametrize("mode, words", [("garbled", "unparsed line ('xyzzy')"), ("missing", "missing settle")])
def test_bad_point_output(tmp_path, fake, mode, words):
    fake(mode)
    with pytest.raises(SimulationError) as caught:
        ngspice.run(rc_job("output", [100, 200]), 1, runs=tmp_path / "run")
    assert caught.value.point == 1
    assert words in str(caught.value)


def test_nonzero_exit(tmp_path, fake):
    fake("exit")
    job = rc_job("exit", [100, 200])
    with pytest.raises(SimulationError, match="ngspice exited with 1") as caught:
        ngspice.run(job, 1, runs=tmp_path / "run")
    assert caught.value.job == "exit" and caught.value.point is None
    assert "ugram point 1 end" in str(caught.value)


def test_ngspice_missing(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SimulationError, match="job nopath: ngspice is not on PATH"):
        ngspice.run(rc_job("nopath", [100]), 1, runs=tmp_path / "run")


def test_stdbuf_missing(tmp_path, fake, monkeypatch):
    fake()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SimulationError, match="job nostdbuf: cannot start ngspice: .*stdbuf"):
        ngspice.run(rc_job("nostdbuf", [100]), 1, runs=tmp_path / "run")


# progress

def fake_clock(monkeypatch, readings: list[float]) -> list[float]:
    """time.monotonic answering from a list, which is left holding the readings not taken."""
    def monotonic() -> float:
        return readings.pop(0)
    monkeypatch.setattr(ngspice.time, "monotonic", monotonic)
    return readings


def progress_lines(capsys) -> list[str]:
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err.splitlines()


def test_progress_is_off_in_tests(tmp_path, fake, monkeypatch, capsys):
    fake()
    readings = fake_clock(monkeypatch, [0.0, 100.0, 200.0])
    ngspice.run(rc_job("quiet", [100, 200]), 2, runs=tmp_path / "run")
    assert progress_lines(capsys) == []
    assert readings == [0.0, 100.0, 200.0]


def test_progress_of_a_long_job(tmp_path, fake, monkeypatch, capsys):
    fake()
    monkeypatch.setenv("UGRAM_PROGRESS", "1")
    readings = fake_clock(monkeypatch, [0.0, 5.0, 12.0, 15.0])
    ngspice.run(rc_job("long", [100 * (index + 1) for index in range(6)]), 3, runs=tmp_path / "run")
    assert progress_lines(capsys) == [
        "ugram: job long: 2 of 3 workers done, 4 of 6 points, 12.0 s",
        "ugram: job long: 3 of 3 workers done, 6 of 6 points, 15.0 s",
    ]
    assert readings == []


def test_progress_interval(tmp_path, fake, monkeypatch, capsys):
    fake()
    monkeypatch.setenv("UGRAM_PROGRESS", "1")

    # 10.0 s after the last line is not yet past the interval, 10.1 s is
    fake_clock(monkeypatch, [0.0, 10.5, 20.5, 20.6, 21.0])
    ngspice.run(rc_job("interval", [100 * (index + 1) for index in range(8)]), 4, runs=tmp_path / "run")
    assert progress_lines(capsys) == [
        "ugram: job interval: 1 of 4 workers done, 2 of 8 points, 10.5 s",
        "ugram: job interval: 3 of 4 workers done, 6 of 8 points, 20.6 s",
        "ugram: job interval: 4 of 4 workers done, 8 of 8 points, 21.0 s",
    ]


@pytest.mark.parametrize("end, lines", [
    (10.0, []),
    (10.1, ["ugram: job end: 1 of 1 workers done, 2 of 2 points, 10.1 s"]),
])
def test_progress_at_the_end_of_a_job(tmp_path, fake, monkeypatch, capsys, end, lines):
    fake()
    monkeypatch.setenv("UGRAM_PROGRESS", "1")
    fake_clock(monkeypatch, [0.0, end])
    ngspice.run(rc_job("end", [100, 200]), 1, runs=tmp_path / "run")
    assert progress_lines(capsys) == lines


def test_progress_of_a_short_job(tmp_path, fake, monkeypatch, capsys):
    fake()
    monkeypatch.setenv("UGRAM_PROGRESS", "1")
    fake_clock(monkeypatch, [0.0, 3.0, 4.0, 9.9])
    ngspice.run(rc_job("short", [100, 200, 300]), 3, runs=tmp_path / "run")
    assert progress_lines(capsys) == []


def test_progress_leaves_out_a_failed_worker(tmp_path, fake, monkeypatch, capsys):
    fake("step_limit", fails=1)
    monkeypatch.setenv("UGRAM_PROGRESS", "1")
    readings = fake_clock(monkeypatch, [0.0, 11.0, 50.0])
    with pytest.raises(SimulationError, match="step count limit reached"):
        ngspice.run(rc_job("failed", [100, 200, 300, 400]), 2, runs=tmp_path / "run")
    assert progress_lines(capsys) == ["ugram: job failed: 1 of 2 workers done, 2 of 4 points, 11.0 s"]
    assert readings == [50.0]


@pytest.mark.parametrize("value", ["", "2", "yes"])
def test_progress_setting_garbled(tmp_path, fake, monkeypatch, value):
    fake()
    monkeypatch.setenv("UGRAM_PROGRESS", value)
    with pytest.raises(ValueError, match="UGRAM_PROGRESS must be 0 or 1"):
        ngspice.run(rc_job("garbled", [100]), 1, runs=tmp_path / "run")


# real ngspice

@pytest.mark.sim
@pytest.mark.parametrize("femtofarads", [[1000, 2000], [2000, 1000]])
def test_rc_delay(tmp_path, femtofarads):
    results = ngspice.run(rc_job("rc", femtofarads), 1, runs=tmp_path / "run")

    # hand value R C ln 2, since the 1 ps edge is short against R C
    for load, result in zip(femtofarads, results):
        assert result["delay"] == pytest.approx(CONTEXT["resistance"] * load * 1e-15 * math.log(2), rel=0.01)
    assert (results[0]["delay"] < results[1]["delay"]) == (femtofarads[0] < femtofarads[1])


@pytest.mark.sim
@pytest.mark.parametrize("deck, words", [
    ("missing_include.sp.j2", "Could not find include file missing.spice"),
    ("unknown_element.sp.j2", "unknown subckt: xload out 0 nocell"),
])
def test_garbled_netlist(tmp_path, deck, words):
    with pytest.raises(SimulationError) as caught:
        ngspice.run(rc_job("garbled", [1000, 2000], deck=deck), 1, runs=tmp_path / "run")

    assert caught.value.job == "garbled"
    assert str(caught.value).startswith("job garbled")
    assert words in str(caught.value)
    folder = tmp_path / "run" / "garbled" / "w0"
    assert (folder / "deck.sp").is_file()
    assert words in (folder / "ngspice.out").read_text()


# finished points

def include_job(name: str, femtofarads: list[int], part: Path) -> Job:
    job = rc_job(name, femtofarads, deck="rc_include.sp.j2")
    job.context["part"] = str(part)
    return job


def test_finished_points_are_read_back(tmp_path, fake):
    state = fake()
    first = rc_job("again", [100, 200, 300])
    results = ngspice.run(first, 2, runs=tmp_path / "run")
    second = rc_job("again", [100, 200, 300])
    assert ngspice.run(second, 2, runs=tmp_path / "run") == results
    assert calls(state) == 2 and first.runs == 2 and first.reused == 0
    assert second.runs == 0 and second.reused == 3


def test_only_the_new_points_run(tmp_path, fake):
    state = fake()
    ngspice.run(rc_job("again", [100, 200, 300]), 2, runs=tmp_path / "run")
    job = rc_job("again", [300, 400, 100])
    results = ngspice.run(job, 2, runs=tmp_path / "run")
    # the fake answers 1000 times the place in its deck plus the load: 400 fF runs alone, at place 0
    assert [round(result["delay"]) % 1000 for result in results] == [300, 400, 100]
    assert round(results[1]["delay"]) == 400
    assert job.runs == 1 and job.reused == 2 and calls(state) == 3
    assert deck_points((state / "deck3.sp").read_text()) == [(400, 1e-11)]


def test_points_are_read_back_under_another_worker_count(tmp_path, fake):
    state = fake()
    first = ngspice.run(rc_job("again", [100, 200, 300, 400]), 3, runs=tmp_path / "run")
    job = rc_job("again", [100, 200, 300, 400])
    assert ngspice.run(job, 1, runs=tmp_path / "run") == first
    assert job.runs == 0 and job.reused == 4 and calls(state) == 3


def test_a_retried_point_is_kept_under_the_point_asked_for(tmp_path, fake):
    state = fake("timestep", 1)
    first = ngspice.run(rc_job("retry", [100, 200, 300]), 1, runs=tmp_path / "run")
    job = rc_job("retry", [100, 200, 300])
    assert ngspice.run(job, 1, runs=tmp_path / "run") == first
    assert job.reused == 3 and calls(state) == 2


def test_a_changed_include_runs_again(tmp_path, fake):
    state = fake()
    part = tmp_path / "part.sp"
    part.write_text("* part one\n")
    ngspice.run(include_job("part", [100], part), 1, runs=tmp_path / "run")
    same = include_job("part", [100], part)
    ngspice.run(same, 1, runs=tmp_path / "run")
    assert same.reused == 1 and calls(state) == 1

    part.write_text("* part two\n")
    changed = include_job("part", [100], part)
    ngspice.run(changed, 1, runs=tmp_path / "run")
    assert changed.reused == 0 and changed.runs == 1 and calls(state) == 2


def test_a_missing_include_is_never_read_back(tmp_path, fake):
    state = fake()
    part = tmp_path / "part.sp"
    part.write_text("* part\n")
    ngspice.run(include_job("part", [100], part), 1, runs=tmp_path / "run")
    part.unlink()
    job = include_job("part", [100], part)
    ngspice.run(job, 1, runs=tmp_path / "run")
    assert job.reused == 0 and calls(state) == 2


def test_a_failed_worker_records_nothing(tmp_path, fake):
    fake("exit")
    with pytest.raises(SimulationError, match="ngspice exited with 1"):
        ngspice.run(rc_job("failed", [100, 200]), 1, runs=tmp_path / "run")
    assert ngspice.load_finished(tmp_path / "run" / "failed") == {}


@pytest.mark.parametrize("damage", ["{garbled", "[1, 2]", '{"x": {"delay": "1e-9"}}'])
def test_a_garbled_record_holds_no_points(tmp_path, fake, damage):
    state = fake()
    ngspice.run(rc_job("damaged", [100, 200]), 1, runs=tmp_path / "run")
    (tmp_path / "run" / "damaged" / ngspice.FINISHED).write_text(damage)
    job = rc_job("damaged", [100, 200])
    results = ngspice.run(job, 1, runs=tmp_path / "run")
    assert job.reused == 0 and calls(state) == 2
    assert [round(result["delay"]) for result in results] == [100, 1200]


def test_point_keys_leave_out_the_place_in_the_deck():
    head = "* bench\n.include part.sp\n.control\n"
    one = head + 'echo "ugram point 0 begin"\nalter a\necho "ugram point 0 end"\n'
    two = head + 'echo "ugram point 0 begin"\nalter b\necho "ugram point 0 end"\ndestroy all\n' \
        'echo "ugram point 1 begin"\nalter a\necho "ugram point 1 end"\n'
    folder = Path(__file__).parent / "cases" / "decks"
    assert ngspice.point_keys(one, folder) == [None]
    (key_one,), (key_b, key_a) = (ngspice.point_keys(text.replace("part.sp", "rc.sp.j2"), folder)
                                  for text in (one, two))
    assert key_one == key_a != key_b
    assert ngspice.point_keys(head, folder) == []


def test_reused_clause():
    assert ngspice.reused({"reused": 0}) == ""
    assert ngspice.reused({"reused": 1}) == ", 1 point read back from finished runs of the same deck"
    assert ngspice.reused({"reused": 3}).startswith(", 3 points read back")
