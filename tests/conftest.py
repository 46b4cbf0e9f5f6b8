import pytest


@pytest.fixture(autouse=True)
def quiet_progress(monkeypatch):
    # subprocesses inherit the setting, so ugram run by a test prints no progress either
    monkeypatch.setenv("UGRAM_PROGRESS", "0")


@pytest.fixture
def no_simulation(monkeypatch):
    """Fails a unit test that starts ngspice."""
    from ugram import ngspice

    def refuse(job, *args, **kwargs):
        raise AssertionError(f"unit test started ngspice for {job.name}")
    monkeypatch.setattr(ngspice, "run", refuse)
