"""bacora.production.run_ngspice: a run stopped in the Icarus bridge's start-up is run again."""

import pytest
from conftest import stand_in

from bacora import production

# a stand-in for ngspice: sleeps without using the processor for its first STALLS calls (counted in
# a file), then prints a plain ngspice-like log
FAKE = """#!/bin/sh
count=$(cat "{counter}" 2>/dev/null || echo 0)
count=$((count + 1))
echo $count > "{counter}"
if [ $count -le {stalls} ]; then sleep 30; fi
echo "Circuit: fake"
echo "No. of Data Rows : 1"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def make(stalls):
        stand_in(tmp_path, monkeypatch, "ngspice", FAKE.format(counter=tmp_path / "calls", stalls=stalls))
        monkeypatch.setattr(production, "STALL_WALL_S", 1.5)
        return tmp_path / "calls"
    return make


def test_a_stopped_start_is_run_again_and_logged(fake_ngspice, tmp_path):
    calls = fake_ngspice(stalls=1)
    output = production.run_ngspice("* deck\n.end\n", tmp_path / "run", tmp_path / "model.osdi")
    assert calls.read_text().strip() == "2"
    assert "ended and run again" in output
    assert "No. of Data Rows" in output
    assert "ended and run again" in (tmp_path / "run" / "ngspice.log").read_text()


def test_a_run_that_works_runs_once(fake_ngspice, tmp_path):
    calls = fake_ngspice(stalls=0)
    output = production.run_ngspice("* deck\n.end\n", tmp_path / "run", tmp_path / "model.osdi")
    assert calls.read_text().strip() == "1"
    assert "run again" not in output


def test_three_stopped_starts_fail(fake_ngspice, tmp_path):
    calls = fake_ngspice(stalls=5)
    with pytest.raises(production.ProductionError, match="start-up 3 times"):
        production.run_ngspice("* deck\n.end\n", tmp_path / "run", tmp_path / "model.osdi")
    assert calls.read_text().strip() == "3"


def test_a_run_past_its_time_fails(fake_ngspice, tmp_path, monkeypatch):
    fake_ngspice(stalls=5)
    monkeypatch.setattr(production, "STALL_WALL_S", 100)
    with pytest.raises(production.ProductionError, match="timed out"):
        production.run_ngspice("* deck\n.end\n", tmp_path / "run", tmp_path / "model.osdi", timeout=2)
