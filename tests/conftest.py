import pytest


@pytest.fixture(autouse=True)
def quiet_progress(monkeypatch):
    # subprocesses inherit the setting, so ugram run by a test prints no progress either
    monkeypatch.setenv("UGRAM_PROGRESS", "0")
