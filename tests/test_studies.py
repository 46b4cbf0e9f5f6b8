import math
import shutil
from pathlib import Path

import pytest

from ugram import readcalc, studies
from ugram.readcalc import Divider, HandCheck
from ugram.studies import Outcome, StudyError, Variant

CASES = Path(__file__).parent / "cases" / "studies"
DECK_FILES = (studies.BENCH, studies.CELLS, readcalc.DIVIDER)


class StubKit:
    """Stands in for the kit where only the corner header is read."""

    def corner_header(self, section: str, model_set: str) -> str:
        return f".include models_{section}_{model_set}.spice\n"


@pytest.fixture
def decks(tmp_path, monkeypatch) -> Path:
    folder = tmp_path / "decks"
    folder.mkdir()
    for name in DECK_FILES:
        shutil.copy(studies.DECKS / name, folder / name)
    monkeypatch.setattr(studies, "DECKS", folder)
    return folder


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


def clean_output() -> str:
    return (CASES / "bench_clean.txt").read_text()


# parse_figures

def test_parse_clean_output():
    assert studies.parse_figures(clean_output(), "clean") == {
        "read_time_ns": 1.58071, "read_disturb_mv": 136.813, "written_node_v": 1.799786}


def test_parse_failed_measure():
    with pytest.raises(StudyError, match="measure read_time failed: Error: measure  read_time  trig"):
        studies.parse_figures((CASES / "bench_failed.txt").read_text(), "failed")


@pytest.mark.parametrize("old, new", [
    ("read_time_ns        =  1.58071e+00", "read_time_ns        =   failed"),
    ("read_time_ns        =  1.58071e+00",
     "Error: measure  read_time  trig(TARG) : out of interval\nread_time_ns        =  1.58071e+00"),
])
def test_parse_failed_line(old, new):
    text = clean_output()
    assert old in text
    with pytest.raises(StudyError, match="measure read_time(_ns)? failed"):
        studies.parse_figures(text.replace(old, new), "failed")


def test_parse_missing_figure():
    text = "\n".join(line for line in clean_output().splitlines() if not line.startswith("written_node_v"))
    with pytest.raises(StudyError, match="no value for written_node_v"):
        studies.parse_figures(text, "missing")


@pytest.mark.parametrize("garbled, message", [("1.58.071e+00", "is not a number"), ("nan", "is nan")])
def test_parse_garbled_number(garbled, message):
    text = clean_output().replace("1.58071e+00", garbled)
    with pytest.raises(StudyError, match=f"read_time_ns {message}"):
        studies.parse_figures(text, "garbled")


def test_parse_figure_printed_twice():
    line = "read_disturb_mv     =  1.36813e+02"
    text = clean_output().replace(line, f"{line}\n{line}")
    with pytest.raises(StudyError, match="read_disturb_mv printed twice"):
        studies.parse_figures(text, "twice")


# bench_text

def test_bench_text_puts_in_header_cells_and_sizes(decks):
    text = studies.bench_text(Variant("weak", sizes={"w_driver": 0.6}), StubKit(), 1.8, 25)
    lines = text.splitlines()
    assert lines[0].startswith("* ugram bit-cell bench bitslice")
    assert lines[1:4] == [".include models_tt_combined.spice", ".temp 25", ".param vdd=1.8"]
    assert "xcell bl blb wl vpwr vgnd ugram_sram_cell w_driver=0.6" in lines
    assert ".subckt ugram_sram_cell bl blb wl vpwr vgnd w_load=0.5 w_access=0.7 w_driver=2.0 length=0.5" in lines
    assert not any(line.startswith(".include sram_cells.sp") for line in lines)


def test_bench_text_unknown_size(decks):
    with pytest.raises(StudyError, match="unknown cell sizes \\['w_pass'\\]"):
        studies.bench_text(Variant("odd", sizes={"w_pass": 1.0}), StubKit(), 1.8, 25)


@pytest.mark.parametrize("width", [0, -0.5, math.nan, math.inf])
def test_bench_text_bad_width(decks, width):
    with pytest.raises(StudyError, match="w_access must be a positive width"):
        studies.bench_text(Variant("bad", sizes={"w_access": width}), StubKit(), 1.8, 25)


