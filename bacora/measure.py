import numpy

from bacora.errors import MeasurementError

EDGES = ("rise", "fall")
LOW_RISE, HIGH_RISE, HIGH_FALL, LOW_FALL = range(4)


def crossings(time, value, level, edge):
    time, value = _series(time, value)
    level = _number(level, "level")
    if edge not in EDGES:
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    below = value < level
    if edge == "rise":
        before = numpy.flatnonzero(below[:-1] & ~below[1:])
    else:
        before = numpy.flatnonzero(~below[:-1] & below[1:])
    after = before + 1
    share = (level - value[before]) / (value[after] - value[before])
    return time[before] + share * (time[after] - time[before])


def frequency(time, value, level, cycles):
    rises = _last_rises(time, value, level, cycles)
    return float(cycles / (rises[-1] - rises[0]))


def duty(time, value, level, cycles):
    rises = _last_rises(time, value, level, cycles)
    falls = numpy.append(crossings(time, value, level, "fall"), numpy.inf)
    falls = falls[numpy.searchsorted(falls, rises[:-1], side="right")]
    if numpy.any(falls >= rises[1:]):
        raise MeasurementError(f"a counted period holds no falling crossing of {level:.4g}")
    shares = (falls - rises[:-1]) / numpy.diff(rises)
    return float(100 * shares.mean())


def full_swing(value, vdd, low=0.1, high=0.9):
    value = _values(value, "value")
    vdd = _supply(vdd)
    return bool(value.min() <= low * vdd and value.max() >= high * vdd)


def clock_frequency(time, clk, vdd, cycles):
    time, clk = _series(time, clk)
    cycles = _count(cycles)
    if not full_swing(clk, vdd):
        raise MeasurementError(
            f"clock spans {clk.min():.4g} V to {clk.max():.4g} V, short of 10% to 90% of {vdd} V")
    low = _last_rises(time, clk, 0.1 * vdd, cycles)
    high = _last_rises(time, clk, 0.9 * vdd, cycles)
    times, _, breaks = _swing_events(time, clk, vdd)
    missed = numpy.flatnonzero(breaks & (times[1:] >= min(low[0], high[0])))
    if missed.size:
        raise MeasurementError(
            f"clock misses 10% or 90% of {vdd} V on a counted cycle near {times[missed[0]]:.6g} s")
    return float((cycles / (low[-1] - low[0]) + cycles / (high[-1] - high[0])) / 2)


def cycle_amplitudes(time, value, centre=None):
    _, ends, amplitudes = _cycles(time, value, centre)
    return ends, amplitudes


def envelope_spread_pct(amplitudes, cycles=10):
    amplitudes = _values(amplitudes, "amplitudes")
    cycles = _count(cycles)
    if amplitudes.size < cycles:
        raise MeasurementError(f"{amplitudes.size} amplitudes, need {cycles}")
    last = amplitudes[-cycles:]
    if last.mean() <= 0:
        raise MeasurementError("mean amplitude is not positive")
    return float((last.max() - last.min()) / last.mean() * 100)


def settle_time(time, clk, sine, vdd, t_enable, tolerance_pct=2.0, cycles=10):
    time, clk = _series(time, clk)
    _, sine = _series(time, sine)
    t_enable = _number(t_enable, "t_enable")
    cycles = _count(cycles)
    if not time[0] <= t_enable < time[-1]:
        raise MeasurementError(f"enable at {t_enable} s lies outside the record")
    after = time >= t_enable
    clock_settled = _clock_settled(time[after], clk[after], vdd, cycles)
    sine_settled = _sine_settled(time[after], sine[after], tolerance_pct, cycles)
    return float(max(clock_settled, sine_settled) - t_enable)


