import math

import numpy
import pytest

from bacora import MeasurementError
from bacora.measure import (
    clean_start, clock_frequency, crossings, cycle_amplitudes, cycle_average, duty, envelope_spread_pct,
    frequency, full_swing, in_phase_fundamental, late_mean, settle_time, tap_ratio, worst,
    worst_deviation_pct,
)

VDD = 1.2
PERIOD = 10e-6
ENABLE = 20e-6


def uneven_grid(stop, points):
    # jittered steps, as a simulator takes them
    time = numpy.linspace(0, stop, points)
    jitter = numpy.random.default_rng(1).uniform(-0.3, 0.3, points) * (time[1] - time[0])
    jitter[[0, -1]] = 0
    return numpy.sort(time + jitter)


def clock(time, high_share, high=VDD, edge=0.2e-6, period=PERIOD):
    # trapezoid edges; high time at half level equals the share
    phase = (time % period) / period
    width = edge / period
    shape = [0, high, high, 0, 0]
    corners = [0, width, high_share, high_share + width, 1]
    return numpy.interp(phase, corners, shape)


def started_record(stop, tau, ramp, top=1.0):
    time = uneven_grid(stop, int(stop / PERIOD * 200))
    since = numpy.clip(time - ENABLE, 0, None)
    amplitude = 0.3 * (1 - numpy.exp(-since / tau))
    sine = 0.6 + amplitude * numpy.sin(2 * math.pi * since / PERIOD)
    height = VDD * numpy.minimum(top, 0.5 + since / ramp)
    clk = numpy.where(time >= ENABLE, height * clock(since, 0.5, high=1.0), 0.0)
    return time, clk, sine


def test_crossings_interpolate_each_edge():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert numpy.allclose(crossings(time, value, 0.5, "rise"), [0.25, 2.25])
    assert numpy.allclose(crossings(time, value, 0.5, "fall"), [1.75, 3.75])


@pytest.mark.parametrize("edge", ["up", "Rise", None])
def test_crossings_reject_unknown_edge(edge):
    with pytest.raises(MeasurementError, match="edge"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_crossings_reject_bad_series(time, value):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.5, "rise")


@pytest.mark.parametrize("hertz", [100e3, 37e3])
def test_frequency_of_sine(hertz):
    time = uneven_grid(20 / hertz, 4000)
    value = 0.6 + 0.3 * numpy.sin(2 * math.pi * hertz * time + 0.4)
    assert frequency(time, value, 0.6, 10) == pytest.approx(hertz, rel=1e-4)


def test_frequency_needs_enough_cycles():
    time = uneven_grid(5 * PERIOD, 1000)
    value = numpy.sin(2 * math.pi * time / PERIOD + 0.4)
    with pytest.raises(MeasurementError, match="need 11"):
        frequency(time, value, 0.0, 10)


@pytest.mark.parametrize("cycles", [0, 2.5, True])
def test_frequency_rejects_bad_cycle_count(cycles):
    time = uneven_grid(20 * PERIOD, 4000)
    with pytest.raises(MeasurementError, match="cycles"):
        frequency(time, numpy.sin(2 * math.pi * time / PERIOD), 0.0, cycles)


@pytest.mark.parametrize("share", [0.3, 0.7])
def test_duty_of_square(share):
    time = uneven_grid(20 * PERIOD, 20000)
    assert duty(time, clock(time, share), VDD / 2, 10) == pytest.approx(100 * share, abs=0.1)


def test_duty_without_crossings_raises():
    time = uneven_grid(20 * PERIOD, 20000)
    with pytest.raises(MeasurementError, match="rising crossings"):
        duty(time, clock(time, 0.3), 1.3 * VDD, 10)


def test_full_swing():
    time = uneven_grid(5 * PERIOD, 5000)
    assert full_swing(clock(time, 0.5), VDD)
    assert not full_swing(clock(time, 0.5, high=0.85 * VDD), VDD)
    assert not full_swing(0.15 * VDD + clock(time, 0.5, high=0.85 * VDD), VDD)