@pytest.mark.parametrize("old, new, message", [
    (".include sram_cells.sp\n", "", "must include sram_cells.sp exactly once"),
    ("xcell bl blb", "xstore bl blb", "must hold one cell instance xcell"),
    ("\n.end\n", "\n", "must end with one .end"),
])
def test_bench_text_broken_bench(decks, old, new, message):
    edit(decks / studies.BENCH, old, new)
    with pytest.raises(StudyError, match=message):
        studies.bench_text(Variant("nominal"), StubKit(), 1.8, 25)


def test_bench_text_missing_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(studies, "DECKS", tmp_path)
    with pytest.raises(StudyError, match="cannot read .*bitslice.sp"):
        studies.bench_text(Variant("nominal"), StubKit(), 1.8, 25)


# run_bench before ngspice

def test_run_bench_unknown_model_set(tmp_path):
    with pytest.raises(StudyError, match="unknown model set nokit"):
        studies.run_bench(Variant("nominal", model_set="nokit"), StubKit(), tmp_path / "run")


def test_run_bench_missing_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(studies, "DECKS", tmp_path / "empty")
    (tmp_path / "empty").mkdir()
    with pytest.raises(StudyError, match="cannot read"):
        studies.run_bench(Variant("nominal"), StubKit(), tmp_path / "run")


# cell sizes and bit-line load

def test_cell_sizes(decks):
    assert readcalc.cell_sizes() == {"w_load": 0.5, "w_access": 0.7, "w_driver": 2.0, "length": 0.5}


@pytest.mark.parametrize("old, new, message", [
    (" w_driver=2.0", "", "no default for w_driver"),
    ("w_access=0.7", "w_access=0.7.1", "w_access of ugram_sram_cell is not a number"),
    ("length=0.5\nxload_q", "length=0\nxload_q", "length of ugram_sram_cell must be positive"),
    (".subckt ugram_sram_cell", ".subckt ugram_cell", "must define ugram_sram_cell exactly once"),
])
def test_cell_sizes_broken(decks, old, new, message):
    edit(decks / studies.CELLS, old, new)
    with pytest.raises(StudyError, match=message):
        readcalc.cell_sizes()


def test_bit_line_load(decks):
    assert readcalc.bit_line_load() == (pytest.approx(1e-12), pytest.approx(0.2))


def test_bit_line_load_without_read_window(decks):
    edit(decks / studies.BENCH, "rise=1 td=28n targ", "rise=1 targ")
    edit(decks / studies.BENCH, "val=0.2 rise=1 td=28n", "val=0.2 rise=1")
    assert readcalc.bit_line_load()[1] == pytest.approx(0.2)


@pytest.mark.parametrize("bl, blb", [("2p", "1p"), ("1p", "2p")])
def test_bit_lines_unequal(decks, bl, blb):
    edit(decks / studies.BENCH, "cbl bl 0 1p", f"cbl bl 0 {bl}")
    edit(decks / studies.BENCH, "cblb blb 0 1p", f"cblb blb 0 {blb}")
    with pytest.raises(StudyError, match="the bit lines differ in capacitance"):
        readcalc.bit_line_load()


@pytest.mark.parametrize("old, new, message", [
    ("cblb blb 0 1p\n", "", "one capacitor 'cblb blb 0 VALUE'"),
    ("cbl bl 0 1p", "cbl bl 0 p1", "capacitance of cbl is not a number"),
    ("targ v(separation) val=0.2", "targ v(low) val=0.2", "no target on v\\(separation\\)"),
    ("v(separation) val=0.2", "v(separation) val=0", "separation of read_time must be positive"),
    (".meas tran read_time ", ".meas tran access_time ", "one read_time measure"),
])
def test_bit_line_load_broken(decks, old, new, message):
    edit(decks / studies.BENCH, old, new)
    with pytest.raises(StudyError, match=message):
        readcalc.bit_line_load()


# divider deck and output

def test_divider_text(decks):
    text = readcalc.divider_text(Variant("narrow", sizes={"w_access": 0.42}), StubKit(), 1.8, 25)
    lines = text.splitlines()
    assert lines[0].startswith("* ugram read divider")
    assert lines[1:5] == [".include models_tt_combined.spice", ".temp 25", ".param vdd=1.8",
                          ".param w_access=0.42 w_driver=2 length=0.5"]
    assert lines[-1] == ".end"


