"""benches/macro.py's run_deck with reuse: a bench's repeated deck takes the finished run's files."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import macro  # noqa: E402

DECK = """Divider
* a comment line that names the run {tag}
.include {include}
V1 a 0 1.2
R1 a b 1k
R2 b 0 {{rlow}}
.control
op
echo "vb = $&v(b)"
.endc
.end
"""


def _include(folder, rlow, note):
    path = folder / "values.inc"
    path.write_text(f"* values for {note}\n.param rlow={rlow}\n")
    return path


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setattr(macro, "RUNS", str(tmp_path / "runs"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))

    def run(bench_name, point, rlow=2e3, title="x"):
        folder = tmp_path / bench_name / point
        folder.mkdir(parents=True, exist_ok=True)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        deck = DECK.format(tag=title, include=_include(folder, rlow, point))
        return macro.run_deck(str(folder / "run"), deck, models=False, reuse=True)
    return run


def test_same_deck_in_another_point_of_the_bench_is_taken_from_the_first(bench):
    first = bench("drift", "tt_temp_0", title="x")
    second = bench("drift", "tt_temp_85", title="y")
    assert "vb = 0.8" in first and "same input" not in first
    assert "vb = 0.8" in second and "same input" in second


def test_an_included_file_that_differs_runs_anew(bench):
    bench("drift", "tt_temp_0")
    other = bench("drift", "tt_temp_85", rlow=1e3)
    assert "same input" not in other
    assert "vb = 0.6" in other


def test_benches_share_no_runs(bench):
    bench("trim", "tt")
    assert "same input" not in bench("drift", "tt_temp_0")


def test_a_failed_run_is_not_kept(bench, tmp_path, monkeypatch):
    folder = tmp_path / "drift" / "bad"
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    deck = "Broken\nX1 a 0 nosuch\n.control\nop\n.endc\n.end\n"
    for _ in range(2):
        with pytest.raises(macro.SimulationError):
            macro.run_deck(str(folder / "run"), deck, models=False, reuse=True)
    assert not [name for name in os.listdir(tmp_path / "runs" / "drift") if not name.endswith(".lock")]


def test_a_missing_include_fails(bench, tmp_path, monkeypatch):
    folder = tmp_path / "drift" / "missing"
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    deck = f"Missing\n.include {tmp_path / 'nowhere.inc'}\n.end\n"
    with pytest.raises(macro.SimulationError):
        macro.run_deck(str(folder / "run"), deck, models=False, reuse=True)
