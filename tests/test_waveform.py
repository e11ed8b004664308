from pathlib import Path

import numpy
import pytest

from bacora import MeasurementError
from bacora.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
TIME = [0.0, 2.5e-6, 5e-6, 7.5e-6, 1e-5]
OUT = [0.6, 0.9, 0.6, 0.3, 0.6]
CLOCK = [0.0, 1.2, 1.2, 0.0, 0.0]


@pytest.mark.parametrize("name", ["good_pairs.txt", "good_names.txt"])
def test_good_file_gives_each_vector(name):
    record = read_wrdata(CASES / name, ["v(out)", "v(clk)"])
    assert sorted(record) == ["time", "v(clk)", "v(out)"]
    assert numpy.array_equal(record["time"], TIME)
    assert numpy.array_equal(record["v(out)"], OUT)
    assert numpy.array_equal(record["v(clk)"], CLOCK)


def test_header_of_pairs_is_read():
    record = read_wrdata(CASES / "good_names_pairs.txt", ["V(OUT)", "V(CLK)"])
    assert numpy.array_equal(record["V(CLK)"], CLOCK[:3])
    assert numpy.array_equal(record["V(OUT)"], OUT[:3])


def test_one_vector_as_a_string():
    record = read_wrdata(CASES / "good_one.txt", "v(out)")
    assert numpy.array_equal(record["time"], TIME[:3])
    assert numpy.array_equal(record["v(out)"], OUT[:3])


@pytest.mark.parametrize("name, names, message", [
    ("missing.txt", ["v(out)"], "no such file"),
    ("empty.txt", ["v(out)", "v(clk)"], "empty"),
    ("garbled.txt", ["v(out)", "v(clk)"], ":3: does not parse"),
    ("wrong_columns.txt", ["v(out)", "v(clk)"], ":3: 3 columns"),
    ("good_pairs.txt", ["v(out)"], "4 columns, expected 2"),
    ("good_pairs.txt", ["v(out)", "v(clk)", "v(bias)", "v(tail)", "v(mid)"], "5 vectors"),
    ("good_pairs.txt", ["v(out)", "v(clk)", "v(bias)"], "pairs"),
    ("time_backwards.txt", ["v(out)", "v(clk)"], ":3: time goes backwards"),
    ("one_point.txt", ["v(out)", "v(clk)"], "at least 2 points"),
    ("not_finite.txt", ["v(out)", "v(clk)"], ":2: value not finite"),
    ("header_mismatch.txt", ["v(out)", "v(clk)"], "header"),
    ("scales_disagree.txt", ["v(out)", "v(clk)"], ":2: vectors disagree"),
    ("good_names.txt", ["v(clk)", "v(out)"], "header"),
])
def test_bad_input_raises(name, names, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name, names)


@pytest.mark.parametrize("names", [[], ["time"], ["v(out)", "V(OUT)"], [""]])
def test_bad_names_raise(names):
    with pytest.raises(MeasurementError, match="names"):
        read_wrdata(CASES / "good_pairs.txt", names)