def test_clock_frequency_of_full_clock():
    time = uneven_grid(20 * PERIOD, 20000)
    assert clock_frequency(time, clock(time, 0.4), VDD, 10) == pytest.approx(1 / PERIOD, rel=5e-4)


def test_clock_frequency_averages_both_levels():
    # rise time grows 0.5 us a cycle, so the 10% and 90% rises drift apart
    corners, levels = [], []
    for cycle in range(13):
        start = cycle * PERIOD
        rise = 0.2e-6 + cycle * 0.5e-6
        corners += [start, start + rise, start + 0.8 * PERIOD, start + 0.8 * PERIOD + 0.2e-6]
        levels += [0.0, VDD, VDD, 0.0]
    time = uneven_grid(12.5 * PERIOD, 50000)
    clk = numpy.interp(time, corners, levels)
    low, high = 1 / (PERIOD + 0.05e-6), 1 / (PERIOD + 0.45e-6)
    assert clock_frequency(time, clk, VDD, 10) == pytest.approx((low + high) / 2, rel=2e-4)


def test_clock_short_of_full_swing_gives_no_value():
    time = uneven_grid(20 * PERIOD, 20000)
    with pytest.raises(MeasurementError, match="short of 10% to 90%"):
        clock_frequency(time, clock(time, 0.5, high=0.85 * VDD), VDD, 10)


def runt_clock(runt_cycle):
    time = uneven_grid(20 * PERIOD, 20000)
    clk = clock(time, 0.5)
    runt = (time >= runt_cycle * PERIOD) & (time < (runt_cycle + 1) * PERIOD)
    clk[runt] *= 0.5
    return time, clk


def test_clock_runt_in_counted_cycles_raises():
    time, clk = runt_clock(15)
    with pytest.raises(MeasurementError, match="misses"):
        clock_frequency(time, clk, VDD, 10)


def test_clock_runt_before_counted_cycles_is_ignored():
    time, clk = runt_clock(3)
    assert clock_frequency(time, clk, VDD, 10) == pytest.approx(1 / PERIOD, rel=5e-4)


def test_clock_that_stays_high_through_a_dip_raises():
    time = uneven_grid(20 * PERIOD, 20000)
    clk = clock(time, 0.5)
    dip = (time >= 14.5 * PERIOD) & (time < 15.1 * PERIOD)
    clk[dip] = VDD - 0.5 * (VDD - clk[dip])
    with pytest.raises(MeasurementError, match="misses"):
        clock_frequency(time, clk, VDD, 10)


def test_cycle_amplitudes_of_steady_sine():
    time = uneven_grid(20 * PERIOD, 20000)
    ends, amplitudes = cycle_amplitudes(time, 0.6 + 0.3 * numpy.sin(2 * math.pi * time / PERIOD))
    assert ends.size == amplitudes.size == 19
    assert numpy.allclose(ends, PERIOD * numpy.arange(1, 20), atol=1e-9)
    assert numpy.allclose(amplitudes, 0.3, rtol=1e-3)


def test_cycle_amplitudes_follow_growing_envelope():
    time = uneven_grid(20 * PERIOD, 20000)
    envelope = 0.3 * (1 - numpy.exp(-time / (4 * PERIOD)))
    sine = 0.6 + envelope * numpy.sin(2 * math.pi * time / PERIOD)
    ends, amplitudes = cycle_amplitudes(time, sine)
    middle = 0.3 * (1 - numpy.exp(-(ends - PERIOD / 2) / (4 * PERIOD)))
    assert numpy.allclose(amplitudes, middle, rtol=0.03)
    assert numpy.all(numpy.diff(amplitudes) > 0)


def test_cycle_amplitudes_need_crossings_of_centre():
    time = uneven_grid(20 * PERIOD, 20000)
    with pytest.raises(MeasurementError, match="centre"):
        cycle_amplitudes(time, numpy.sin(2 * math.pi * time / PERIOD), centre=2.0)


