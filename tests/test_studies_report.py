import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ugram import cli, studies
from ugram.kit import Kit
from ugram.studies import Outcome, StudyError, Variant

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "bitcell"
NOMINAL = {"read_time_ns": 1.5, "read_disturb_mv": 140.0, "written_node_v": 1.8}


class StandInKit:
    def models_lib(self, model_set: str) -> Path:
        return Path(f"/pdk/libs.tech/{model_set}/sky130.lib.spice")


def made_up(changes: dict | None = None) -> list[Outcome]:
    """Every run of the study with made-up figures, changed by (model set, run name)."""
    outcomes = []
    for variant, _ in studies.study_runs():
        figures = dict(NOMINAL)
        if variant.name == "weak_driver":
            figures["read_disturb_mv"] = 350.0
        if variant.name == "write_fault":
            figures["written_node_v"] = 0.001
        figures.update((changes or {}).get((variant.model_set, variant.name), {}))
        outcomes.append(Outcome(variant, figures, Path("runs") / variant.model_set / variant.name))
    return outcomes


def report(outcomes: list[Outcome], write_end: float = 0.09) -> str:
    plots = {("combined", name): Path(f"plots/combined_{name}.png") for name in studies.SAVED}
    return studies.bitcell_report(outcomes, plots, write_end, StandInKit(), "ngspice-45", Path("runs"))


def row(text: str, start: str) -> str:
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} rows start with {start!r}"
    return found[0]


# the study's runs

def test_study_runs_cover_both_model_sets_and_save_three_on_combined():
    runs = studies.study_runs()
    assert [(variant.model_set, variant.name, variant.sizes) for variant, _ in runs] == [
        ("combined", "nominal", {}),
        ("combined", "weak_driver", {"w_driver": 0.6}),
        ("combined", "write_fault", {"w_load": 6.0, "w_access": 0.42}),
        ("combined", "strong_load", {"w_load": 6.0}),
        ("combined", "narrow_access", {"w_access": 0.42}),
        ("ngspice", "nominal", {}),
        ("ngspice", "weak_driver", {"w_driver": 0.6}),
        ("ngspice", "write_fault", {"w_load": 6.0, "w_access": 0.36}),
        ("ngspice", "strong_load", {"w_load": 6.0}),
        ("ngspice", "narrow_access", {"w_access": 0.36}),
    ]
    assert [(variant.model_set, variant.name) for variant, save in runs if save] == [
        ("combined", "nominal"), ("combined", "weak_driver"), ("combined", "write_fault")]


def test_labels_name_the_changed_devices():
    assert studies.label(Variant("nominal")) == "nominal"
    assert studies.label(Variant("weak_driver", sizes={"w_driver": 0.6})) == "driver W 0.6"
    assert studies.label(Variant("write_fault", sizes={"w_access": 0.42, "w_load": 6.0})) == \
        "load W 6.0 with access W 0.42"
    assert studies.label(Variant("strong_load", sizes={"w_load": 6.0})) == "load W 6.0 alone"


def test_limits_agree_with_the_specification_rows():
    limits = tomllib.loads((ROOT / "signoff" / "bitcell.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    assert rows["write_taken"]["min"] == studies.WRITE_LIMIT_V
    assert rows["read_disturb"]["max"] == studies.DISTURB_LIMIT_MV


@pytest.mark.parametrize("node, written", [(1.6201, True), (1.6199, False)])
def test_write_is_judged_just_past_the_limit(node, written):
    outcome = Outcome(Variant("nominal"), dict(NOMINAL, written_node_v=node), Path("runs"))
    assert outcome.written is written
    text = report(made_up({("combined", "strong_load"): {"written_node_v": node}}))
    assert row(text, "| libs.tech/combined | load W 6.0 alone |").endswith(f"| {'yes' if written else 'no'} |")


def test_cell_sizes_come_from_the_cell_subcircuit():
    assert studies.cell_sizes() == {"w_load": 0.5, "w_access": 0.7, "w_driver": 2.0, "length": 0.5}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("w_driver=2.0 ", ""), "no default for w_driver"),
    (lambda text: text.replace("w_driver=2.0", "w_driver=two"), "is not a number"),
    (lambda text: text.replace(".subckt ugram_sram_cell", ".subckt other_cell"), "exactly once"),
])
def test_garbled_cell_subcircuit_fails(tmp_path, monkeypatch, edit, message):
    (tmp_path / studies.CELLS).write_text(edit((ROOT / "decks" / studies.CELLS).read_text()))
    monkeypatch.setattr(studies, "DECKS", tmp_path)
    with pytest.raises(StudyError, match=message):
        studies.cell_sizes()


# the pool

