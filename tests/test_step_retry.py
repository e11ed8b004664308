"""benches/macro.py: a transient stopped on 'Timestep too small' is run once more with nine tenths
of its largest step; any other failure, or a second stop, fails."""
import sys
from pathlib import Path

import pytest
from conftest import stand_in

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import macro  # noqa: E402

# a stand-in for ngspice: stops with ngspice's message while the deck holds one of the tran lines
# given, fails with another error for 'broken' in the deck, and otherwise prints a figure
FAKE = """#!/bin/sh
echo run >> "{calls}"
for line in {stops}; do
  if grep -qx "$line" run.sp; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 3.66e-05, timestep = 1.25e-16"
    echo "Error: tran simulation(s) aborted"
    exit 1
  fi
done
if grep -q broken run.sp; then echo "Error: no such device"; exit 1; fi
echo "f = 1"
"""

DECK = "Clock\n{extra}\n.control\ntran 0.1u 280u 0 {step}\n.endc\n.end\n"


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    def make(stops):
        stops_text = " ".join(f"'{line}'" for line in stops)
        stand_in(tmp_path, monkeypatch, "ngspice", FAKE.format(calls=tmp_path / "calls", stops=stops_text))
        return tmp_path / "calls"
    return make


def run(tmp_path, step="0.1u", extra=""):
    return macro.run_deck(str(tmp_path / "run"), DECK.format(step=step, extra=extra), models=False)


def test_a_stop_is_run_again_at_nine_tenths_of_the_step(ngspice, tmp_path):
    calls = ngspice(["tran 0.1u 280u 0 0.1u"])
    text = run(tmp_path)
    assert len(calls.read_text().split()) == 2
    assert "f = 1" in text
    assert "tran 0.1u 280u 0 0.09u" in (tmp_path / "run" / "run.sp").read_text()
    assert "Timestep too small" in (tmp_path / "run" / "run.log.first").read_text()
    assert "nine tenths" in (tmp_path / "run" / "run.log").read_text()


def test_a_run_that_works_runs_once(ngspice, tmp_path):
    calls = ngspice([])
    assert "f = 1" in run(tmp_path)
    assert len(calls.read_text().split()) == 1
    assert not (tmp_path / "run" / "run.log.first").exists()


def test_a_second_stop_fails(ngspice, tmp_path):
    calls = ngspice(["tran 0.1u 280u 0 0.1u", "tran 0.1u 280u 0 0.09u"])
    with pytest.raises(macro.SimulationError):
        run(tmp_path)
    assert len(calls.read_text().split()) == 2


def test_another_error_is_not_run_again(ngspice, tmp_path):
    calls = ngspice([])
    with pytest.raises(macro.SimulationError):
        run(tmp_path, extra="* broken")
    assert len(calls.read_text().split()) == 1
    assert not (tmp_path / "run" / "run.log.first").exists()


def test_a_stop_without_a_largest_step_fails_at_once(ngspice, tmp_path):
    calls = ngspice(["tran 0.1u 280u"])
    deck = "Clock\n.control\ntran 0.1u 280u\n.endc\n.end\n"
    with pytest.raises(macro.SimulationError):
        macro.run_deck(str(tmp_path / "run"), deck, models=False)
    assert len(calls.read_text().split()) == 1