def test_envelope_spread_of_last_cycles():
    assert envelope_spread_pct([5.0, 1.0, 1.02, 0.98, 1.0], 4) == pytest.approx(4.0)
    assert envelope_spread_pct([1.0, 1.02, 0.98, 1.0, 5.0], 4) == pytest.approx(201.0)


def test_envelope_spread_needs_enough_cycles():
    with pytest.raises(MeasurementError, match="need 10"):
        envelope_spread_pct([1.0] * 9)


def test_settle_time_follows_sine_when_clock_is_early():
    time, clk, sine = started_record(600e-6, tau=40e-6, ramp=100e-6)
    settled = settle_time(time, clk, sine, VDD, ENABLE)
    assert settled == pytest.approx(40e-6 * math.log(50), abs=15e-6)


def test_settle_time_follows_clock_when_sine_is_early():
    time, clk, sine = started_record(600e-6, tau=40e-6, ramp=1000e-6)
    settled = settle_time(time, clk, sine, VDD, ENABLE)
    assert 400e-6 <= settled <= 400e-6 + PERIOD + 0.2e-6


def test_settle_time_of_record_steady_from_enable():
    time, clk, sine = started_record(300e-6, tau=1e-12, ramp=1e-12)
    assert 0 < settle_time(time, clk, sine, VDD, ENABLE) <= PERIOD + 0.2e-6


def test_settle_time_waits_out_a_late_runt():
    time, clk, sine = started_record(600e-6, tau=40e-6, ramp=100e-6)
    runt = (time >= ENABLE + 30 * PERIOD) & (time < ENABLE + 31 * PERIOD)
    clk[runt] *= 0.5
    settled = settle_time(time, clk, sine, VDD, ENABLE)
    assert 31 * PERIOD <= settled <= 31 * PERIOD + 0.2e-6


def test_settle_time_tighter_tolerance_takes_longer():
    time, clk, sine = started_record(600e-6, tau=40e-6, ramp=100e-6)
    settled = settle_time(time, clk, sine, VDD, ENABLE, tolerance_pct=0.5)
    assert settled == pytest.approx(40e-6 * math.log(200), abs=15e-6)


def test_settle_time_raises_when_record_ends_early():
    time, clk, sine = started_record(470e-6, tau=40e-6, ramp=1000e-6)
    with pytest.raises(MeasurementError, match="clock cycles after full swing"):
        settle_time(time, clk, sine, VDD, ENABLE)


def test_settle_time_raises_for_clock_short_of_full_swing():
    time, clk, sine = started_record(600e-6, tau=40e-6, ramp=100e-6, top=0.85)
    with pytest.raises(MeasurementError, match="never swings"):
        settle_time(time, clk, sine, VDD, ENABLE)


def test_settle_time_raises_for_enable_outside_record():
    time, clk, sine = started_record(600e-6, tau=40e-6, ramp=100e-6)
    with pytest.raises(MeasurementError, match="outside"):
        settle_time(time, clk, sine, VDD, 700e-6)


@pytest.mark.parametrize("values, target, expected", [
    ([1.0, -3.0, 2.0], 0.0, -3.0),
    ([-1.0, 3.0, -2.0], 0.0, 3.0),
    ([0.2, 0.5], 0.4, 0.2),
    ([0.5, 0.2], 0.4, 0.2),
])
def test_worst_is_farthest_from_target(values, target, expected):
    assert worst(values, target) == expected


@pytest.mark.parametrize("values, expected", [
    ([99.5, 100.7], 0.7),
    ([100.7, 99.5], 0.7),
    ([100.7, 99.2], -0.8),
    ([99.2, 100.7], -0.8),
])
def test_worst_deviation_keeps_sign(values, expected):
    assert worst_deviation_pct(values, 100.0) == pytest.approx(expected)


@pytest.mark.parametrize("values, reference", [([], 1.0), ([1.0, math.nan], 1.0), ([1.0], 0.0)])
def test_worst_deviation_rejects_bad_input(values, reference):
    with pytest.raises(MeasurementError):
        worst_deviation_pct(values, reference)