def test_pool_keeps_study_order_and_gives_each_run_its_own_folder(tmp_path, monkeypatch):
    seen = []

    def bench(variant, kit, folder, vdd, temp, save):
        seen.append(folder)
        figures = dict(NOMINAL, read_time_ns=float(len(variant.name)))
        return Outcome(variant, figures, folder)

    monkeypatch.setattr(studies, "run_bench", bench)
    outcomes = studies.run_study(StandInKit(), tmp_path, worker_count=2)
    runs = studies.study_runs()
    assert [outcome.variant for outcome in outcomes] == [variant for variant, _ in runs]
    assert [outcome.figures["read_time_ns"] for outcome in outcomes] == [len(v.name) for v, _ in runs]
    assert sorted(seen) == sorted({tmp_path / v.model_set / v.name for v, _ in runs})


def test_pool_fails_when_a_run_fails(tmp_path, monkeypatch):
    def bench(variant, kit, folder, vdd, temp, save):
        if variant.model_set == "ngspice" and variant.name == "write_fault":
            raise StudyError("ngspice stopped")
        return Outcome(variant, dict(NOMINAL), folder)

    monkeypatch.setattr(studies, "run_bench", bench)
    with pytest.raises(StudyError, match="1 of 10 bit-cell runs failed:\nngspice write_fault: ngspice stopped"):
        studies.run_study(StandInKit(), tmp_path, worker_count=2)


# the report

def test_report_sets_the_nominal_run_beside_the_notes():
    text = report(made_up({("combined", "nominal"): {"read_time_ns": 1.581, "read_disturb_mv": 136.8}}))
    assert row(text, "| read time (ns) |") == "| read time (ns) | 1.581 | 1.500 | 1.45 | +9.0% |"
    assert row(text, "| read disturb (mV) |") == "| read disturb (mV) | 136.8 | 140.0 | 144 | -5.0% |"
    assert "reads in 1.581 ns on libs.tech/combined" in text
    assert "The reference notes give 1.45 ns and 144 mV in section L5." in text


@pytest.mark.parametrize("combined, ngspice", [(1.7, 1.4), (1.4, 1.7)])
def test_each_model_set_keeps_its_own_figures(combined, ngspice):
    text = report(made_up({("combined", "nominal"): {"read_time_ns": combined},
                           ("ngspice", "nominal"): {"read_time_ns": ngspice}}))
    assert row(text, "| read time (ns) |").startswith(f"| read time (ns) | {combined:.3f} | {ngspice:.3f} | 1.45 |")
    assert f"| libs.tech/combined | nominal | 0.5 | 0.7 | 2.0 | {combined:.3f} |" in text
    assert f"| libs.tech/ngspice | nominal | 0.5 | 0.7 | 2.0 | {ngspice:.3f} |" in text


def test_every_run_has_a_row_with_its_widths():
    lines = report(made_up()).splitlines()
    assert "| libs.tech/combined | load W 6.0 with access W 0.42 | 6.0 | 0.42 | 2.0 | 1.500 | 140.0 | 0.001 | no |" \
        in lines
    assert "| libs.tech/ngspice | access W 0.36 alone | 0.5 | 0.36 | 2.0 | 1.500 | 140.0 | 1.800 | yes |" in lines
    assert "| libs.tech/ngspice | driver W 0.6 | 0.5 | 0.7 | 0.6 | 1.500 | 350.0 | 1.800 | yes |" in lines
    assert "| libs.tech/combined | load W 6.0 with access W 0.42 | plots/combined_write_fault.png |" in lines


def test_a_node_just_below_zero_is_shown_as_zero():
    text = report(made_up({("ngspice", "write_fault"): {"written_node_v": -8.6e-9}}))
    assert "| libs.tech/ngspice | load W 6.0 with access W 0.36 | 6.0 | 0.36 | 2.0 | 1.500 | 140.0 | 0.000 | no |" \
        in text.splitlines()


def test_which_runs_write_when_the_notes_hold():
    text = report(made_up())
    assert ("On libs.tech/combined the write is taken in these runs: nominal, driver W 0.6, load W 6.0 alone and "
            "access W 0.42 alone. It is not taken in these: load W 6.0 with access W 0.42. Both runs with one "
            "change write, as the notes state.") in text
    assert "differs from the notes" not in text


def test_which_runs_write_when_one_change_alone_stops_the_write():
    text = report(made_up({("combined", "strong_load"): {"written_node_v": 0.0}}))
    assert ("On libs.tech/combined the write is taken in these runs: nominal, driver W 0.6 and access W 0.42 "
            "alone. It is not taken in these: load W 6.0 with access W 0.42 and load W 6.0 alone. The run with "
            "load W 6.0 alone does not write, which differs from the notes.") in text
    assert ("On libs.tech/ngspice the write is taken in these runs: nominal, driver W 0.6, load W 6.0 alone and "
            "access W 0.36 alone. It is not taken in these: load W 6.0 with access W 0.36. Both runs with one "
            "change write, as the notes state.") in text


