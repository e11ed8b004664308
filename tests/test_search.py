import math

import pytest

from bacora import MeasurementError
from bacora.search import nearest_code

TARGET = 100e3


def bank(ratio, bend=0.0):
    # the banks' R falls one step a code; bend compresses the top codes as the conveyors do
    def hertz(code):
        resistance = 565.6 - 4.2 * code
        return ratio * TARGET * 400.0 / resistance * (1 - bend * (code / 63) ** 3)
    return hertz


class Counted:
    def __init__(self, hertz):
        self.hertz, self.codes = hertz, []

    def __call__(self, code):
        self.codes.append(code)
        return self.hertz(code)


def exhaustive(hertz):
    return min(range(64), key=lambda code: abs(hertz(code) - TARGET))


@pytest.mark.parametrize("ratio", [0.72, 0.85, 0.93, 1.0, 1.08, 1.2, 1.3])
@pytest.mark.parametrize("bend", [0.0, 0.05])
def test_finds_the_nearest_code(ratio, bend):
    hertz = bank(ratio, bend)
    runs = Counted(hertz)
    code, found = nearest_code(runs, TARGET)
    assert code == exhaustive(hertz)
    assert len(runs.codes) == len(set(runs.codes)) <= 6
    assert set(found) == set(runs.codes)


def test_takes_four_runs_when_the_bank_is_linear():
    runs = Counted(bank(1.0))
    code, _ = nearest_code(runs, TARGET)
    assert runs.codes[:2] == [16, 48]
    assert len(runs.codes) == 4
    assert code in runs.codes


def test_keeps_the_nearer_of_the_bracket_in_both_orders():
    hertz = {code: 99.7e3 + 1e3 * (code - 30) for code in range(64)}
    hertz[31] = 100.2e3
    assert nearest_code(hertz.__getitem__, TARGET)[0] == 31
    hertz[31] = 100.4e3
    assert nearest_code(hertz.__getitem__, TARGET)[0] == 30


def test_uses_what_is_already_known():
    hertz = bank(1.0)
    known = {code: hertz(code) for code in range(64)}
    runs = Counted(hertz)
    code, found = nearest_code(runs, TARGET, found=dict(known))
    assert runs.codes == []
    assert code == exhaustive(hertz)


def test_stops_at_the_end_codes():
    assert nearest_code(bank(1.6), TARGET)[0] == 0
    assert nearest_code(bank(0.5), TARGET)[0] == 63


def test_rejects_a_clock_that_does_not_rise_with_the_code():
    with pytest.raises(MeasurementError, match="no faster"):
        nearest_code(lambda code: 200e3 - 1e3 * code, TARGET)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, "fast", None])
def test_rejects_a_bad_frequency(value):
    with pytest.raises(MeasurementError):
        nearest_code(lambda code: value, TARGET)


@pytest.mark.parametrize("first", [(48, 16), (16, 16), (-1, 20), (20, 64)])
def test_rejects_bad_first_codes(first):
    with pytest.raises(MeasurementError, match="first codes"):
        nearest_code(bank(1.0), TARGET, first=first)


def resistance(code):
    return 565.6 - 4.2 * code


@pytest.mark.parametrize("ratio", [0.72, 0.85, 0.93, 1.0, 1.08, 1.2, 1.3])
@pytest.mark.parametrize("bend", [0.0, 0.05])
def test_finds_the_nearest_code_from_the_reset_code_and_the_banks(ratio, bend):
    hertz = bank(ratio, bend)
    runs = Counted(hertz)
    code, _ = nearest_code(runs, TARGET, shape=resistance)
    assert code == exhaustive(hertz)
    assert runs.codes[0] == 36
    assert len(runs.codes) == len(set(runs.codes)) <= 5


def test_takes_three_runs_when_the_banks_set_the_period():
    # the reset code, the predicted code and its neighbour across the target
    runs = Counted(bank(1.0))
    code, _ = nearest_code(runs, TARGET, shape=resistance)
    assert runs.codes == [36, 39, 40]
    assert code == 39


def test_rejects_a_bad_bank():
    with pytest.raises(MeasurementError, match="R at code"):
        nearest_code(bank(1.0), TARGET, shape=lambda code: 400.0 - 10.0 * code)


class Batched(Counted):
    """Counts runs, and keeps the codes measured side by side in each call of together."""

    def __init__(self, hertz):
        super().__init__(hertz)
        self.batches = []

    def together(self, codes):
        self.batches.append(list(codes))
        return [self(code) for code in codes]


@pytest.mark.parametrize("ratio", [0.72, 0.85, 0.93, 1.0, 1.08, 1.2, 1.3])
@pytest.mark.parametrize("bend", [0.0, 0.05])
@pytest.mark.parametrize("around", [(0, 1), (-1, 0, 1)])
def test_runs_side_by_side_find_the_same_code(ratio, bend, around):
    hertz = bank(ratio, bend)
    alone = Counted(hertz)
    expected, _ = nearest_code(alone, TARGET, shape=resistance)
    runs = Batched(hertz)
    code, found = nearest_code(runs, TARGET, shape=resistance, together=runs.together, around=around)
    assert code == expected == exhaustive(hertz)
    assert len(runs.codes) == len(set(runs.codes)) == len(found)
    assert len(runs.batches) <= 1
    # at most one more run than the search alone, and the predicted code and the one above it at once
    assert len(runs.codes) <= len(alone.codes) + len(around) - 1


def test_the_predicted_code_and_the_one_above_run_at_once():
    runs = Batched(bank(1.0))
    code, _ = nearest_code(runs, TARGET, shape=resistance, together=runs.together)
    assert runs.codes == [36, 39, 40]
    assert runs.batches == []  # 39 was the second run already, so only 40 is left: one run, alone
    assert code == 39


def test_side_by_side_runs_from_the_first_codes():
    runs = Batched(bank(0.85, 0.05))
    code, _ = nearest_code(runs, TARGET, together=runs.together, around=(-1, 0, 1))
    assert runs.codes[:2] == [16, 48]
    assert len(runs.batches) == 1 and len(runs.batches[0]) >= 2
    assert code == exhaustive(bank(0.85, 0.05))