def test_cycle_average_of_pulsed_current():
    time = uneven_grid(200e-6, 20000)
    clk = clock(time, 0.5)
    current = 5e-6 + 4e-6 * (clk > VDD / 2)
    assert cycle_average(time, current, clk, VDD / 2, 10) == pytest.approx(7e-6, rel=2e-3)


def test_cycle_average_counts_only_the_last_cycles():
    time = uneven_grid(200e-6, 20000)
    clk = clock(time, 0.5)
    current = numpy.where(time < 80e-6, 50e-6, 3e-6)
    assert cycle_average(time, current, clk, VDD / 2, 10) == pytest.approx(3e-6, rel=1e-6)


def test_cycle_average_needs_enough_cycles():
    time = uneven_grid(50e-6, 5000)
    clk = clock(time, 0.5)
    with pytest.raises(MeasurementError):
        cycle_average(time, numpy.ones_like(time), clk, VDD / 2, 10)


def test_late_mean_weights_uneven_steps():
    time = numpy.array([0.0, 1.0, 2.0, 2.001, 2.002, 4.0])
    value = numpy.array([0.0, 0.0, 1.0, 1.0, 1.0, 1.0])
    assert late_mean(time, value) == pytest.approx(1.0)
    assert late_mean(time, 2 * value - 1) == pytest.approx(1.0)


def tapped_record(decay=math.inf):
    # a swing of 100 mV with a third harmonic; the tap 40 mV in phase, 15 mV in quadrature
    time = uneven_grid(12 * PERIOD, 12000)
    angle = 2 * math.pi * time / PERIOD + 0.7
    envelope = numpy.exp(-time / decay)
    swing = 0.6 + envelope * (0.1 * numpy.sin(angle) + 0.02 * numpy.sin(3 * angle))
    tap = 0.55 + envelope * (0.04 * numpy.sin(angle) + 0.015 * numpy.cos(angle) + 0.01 * numpy.sin(2 * angle))
    return time, swing, tap


def test_in_phase_fundamental_of_tapped_swing():
    time, swing, tap = tapped_record()
    bounds = crossings(time, swing, 0.6, "rise")[1:11]
    whole, part = in_phase_fundamental(time, swing, tap, bounds)
    assert whole == pytest.approx(0.1, rel=1e-3)
    assert part == pytest.approx(0.04, rel=1e-3)


def test_in_phase_fundamental_of_decaying_divider():
    time, swing, _ = tapped_record(decay=30e-6)
    tap = 0.5 + 0.3 * (swing - 0.6)
    bounds = crossings(time, swing, 0.6, "rise")[2:6]
    whole, part = in_phase_fundamental(time, swing, tap, bounds)
    assert part / whole == pytest.approx(0.3, rel=1e-4)
    assert tap_ratio(whole, part, 0.5) == pytest.approx(0.5 / 0.7, rel=1e-4)


def test_tap_ratio_of_known_divider():
    assert tap_ratio(0.1, 0.04, 0.5) == pytest.approx(0.5 * 0.1 / 0.06, rel=1e-12)


@pytest.mark.parametrize("whole, tap, upper", [
    (0.1, 0.1, 0.5), (0.1, 0.12, 0.5), (0.1, -0.04, 0.5), (0.1, 0.04, 0.0), (0.1, math.nan, 0.5),
    ("0.1 V", 0.04, 0.5),
])
def test_tap_ratio_rejects_impossible_swings(whole, tap, upper):
    with pytest.raises(MeasurementError):
        tap_ratio(whole, tap, upper)


@pytest.mark.parametrize("bounds", [[], [20e-6], [40e-6, 30e-6], [-5e-6, 20e-6], [20e-6, 200e-6],
                                    [20e-6, math.nan]])
def test_in_phase_fundamental_rejects_bad_bounds(bounds):
    time, swing, tap = tapped_record()
    with pytest.raises(MeasurementError):
        in_phase_fundamental(time, swing, tap, bounds)


