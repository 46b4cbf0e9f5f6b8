import tomllib
from pathlib import Path

import pytest

from ugram import readcalc, studies
from ugram.kit import Kit
from ugram.studies import Variant

pytestmark = pytest.mark.sim

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "bitcell.limits.toml"


def spec_row(name: str) -> dict:
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row["name"] == name]
    assert len(rows) == 1, f"{LIMITS} must hold one [[spec]] row {name}"
    return rows[0]


@pytest.fixture(scope="module")
def kit():
    return Kit.from_environment()


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("bitcell")


@pytest.fixture(scope="module")
def nominal(kit, folder):
    return studies.run_bench(Variant("nominal"), kit, folder / "nominal")


@pytest.fixture(scope="module")
def checks(kit, folder, nominal):
    divider = readcalc.run_divider(Variant("nominal"), kit, folder / "divider")
    return readcalc.hand_checks(nominal, divider, *readcalc.bit_line_load())


# hand calculations

def test_read_disturb_matches_divider(checks):
    check = checks["read_disturb_mv"]
    assert check.holds, f"read disturb outside the divider's window: {check.describe()}"


def test_read_time_matches_access_current(checks):
    check = checks["read_time_ns"]
    assert check.holds, f"read time outside the access-current window: {check.describe()}"


# figures of the specification rows

def test_nominal_write_taken(nominal):
    assert nominal.figures["written_node_v"] > spec_row("write_taken")["min"]
    assert nominal.written


def test_weak_driver_disturbs(kit, folder):
    outcome = studies.run_bench(Variant("driver_0.6", sizes={"w_driver": 0.6}), kit, folder / "driver")
    assert outcome.figures["read_disturb_mv"] > spec_row("read_disturb")["max"]


def test_strong_load_with_narrow_access_does_not_write(kit, folder):
    variant = Variant("load_6.0_access_0.42", sizes={"w_load": 6.0, "w_access": 0.42})
    outcome = studies.run_bench(variant, kit, folder / "write")
    assert outcome.figures["written_node_v"] < spec_row("write_taken")["min"]
    assert not outcome.written