def clean_start(time, clk, vdd, t_enable, cycles=10, bounds=(0.4, 0.6)):
    # the first whole cycle: the first rising edge after enable that begins a cycle whose high and
    # low times are both within bounds times the settled period (the median of the last cycles)
    time, clk = _series(time, clk)
    t_enable = _number(t_enable, "t_enable")
    cycles = _count(cycles)
    low, high = (_number(bound, "bound") for bound in bounds)
    if not 0 < low <= high < 1:
        raise MeasurementError(f"bounds must rise within 0 to 1, not {bounds!r}")
    if not time[0] <= t_enable < time[-1]:
        raise MeasurementError(f"enable at {t_enable} s lies outside the record")
    level = _supply(vdd) / 2
    rises = crossings(time, clk, level, "rise")
    falls = crossings(time, clk, level, "fall")
    rises, falls = rises[rises > t_enable], falls[falls > t_enable]
    if rises.size < cycles + 1:
        raise MeasurementError(f"{rises.size} clock rises after enable, need {cycles + 1}")
    period = float(numpy.median(numpy.diff(rises[-cycles - 1:])))
    edges = numpy.sort(numpy.concatenate((rises, falls)))
    rising = numpy.isin(edges, rises)
    # crossings of one level alternate: each edge's next is of the other kind
    widths = numpy.diff(edges) / period
    highs, lows = widths[rising[:-1]], widths[~rising[:-1]]
    if not highs.size or not lows.size:
        raise MeasurementError("no whole high and low time after enable")
    whole = [index for index in numpy.flatnonzero(rising[:-2])
             if low <= widths[index] <= high and low <= widths[index + 1] <= high]
    if not whole:
        raise MeasurementError("no whole clock cycle after enable")
    return {"early_edges": int(whole[0]), "shortest_high_pct": float(highs.min() * 100),
            "shortest_low_pct": float(lows.min() * 100), "longest_pulse_pct": float(widths.max() * 100)}


def late_mean(time, value):
    time, value = _series(time, value)
    return float(_late_mean(time, value))


def cycle_average(time, value, clock, level, cycles):
    time, value = _series(time, value)
    _, clock = _series(time, clock)
    rises = _last_rises(time, clock, level, cycles)
    inside = (time > rises[0]) & (time < rises[-1])
    times = numpy.concatenate(([rises[0]], time[inside], [rises[-1]]))
    values = numpy.interp(times, time, value)
    area = numpy.sum((values[1:] + values[:-1]) * numpy.diff(times)) / 2
    return float(area / (rises[-1] - rises[0]))


def in_phase_fundamental(time, reference, other, bounds):
    # bounds: the reference's cycle starts, so that the window holds whole cycles
    time, reference = _series(time, reference)
    _, other = _series(time, other)
    bounds = _values(bounds, "bounds")
    if bounds.size < 2:
        raise MeasurementError(f"{bounds.size} cycle bounds, need 2 for a whole cycle")
    if numpy.any(numpy.diff(bounds) <= 0):
        raise MeasurementError("cycle bounds are not increasing")
    first, last = bounds[0], bounds[-1]
    if first < time[0] or last > time[-1]:
        raise MeasurementError(f"cycles {first:.6g} s to {last:.6g} s lie outside the record")
    inside = (time > first) & (time < last)
    times = numpy.concatenate(([first], time[inside], [last]))
    turn = numpy.exp(-2j * numpy.pi * (bounds.size - 1) * (times - first) / (last - first))

    def component(value):
        values = numpy.interp(times, time, value)
        values = values - _trapezoid(times, values) / (last - first)
        return 2 * _trapezoid(times, values * turn) / (last - first)

    swing, tap = component(reference), component(other)
    amplitude = abs(swing)
    if amplitude <= 1e-9 * numpy.abs(reference).max():
        raise MeasurementError("reference has no fundamental over the cycles")
    return float(amplitude), float((tap * numpy.conj(swing)).real / amplitude)


def tap_ratio(whole, tap, upper):
    # r over r4 for a resistor tapped at its upper part's far end: upper is that part over r4
    whole = _number(whole, "whole")
    tap = _number(tap, "tap")
    upper = _number(upper, "upper")
    if upper <= 0:
        raise MeasurementError(f"upper part must be positive, not {upper}")
    if not 0 < tap < whole:
        raise MeasurementError(f"tap swing {tap:.4g} lies outside 0 to the whole swing {whole:.4g}")
    return float(upper * whole / (whole - tap))


def worst(values, target):
    values = _values(values, "values")
    target = _number(target, "target")
    return float(values[numpy.argmax(numpy.abs(values - target))])


def worst_deviation_pct(values, reference):
    values = _values(values, "values")
    reference = _number(reference, "reference")
    if reference == 0:
        raise MeasurementError("reference is zero")
    return worst((values - reference) / abs(reference) * 100, 0)


def _last_rises(time, value, level, cycles):
    cycles = _count(cycles)
    rises = crossings(time, value, level, "rise")
    if rises.size < cycles + 1:
        raise MeasurementError(
            f"{rises.size} rising crossings of {level:.4g}, need {cycles + 1} for {cycles} cycles")
    rises = rises[-cycles - 1:]
    if rises[-1] <= rises[0]:
        raise MeasurementError("counted cycles take no time")
    return rises