def test_write_statements_at_the_ends():
    every = made_up({(set_, "write_fault"): {"written_node_v": 1.8} for set_ in studies.MODEL_SETS})
    assert studies.write_statement(every, "ngspice") == "On libs.tech/ngspice every run writes."
    none = made_up({(variant.model_set, variant.name): {"written_node_v": 0.0} for variant, _ in studies.study_runs()})
    assert studies.write_statement(none, "combined") == "On libs.tech/combined no run writes."
    assert studies.alone_statement(studies._by_run(none), "combined") == \
        "Neither run with one change writes, which differs from the notes."
    with pytest.raises(StudyError, match="no run on nokit"):
        studies.write_statement(every, "nokit")


@pytest.mark.parametrize("combined, ngspice, sentence", [
    (300.1, 300.1, "exceeds the 300 mV limit on both model sets, as in the notes."),
    (299.9, 299.9, "stays within the 300 mV limit on both model sets, unlike the notes."),
    (300.1, 299.9, "exceeds the 300 mV limit on libs.tech/combined and stays within it on libs.tech/ngspice."),
    (299.9, 300.1, "exceeds the 300 mV limit on libs.tech/ngspice and stays within it on libs.tech/combined."),
])
def test_weak_driver_against_the_disturb_limit(combined, ngspice, sentence):
    text = report(made_up({("combined", "weak_driver"): {"read_disturb_mv": combined},
                           ("ngspice", "weak_driver"): {"read_disturb_mv": ngspice}}))
    assert f"With the driver at W 0.6, the read disturb {sentence}" in text
    assert row(text, "| driver W 0.6 | read disturb (mV) |") == \
        f"| driver W 0.6 | read disturb (mV) | {combined:.1f} | {ngspice:.1f} | 351 (L6) |"


@pytest.mark.parametrize("combined, ngspice, sentence", [
    (0.01, 0.02, "is not taken on either model set, as in the notes."),
    (1.7, 1.8, "is still taken on both model sets, unlike the notes."),
    (0.01, 1.8, "is not taken on libs.tech/combined and is still taken on libs.tech/ngspice."),
    (1.8, 0.01, "is not taken on libs.tech/ngspice and is still taken on libs.tech/combined."),
])
def test_write_fault_against_the_notes(combined, ngspice, sentence):
    text = report(made_up({("combined", "write_fault"): {"written_node_v": combined},
                           ("ngspice", "write_fault"): {"written_node_v": ngspice}}), write_end=0.0926)
    assert f"With the load at W 6.0 and the narrow access device, the write {sentence}" in text
    assert row(text, "| load W 6.0 with narrow access |") == \
        f"| load W 6.0 with narrow access | written node (V) | {combined:.3f} | {ngspice:.3f} | 0.075 (L7) |"
    assert "Q of the libs.tech/combined run is at 92.6 mV (read from its raw file), against the notes' 0.075 V." \
        in text


def test_report_names_models_version_command_and_plots_and_holds_no_date():
    text = report(made_up())
    assert "/pdk/libs.tech/combined/sky130.lib.spice and /pdk/libs.tech/ngspice/sky130.lib.spice" in text
    assert "in ngspice-45." in text
    assert "The report was written by `make lib`." in text
    for name in studies.SAVED:
        assert f"plots/combined_{name}.png" in text
    assert text == report(made_up())
    assert "Date" not in text


@pytest.mark.parametrize("change, message", [
    (lambda outcomes: outcomes[:-1], "the study lacks narrow_access on ngspice"),
    (lambda outcomes: outcomes + outcomes[:1], "run nominal on combined is given twice"),
    (lambda outcomes: outcomes + [Outcome(Variant("extra"), dict(NOMINAL), Path("runs"))],
     "runs outside the study: extra on combined"),
])
def test_report_refuses_a_study_that_is_not_whole(change, message):
    with pytest.raises(StudyError, match=message):
        report(change(made_up()))


def test_report_refuses_a_missing_figure():
    outcomes = made_up()
    del outcomes[3].figures["read_disturb_mv"]
    with pytest.raises(StudyError, match="run strong_load on combined has no read_disturb_mv"):
        report(outcomes)


def test_report_refuses_a_write_end_that_is_not_finite():
    with pytest.raises(StudyError, match="Q at the end of the write phase is nan"):
        report(made_up(), write_end=float("nan"))