def test_in_phase_fundamental_rejects_garbled_tap():
    time, swing, tap = tapped_record()
    with pytest.raises(MeasurementError, match="points"):
        in_phase_fundamental(time, swing, tap[:-1], [20e-6, 60e-6])
    tap[500] = math.nan
    with pytest.raises(MeasurementError, match="holds NaN"):
        in_phase_fundamental(time, swing, tap, [20e-6, 60e-6])


def test_in_phase_fundamental_of_flat_reference_raises():
    time, _, tap = tapped_record()
    with pytest.raises(MeasurementError, match="no fundamental"):
        in_phase_fundamental(time, numpy.full(time.size, 0.6), tap, [20e-6, 60e-6])


def pulse_train(edges, stop, points=40000):
    # clk from alternating edge times, starting low, 20 ns edges
    time = numpy.linspace(0, stop, points)
    level = numpy.zeros_like(time)
    for index, edge in enumerate(edges):
        step = numpy.clip((time - edge) / 20e-9 + 0.5, 0, 1) * VDD
        level += step if index % 2 == 0 else -step
    return time, level


def settled_edges(first, cycles=14, high=5e-6):
    return [first + k * PERIOD + offset for k in range(cycles) for offset in (0, high)]


def test_clean_start_of_clean_clock():
    time, clk = pulse_train(settled_edges(30e-6), 180e-6)
    found = clean_start(time, clk, VDD, ENABLE)
    assert found["early_edges"] == 0
    assert found["shortest_high_pct"] == pytest.approx(50, abs=0.5)
    assert found["shortest_low_pct"] == pytest.approx(50, abs=0.5)
    assert found["longest_pulse_pct"] == pytest.approx(50, abs=0.5)


def test_clean_start_counts_runt_and_stretched_pulses():
    # a 2 us runt high, then a 13 us low, before the clean cycles
    time, clk = pulse_train([22e-6, 24e-6] + settled_edges(37e-6), 190e-6)
    found = clean_start(time, clk, VDD, ENABLE)
    assert found["early_edges"] == 2
    assert found["shortest_high_pct"] == pytest.approx(20, abs=0.5)
    assert found["shortest_low_pct"] == pytest.approx(50, abs=0.5)
    assert found["longest_pulse_pct"] == pytest.approx(130, abs=0.5)


def test_clean_start_tells_high_from_low():
    # the short pulse is low this time: a swapped edge shows in the other figure
    time, clk = pulse_train([22e-6, 30e-6] + settled_edges(32e-6), 190e-6)
    found = clean_start(time, clk, VDD, ENABLE)
    assert found["early_edges"] == 2
    assert found["shortest_high_pct"] == pytest.approx(50, abs=0.5)
    assert found["shortest_low_pct"] == pytest.approx(20, abs=0.5)


def test_clean_start_ignores_edges_before_enable():
    time, clk = pulse_train([2e-6, 4e-6] + settled_edges(30e-6), 180e-6)
    assert clean_start(time, clk, VDD, ENABLE)["early_edges"] == 0


def test_clean_start_without_whole_cycle_raises():
    time, clk = pulse_train(settled_edges(30e-6, high=8e-6), 180e-6)
    with pytest.raises(MeasurementError, match="whole"):
        clean_start(time, clk, VDD, ENABLE)


@pytest.mark.parametrize("bounds", [(0.6, 0.4), (0, 0.6), ("a", 0.6)])
def test_clean_start_rejects_bad_bounds(bounds):
    time, clk = pulse_train(settled_edges(30e-6), 180e-6)
    with pytest.raises(MeasurementError):
        clean_start(time, clk, VDD, ENABLE, bounds=bounds)


def test_clean_start_needs_enough_cycles():
    time, clk = pulse_train(settled_edges(30e-6, cycles=5), 90e-6)
    with pytest.raises(MeasurementError, match="rises"):
        clean_start(time, clk, VDD, ENABLE)


def test_clean_start_rejects_garbled_clock():
    time, clk = pulse_train(settled_edges(30e-6), 180e-6)
    clk[100] = math.nan
    with pytest.raises(MeasurementError):
        clean_start(time, clk, VDD, ENABLE)