def _swing_events(time, clock, vdd):
    vdd = _supply(vdd)
    parts = [
        (crossings(time, clock, 0.1 * vdd, "rise"), LOW_RISE),
        (crossings(time, clock, 0.9 * vdd, "rise"), HIGH_RISE),
        (crossings(time, clock, 0.9 * vdd, "fall"), HIGH_FALL),
        (crossings(time, clock, 0.1 * vdd, "fall"), LOW_FALL),
    ]
    times = numpy.concatenate([found for found, _ in parts])
    kinds = numpy.concatenate([numpy.full(found.size, kind) for found, kind in parts])
    order = numpy.lexsort((kinds, times))
    times, kinds = times[order], kinds[order]
    # a full swing steps low rise, high rise, high fall, low fall in turn
    breaks = kinds[1:] != (kinds[:-1] + 1) % 4
    return times, kinds, breaks


def _clock_settled(time, clock, vdd, cycles):
    times, kinds, breaks = _swing_events(time, clock, vdd)
    broken = numpy.flatnonzero(breaks)
    first = broken[-1] + 1 if broken.size else 0
    steps = list(zip(kinds[first:-1], kinds[first + 1:]))
    full = [index for index, step in enumerate(steps)
            if step in ((LOW_RISE, HIGH_RISE), (HIGH_FALL, LOW_FALL))]
    if not full:
        raise MeasurementError(f"clock never swings from 10% to 90% of {vdd} V after enable")
    settled = times[first + full[0] + 1]
    later = numpy.count_nonzero((kinds == HIGH_RISE) & (times > settled))
    if later < cycles:
        raise MeasurementError(f"record ends {later} clock cycles after full swing, need {cycles}")
    return settled


def _sine_settled(time, sine, tolerance_pct, cycles):
    starts, ends, amplitudes = _cycles(time, sine, None)
    if amplitudes.size < cycles:
        raise MeasurementError(f"{amplitudes.size} sine cycles after enable, need {cycles}")
    final = amplitudes[-cycles:].mean()
    if final <= 0:
        raise MeasurementError("final sine amplitude is not positive")
    outside = numpy.flatnonzero(numpy.abs(amplitudes - final) > tolerance_pct / 100 * final)
    if not outside.size:
        return starts[0]
    later = amplitudes.size - outside[-1] - 1
    if later < cycles:
        raise MeasurementError(f"record ends {later} sine cycles after settling, need {cycles}")
    return ends[outside[-1]]


def _cycles(time, value, centre):
    time, value = _series(time, value)
    centre = _late_mean(time, value) if centre is None else _number(centre, "centre")
    rises = crossings(time, value, centre, "rise")
    if rises.size < 2:
        raise MeasurementError(f"{rises.size} rising crossings of centre {centre:.4g}, need 2")
    bounds = numpy.searchsorted(time, rises)
    inside = value[:bounds[-1]]
    highest = numpy.maximum.reduceat(inside, bounds[:-1])
    lowest = numpy.minimum.reduceat(inside, bounds[:-1])
    return rises[:-1], rises[1:], (highest - lowest) / 2


def _trapezoid(times, values):
    return numpy.sum((values[1:] + values[:-1]) * numpy.diff(times)) / 2


def _late_mean(time, value):
    # time-weighted: simulator steps are uneven
    middle = (time[0] + time[-1]) / 2
    late = time > middle
    times = numpy.concatenate(([middle], time[late]))
    values = numpy.concatenate(([numpy.interp(middle, time, value)], value[late]))
    area = numpy.sum((values[1:] + values[:-1]) * numpy.diff(times)) / 2
    return area / (times[-1] - times[0])


def _series(time, value):
    time = _values(time, "time")
    value = _values(value, "value")
    if time.size != value.size:
        raise MeasurementError(f"time has {time.size} points, value {value.size}")
    if time.size < 2:
        raise MeasurementError("fewer than 2 points")
    if numpy.any(numpy.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError("time is not increasing")
    return time, value


def _values(values, what):
    try:
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is not numeric") from None
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{what} must be a non-empty 1-D array")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError(f"{what} holds NaN or infinity")
    return values


def _number(number, what):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is not a number: {number!r}") from None
    if not numpy.isfinite(number):
        raise MeasurementError(f"{what} is not finite")
    return number


def _supply(vdd):
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise MeasurementError(f"vdd must be positive, not {vdd}")
    return vdd


def _count(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)) or cycles < 1:
        raise MeasurementError(f"cycles must be a positive whole number, not {cycles!r}")
    return int(cycles)
