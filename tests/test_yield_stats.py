import math
from pathlib import Path

import pytest

from bacora import yield_stats
from bacora.errors import MeasurementError

CASES = Path(__file__).parent / "cases" / "yield"
ROWS = ["untrimmed_range", "duty_cycle"]


def table():
    return yield_stats.read_values(CASES / "values.csv")


def limits():
    return yield_stats.read_limits(CASES / "limits.toml", ROWS)


def test_mean_sigma_and_margin():
    result = yield_stats.summary(table()[("untrimmed_range", "ff_hot temp=27 vdd=1.2")], 3, 0, None)
    assert result["mean"] == pytest.approx(2.0)
    assert result["sigma"] == pytest.approx(1.0)  # sample sigma: the population's would be 0.816
    assert result["margin_low"] == pytest.approx(2.0)
    assert math.isnan(result["margin_high"])
    assert result["failures"] == 0


def test_margins_to_both_limits_in_either_order():
    values = table()
    rising = yield_stats.summary(values[("duty_cycle", "ff_hot")], 4, 45, 55)
    falling = yield_stats.summary(values[("duty_cycle", "ss_cold")], 4, 45, 55)
    for result in (rising, falling):
        assert result["mean"] == pytest.approx(51.0)
        assert result["sigma"] == pytest.approx(math.sqrt(20 / 3))
        assert result["margin_low"] == pytest.approx(6 / math.sqrt(20 / 3))
        assert result["margin_high"] == pytest.approx(4 / math.sqrt(20 / 3))


def test_failed_run_counts_as_failure():
    # ss_cold has no sample 2: its run gave no value; sample 3 is below the limit
    result = yield_stats.summary(table()[("untrimmed_range", "ss_cold temp=27 vdd=1.2")], 3, 0, None)
    assert result["count"] == 2
    assert result["failed_runs"] == 1
    assert result["failures"] == 2


def test_report_fails_on_a_missing_sample():
    lines, good = yield_stats.report(table(), limits(), ["ff_hot"], 4)
    assert not good
    assert "untrimmed_range at ff_hot temp=27 vdd=1.2: 3 of 4 samples" in lines[0]
    assert "1 runs gave no value" in lines[0]
    assert "duty_cycle at ff_hot: 4 of 4 samples" in lines[1]
    assert "0 failures" in lines[1]


def test_sample_beyond_the_count_fails():
    with pytest.raises(MeasurementError):
        yield_stats.report(table(), limits(), ["ff_hot"], 3)


def test_corner_with_no_values_fails():
    lines, good = yield_stats.report(table(), limits(), ["tt"], 3)
    assert not good
    assert "0 of 3 samples" in lines[0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        yield_stats.read_values(tmp_path / "values.csv")
    assert yield_stats.main([str(tmp_path / "values.csv"), "--limits", str(CASES / "limits.toml"),
                             "--rows", "duty_cycle", "--corners", "ff_hot", "--samples", "4"]) == 2


@pytest.mark.parametrize("name", ["garbled.csv", "short_line.csv"])
def test_garbled_line_fails(name):
    with pytest.raises(MeasurementError):
        yield_stats.read_values(CASES / name)


def test_row_without_limit_fails():
    with pytest.raises(MeasurementError):
        yield_stats.read_limits(CASES / "limits.toml", ["unbounded"])


def test_main_passes_only_a_clean_set():
    arguments = [str(CASES / "values.csv"), "--limits", str(CASES / "limits.toml"), "--rows", "duty_cycle",
                 "--corners", "ff_hot,ss_cold", "--samples", "4"]
    assert yield_stats.main(arguments) == 0
    arguments[-1] = "5"
    assert yield_stats.main(arguments) == 1


def test_each_point_of_a_corner_stands_alone():
    # the same samples at 0 and 85 C are two sets, each with its least value and its misses
    values = yield_stats.read_values(CASES / "points.csv")
    rows = yield_stats.read_limits(CASES / "limits.toml", ["range_top_tail"])
    lines, good = yield_stats.report(values, rows, ["ss_cold"], 3)
    assert not good
    assert len(lines) == 2
    assert lines[0].startswith("range_top_tail at ss_cold temp=0.0 vdd=1.08: 3 of 3 samples")
    assert "least -1.25 (sample 2)" in lines[0]
    assert "1 failures" in lines[0]
    assert lines[0].endswith("outside the limit: samples 2 (-1.25)")
    assert lines[1].startswith("range_top_tail at ss_cold temp=85.0 vdd=1.08: 3 of 3 samples")
    assert "least 0.5 (sample 2)" in lines[1]
    assert "0 failures" in lines[1]
    assert "outside" not in lines[1]
