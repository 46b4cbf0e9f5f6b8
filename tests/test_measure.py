from pathlib import Path

import pytest

from ugram.measure import MeasureError, StepLimit, TimestepTooSmall, parse

CASES = Path(__file__).parent / "cases" / "measure"
NAMES = ["cell_rise", "peak", "settle", "charge"]
CLEAN_EXPECTED = [NAMES, NAMES, NAMES + ["tend"]]
TWO = [["cell_rise", "peak"], ["cell_rise", "peak"]]


def case(name: str) -> str:
    return (CASES / name).read_text()


def clean() -> str:
    return case("clean.txt")


def fails(text: str, expected: list[list[str]], point: int | None, words: str, kind=MeasureError) -> MeasureError:
    with pytest.raises(kind) as caught:
        parse(text, expected, job="rc")
    assert type(caught.value) is kind
    assert caught.value.point == point
    assert caught.value.job == "rc"
    assert words in str(caught.value)
    assert "job rc" in str(caught.value)
    if point is not None:
        assert f"point {point}" in str(caught.value)
    return caught.value


# clean runs

def test_clean_three_points():
    results = parse(clean(), CLEAN_EXPECTED, job="rc")
    assert [sorted(result) for result in results] == [sorted(names) for names in CLEAN_EXPECTED]
    assert results[0]["cell_rise"] == 7.354337e-11
    assert results[1]["peak"] == 1.799076e+00
    assert results[0]["charge"] == -1.39126e-17
    assert results[2]["tend"] == 5.0e-09


def test_initial_solution_block_and_klu():
    results = parse(case("initial.txt"), TWO)
    assert results[1]["cell_rise"] == 1.799795e-10


def test_name_case_follows_expected():
    results = parse(clean(), [["Cell_Rise", "peak", "settle", "charge"], NAMES, NAMES + ["tend"]])
    assert results[0]["Cell_Rise"] == 7.354337e-11


def test_reference_values_on_one_line():
    progress = " Reference value :  1.02892e-09\r Reference value :  1.02910e-09\r"
    text = clean().replace("No. of Data Rows : 520\n", progress + "No. of Data Rows : 520\n", 1)
    assert parse(text, CLEAN_EXPECTED)[0]["peak"] == 1.8


def test_gmin_stepping_notes():
    text = clean().replace("No. of Data Rows : 520\n", "Note: Starting dynamic gmin stepping\n"
                           "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                           "Note: True gmin stepping completed\nNo. of Data Rows : 520\n", 1)
    assert len(parse(text, CLEAN_EXPECTED)) == 3


# stops

def test_timestep_too_small():
    error = fails(case("timestep.txt"), [["peak"], ["peak"]], 1, "timestep too small", TimestepTooSmall)
    assert error.line == 21


def test_step_limit():
    fails(case("step_limit.txt"), TWO, 0, "step-count limit", StepLimit)


def test_stop_outside_points_is_out_of_order():
    fails(case("step_limit_unbuffered.txt"), TWO, None, "out of order")


def test_transient_op_failure_is_not_a_timestep_stop():
    text = clean().replace("No. of Data Rows : 520\n", "Error: Transient op failed, timestep too small\n", 1)
    fails(text, CLEAN_EXPECTED, 0, "operating point failed")


# failures inside a point

def test_failed_measure():
    error = fails(case("failed.txt"), [["cell_rise", "peak"], ["cell_rise", "peak", "d_bad"]], 1, "measure failed")
    assert error.line == 25
    assert "d_bad" in str(error)


def test_missing_name():
    fails(clean(), [NAMES, NAMES + ["slew"], NAMES + ["tend"]], 1, "missing slew")


def test_doubled_name():
    text = clean().replace("peak                =  1.800000e+00 at=  3.000000e-09\n",
                           "peak                =  1.800000e+00 at=  3.000000e-09\n" * 2, 1)
    fails(text, CLEAN_EXPECTED, 0, "peak printed twice")


def test_unexpected_name():
    fails(clean(), [NAMES, NAMES, NAMES], 2, "unexpected name tend")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf"])
def test_value_not_finite(value):
    text = clean().replace("1.378662e-03", value)
    fails(text, CLEAN_EXPECTED, 1, "settle is not a finite number")


def test_value_garbled():
    text = clean().replace("1.378662e-03", "1.37.8662e-03")
    fails(text, CLEAN_EXPECTED, 1, "settle is not a number")


def test_unparsed_line():
    text = clean().replace("No. of Data Rows : 520\n", "No. of Data Rows : 520\nsomething unexpected\n", 1)
    fails(text, CLEAN_EXPECTED, 0, "unparsed line")


def test_node_table_outside_its_block():
    text = clean().replace("No. of Data Rows : 520\n", "x                                            0\n", 1)
    fails(text, CLEAN_EXPECTED, 0, "unparsed line")


def test_error_line():
    text = clean().replace("No. of Data Rows : 520\n", "Error: no such vector x\n", 1)
    fails(text, CLEAN_EXPECTED, 0, "ngspice error")


# markers

def test_begin_missing():
    fails(clean().replace("ugram point 1 begin\n", ""), CLEAN_EXPECTED, 1, "without its begin")


def test_end_missing():
    fails(clean().replace("ugram point 1 end\n", ""), CLEAN_EXPECTED, 1, "begins before point 1 ends")


def test_last_end_missing():
    fails(clean().replace("ugram point 2 end\n", ""), CLEAN_EXPECTED, 2, "ends inside the point")


def test_begin_doubled():
    text = clean().replace("ugram point 1 begin\n", "ugram point 1 begin\nugram point 1 begin\n")
    fails(text, CLEAN_EXPECTED, 1, "begins before point 1 ends")


def test_point_doubled():
    text = clean().replace("ugram point 1 end\n", "ugram point 1 end\nugram point 1 begin\nugram point 1 end\n")
    fails(text, CLEAN_EXPECTED, 1, "begins where point 2 should")


def test_points_out_of_order():
    text = clean().replace("ugram point 0 ", "ugram point 9 ").replace("ugram point 1 ", "ugram point 0 ")
    fails(text, CLEAN_EXPECTED, 9, "begins where point 0 should")


def test_point_missing_at_the_end():
    fails(clean(), CLEAN_EXPECTED + [NAMES], 3, "point 3 is missing")


def test_point_not_expected():
    fails(clean(), CLEAN_EXPECTED[:2], 2, "only 2 points are expected")


def test_empty_output():
    fails("", CLEAN_EXPECTED, 0, "point 0 is missing")


# outside the points

@pytest.mark.parametrize("line", [
    "Error: could not find a valid modelname",
    "error: unknown subckt: x0 a b nokit_inv",
    "Fatal error in netlist",
    "Simulation interrupted due to error!",
    "tran simulation(s) aborted",
])
def test_error_outside_points(line):
    text = clean().replace("ugram point 0 begin\n", f"{line}\nugram point 0 begin\n")
    fails(text, CLEAN_EXPECTED, None, "outside every point")


def test_warnings_outside_points_are_ignored():
    text = clean().replace("ugram point 0 begin\n", "Warning: Model issue on line 3\nugram point 0 begin\n")
    assert len(parse(text, CLEAN_EXPECTED)) == 3


def test_title_outside_points_is_ignored():
    text = clean().replace("Circuit: * tiny rc bench", "Circuit: * error and timestep too small bench")
    assert len(parse(text, CLEAN_EXPECTED)) == 3