def test_ngspice_version():
    assert studies.parse_ngspice_version("** ngspice-45 : Circuit level simulation program\n") == "ngspice-45"
    assert studies.parse_ngspice_version("** ngspice-44.2 : Circuit level simulation program\n") == "ngspice-44.2"
    with pytest.raises(StudyError, match="no version"):
        studies.parse_ngspice_version("** Circuit level simulation program\n")


def test_ngspice_version_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StudyError, match="ngspice is not on PATH"):
        studies.ngspice_version()


# raw files and plots; the cases are ngspice raw files of tests/cases/bitcell/complete.sp and lacks_qb.sp

def test_waveforms_of_a_complete_raw_file():
    waves = studies.read_waveforms(CASES / "complete.raw")
    assert sorted(waves) == sorted(["time", *studies.PLOTTED])
    assert waves["time"][-1] == pytest.approx(4e-9)
    assert waves["v(bl)"] == pytest.approx(np.full(len(waves["time"]), 1.8))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(StudyError, match="no raw file at"):
        studies.read_waveforms(tmp_path / "bench.raw")


def test_raw_file_without_a_vector_fails():
    with pytest.raises(StudyError, match=r"lacks v\(xcell\.qb\); it holds time, v\(bl\), v\(blb\), v\(wl\), "
                                         r"v\(xcell\.q\)"):
        studies.read_waveforms(CASES / "lacks_qb.raw")


@pytest.mark.parametrize("content, message", [
    (lambda data: data[: len(data) - 100], "cannot read .*Not enough data"),
    (lambda data: b"", "holds no plot"),
    (lambda data: b"garbled\n", "holds no plot"),
])
def test_damaged_raw_file_fails(tmp_path, content, message):
    path = tmp_path / "bench.raw"
    path.write_bytes(content((CASES / "complete.raw").read_bytes()))
    with pytest.raises(StudyError, match=message):
        studies.read_waveforms(path)


def test_write_end_is_taken_with_the_word_line_in_full():
    waves = studies.read_waveforms(CASES / "complete.raw")
    end = int(np.argmin(abs(waves["time"] - 3e-9)))
    assert waves["v(wl)"][end] == pytest.approx(1.8)
    assert waves["v(wl)"][end + 1] < 0.99 * 1.8
    assert studies.write_end_node(waves, "v(xcell.qb)") == waves["v(xcell.qb)"][end]


@pytest.mark.parametrize("wl, message", [
    ([0.0, 0.0, 0.0], "never rises"),
    ([0.0, 1.8, 1.8], "never falls"),
])
def test_write_end_needs_a_word_line_pulse(wl, message):
    waves = {"v(wl)": np.array(wl), "v(xcell.q)": np.zeros(3)}
    with pytest.raises(StudyError, match=message):
        studies.write_end_node(waves)


def test_plot_of_a_raw_file(tmp_path):
    out = studies.plot_waveforms(CASES / "complete.raw", tmp_path / "plots" / "case.png", "case")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_of_a_raw_file_without_a_vector_fails(tmp_path):
    with pytest.raises(StudyError, match="lacks"):
        studies.plot_waveforms(CASES / "lacks_qb.raw", tmp_path / "case.png", "case")
    assert not (tmp_path / "case.png").exists()


def test_plot_study_needs_the_raw_file_of_every_saved_run(tmp_path):
    outcomes = made_up()
    for outcome in outcomes:
        outcome.folder = tmp_path / outcome.variant.model_set / outcome.variant.name
        outcome.folder.mkdir(parents=True)
    for name in studies.SAVED[:-1]:
        shutil.copy(CASES / "complete.raw", tmp_path / "combined" / name / studies.RAW)
    with pytest.raises(StudyError, match="no raw file at .*combined/write_fault/bench.raw"):
        studies.plot_study(outcomes, tmp_path / "plots")


# the command

def test_command_reports_a_study_error(monkeypatch, capsys):
    def fails(kit, folder):
        raise StudyError("1 of 10 bit-cell runs failed")

    monkeypatch.setattr(studies, "run_study", fails)
    monkeypatch.setattr(studies, "ngspice_version", lambda: "ngspice-45")
    assert cli.main(["bitcell", "--out", "build/none.md", "--plots", "build/none", "--runs", "build/none"]) == 1
    assert "ugram: 1 of 10 bit-cell runs failed" in capsys.readouterr().err


@pytest.mark.sim
def test_nominal_bench_is_saved_and_plotted(tmp_path):
    outcome = studies.run_bench(Variant("nominal"), Kit.from_environment(), tmp_path / "nominal", save=True)
    assert outcome.written
    out = studies.plot_waveforms(outcome.folder / studies.RAW, tmp_path / "nominal.png", "nominal")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    waves = studies.read_waveforms(outcome.folder / studies.RAW)
    assert waves["time"][-1] == pytest.approx(40e-9)