@pytest.mark.parametrize("sizes, message", [
    ({"w_pass": 1.0}, "unknown cell size w_pass"),
    ({"w_driver": 0}, "w_driver must be a positive width"),
    ({"w_driver": math.inf}, "w_driver must be a positive width"),
])
def test_divider_text_bad_sizes(decks, sizes, message):
    with pytest.raises(StudyError, match=message):
        readcalc.divider_text(Variant("bad", sizes=sizes), StubKit(), 1.8, 25)


@pytest.mark.parametrize("old, new, message", [
    ("* ugram read divider", "ugram read divider", "no title line"),
    ("\n.end\n", "\n", "must end with one .end"),
])
def test_divider_text_broken_deck(decks, old, new, message):
    edit(decks / readcalc.DIVIDER, old, new)
    with pytest.raises(StudyError, match=message):
        readcalc.divider_text(Variant("nominal"), StubKit(), 1.8, 25)


def test_divider_figures():
    text = (CASES / "divider_clean.txt").read_text()
    assert readcalc.divider_figures(text, 1.8, "clean") == (pytest.approx(0.1375433), pytest.approx(1.212273e-4))


@pytest.mark.parametrize("node, current, message", [
    ("0", "1e-4", "outside 0 to 1.8 V"),
    ("1.8", "1e-4", "outside 0 to 1.8 V"),
    ("0.1", "0", "does not flow"),
    ("0.1", "-1e-4", "does not flow"),
    ("0.1", "1e-4.5", "access_current_a is not a number"),
])
def test_divider_figures_bad(node, current, message):
    text = f"divider_node_v = {node}\naccess_current_a = {current}\n"
    with pytest.raises(StudyError, match=message):
        readcalc.divider_figures(text, 1.8, "bad")


@pytest.mark.parametrize("node", ["1e-6", "1.7999"])
def test_divider_figures_just_inside(node):
    text = f"divider_node_v = {node}\naccess_current_a = 1e-9\n"
    assert readcalc.divider_figures(text, 1.8, "inside")[0] == float(node)


def test_divider_figures_missing_current():
    with pytest.raises(StudyError, match="no value for access_current_a"):
        readcalc.divider_figures("divider_node_v = 0.1\n", 1.8, "missing")


# hand calculations and their windows

def divider(node: float = 0.1375433, current: float = 1.212273e-4) -> Divider:
    return Divider(Variant("nominal"), node, current, Path("."))


def test_hand_figures():
    hand = readcalc.hand_figures(divider(), 1e-12, 0.2)
    assert hand["read_disturb_mv"] == pytest.approx(137.5433)
    assert hand["read_time_ns"] == pytest.approx(1.649793, rel=1e-6)


@pytest.mark.parametrize("current, capacitance, separation", [
    (0.0, 1e-12, 0.2), (1e-4, -1e-12, 0.2), (1e-4, 1e-12, math.nan)])
def test_hand_figures_bad_input(current, capacitance, separation):
    with pytest.raises(StudyError, match="must be positive"):
        readcalc.hand_figures(divider(current=current), capacitance, separation)


@pytest.mark.parametrize("bench, holds", [(0.9, True), (0.8999, False), (1.05, True), (1.0501, False)])
def test_window_edges(bench, holds):
    assert HandCheck("read_time_ns", bench, 1.0, 0.9, 1.05).holds is holds


def test_hand_checks_against_bench():
    outcome = Outcome(Variant("nominal"), {"read_time_ns": 1.58071, "read_disturb_mv": 136.813,
                                           "written_node_v": 1.799786}, Path("."))
    checks = readcalc.hand_checks(outcome, divider(), 1e-12, 0.2)
    assert checks["read_time_ns"].ratio == pytest.approx(1.58071 / 1.649793)
    assert checks["read_disturb_mv"].ratio == pytest.approx(136.813 / 137.5433)
    assert "ratio 0.958, window 0.9 to 1.05" in checks["read_time_ns"].describe()


@pytest.mark.parametrize("figure", sorted(readcalc.WINDOWS))
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_windows_catch_factor_of_two(figure, factor):
    low, high = readcalc.WINDOWS[figure]
    assert not HandCheck(figure, factor, 1.0, low, high).holds
