import pytest

from bacora import MeasurementError
from bacora.steps import code_frequencies, code_steps_pct


def linear_bank(step=4e3, fixed=300e3):
    return {code: fixed + (63 - code) * step for code in range(64)}


def power_law(ohms, codes, exponent=1.0):
    return {code: 3e10 / ohms[code] ** exponent for code in codes}


def test_power_law_between_run_codes_is_exact():
    ohms = linear_bank()
    found = code_frequencies(ohms, power_law(ohms, (0, 32, 63)))
    steps = code_steps_pct(found)
    assert steps[62] == pytest.approx(304 / 300 * 100 - 100, rel=1e-9)
    assert steps[0] == pytest.approx(552 / 548 * 100 - 100, rel=1e-9)
    assert max(steps, key=steps.get) == 62


def test_steeper_law_doubles_the_steps():
    ohms = linear_bank()
    steps = code_steps_pct(code_frequencies(ohms, power_law(ohms, (0, 63), exponent=2.0)))
    assert steps[62] == pytest.approx((304 / 300) ** 2 * 100 - 100, rel=1e-9)
    assert steps[62] > 2.6


def test_bank_carry_error_shows_as_a_large_step():
    ohms = linear_bank()
    for code in range(56, 64):
        ohms[code] -= 1.5e3
    steps = code_steps_pct(code_frequencies(ohms, power_law(ohms, (0, 40, 63))))
    assert max(steps, key=steps.get) == 55
    assert steps[55] == pytest.approx((ohms[55] / ohms[56] - 1) * 100, rel=1e-6)


def test_folding_clock_gives_a_negative_step():
    ohms = linear_bank()
    hertz = power_law(ohms, (0, 32, 56))
    hertz[63] = hertz[56] * 0.96
    steps = code_steps_pct(code_frequencies(ohms, hertz))
    assert min(steps.values()) < 0
    assert min(steps, key=steps.get) >= 56


def test_run_order_does_not_matter():
    ohms = linear_bank()
    hertz = power_law(ohms, (0, 20, 50, 63), exponent=0.8)
    hertz[50] *= 1.01
    forward = code_frequencies(ohms, hertz)
    backward = code_frequencies(dict(reversed(list(ohms.items()))), dict(reversed(list(hertz.items()))))
    assert forward == pytest.approx(backward, rel=1e-12)


def test_run_codes_keep_their_own_frequency():
    ohms = linear_bank()
    hertz = power_law(ohms, (0, 36, 63))
    hertz[36] *= 1.02
    assert code_frequencies(ohms, hertz)[36] == hertz[36]


@pytest.mark.parametrize("ohms, hertz", [
    ({code: 3e5 for code in range(63)}, {0: 1e5, 63: 1.2e5}),
    (linear_bank(), {0: 1e5}),
    (linear_bank(), {0: 1e5, 63: "fast"}),
    (linear_bank(), {0: 1e5, 64: 1.2e5}),
    (linear_bank(), {0: 1e5, 63: -1.0}),
    (dict(linear_bank(), **{"63": 3e5}), {0: 1e5, 63: 1.2e5}),
])
def test_garbled_input_fails(ohms, hertz):
    with pytest.raises(MeasurementError):
        code_steps_pct(code_frequencies(ohms, hertz))


def test_two_run_codes_at_one_resistance_fail():
    ohms = linear_bank()
    ohms[10] = ohms[11]
    with pytest.raises(MeasurementError):
        code_frequencies(ohms, {10: 1e5, 11: 1.01e5})


def test_missing_frequency_fails():
    with pytest.raises(MeasurementError):
        code_steps_pct({code: 1e5 for code in range(63)})
