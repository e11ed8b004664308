from bacora.errors import MeasurementError

TOP_CODE = 63
RESET_CODE = 36
FIRST_CODES = (16, 48)


def nearest_code(measure, target, found=None, first=FIRST_CODES, shape=None, start=RESET_CODE,
                 together=None, around=(0, 1)):
    """The code whose frequency lies nearest the target, from few runs of measure(code).

    The banks fall by one step of R a code, so the period is nearly linear in the code: two runs
    predict the crossing, and the walk from there finds the codes on both sides of it. With shape,
    the banks' R(code), one run at start predicts the second code (the period taken as
    proportional to R), and the two runs predict the crossing. found holds the frequencies already
    known and gains the new ones.

    together(codes), when given, measures several codes side by side and returns their
    frequencies in order: the predicted code's offsets in around (the predicted code and the one
    above it, which the walk always reads) are then measured at once before the walk, and the walk
    measures whatever else it reads one code at a time. The code found is the same either way.
    """
    found = {} if found is None else found
    target = _positive(target, "target")

    def at(code):
        if code not in found:
            found[code] = _positive(measure(code), f"frequency at code {code}")
        return found[code]

    def ahead(code):
        wanted = sorted({code + step for step in around} - set(found))
        wanted = [c for c in wanted if 0 <= c <= TOP_CODE]
        if together is not None and len(wanted) > 1:
            for c, hertz in zip(wanted, together(wanted)):
                found[c] = _positive(hertz, f"frequency at code {c}")

    if shape is None:
        code = predicted_code(at, target, first)
    else:
        ohms = {code: _positive(shape(code), f"R at code {code}") for code in range(TOP_CODE + 1)}
        scale = ohms[start] * at(start)
        second = min(ohms, key=lambda code: abs(scale / ohms[code] - target))
        code = start if second == start else predicted_code(at, target, tuple(sorted((start, second))))
    ahead(code)
    while code > 0 and at(code) > target:
        code -= 1
    while code < TOP_CODE and at(code + 1) <= target:
        code += 1
    if code < TOP_CODE and abs(at(code + 1) - target) < abs(at(code) - target):
        code += 1
    return code, found


def predicted_code(measure, target, first=FIRST_CODES):
    """The code at which the period, linear in the code through the first two, meets the target's."""
    low, high = first
    if not 0 <= low < high <= TOP_CODE:
        raise MeasurementError(f"first codes {first} must be two rising codes from 0 to {TOP_CODE}")
    period_low = 1 / _positive(measure(low), f"frequency at code {low}")
    period_high = 1 / _positive(measure(high), f"frequency at code {high}")
    if period_high >= period_low:
        raise MeasurementError(f"the clock is no faster at code {high} than at code {low}")
    share = (period_low - 1 / _positive(target, "target")) / (period_low - period_high)
    return min(TOP_CODE, max(0, round(low + share * (high - low))))


def _positive(number, what):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is not a number: {number!r}") from None
    if not number > 0 or number == float("inf"):
        raise MeasurementError(f"{what} must be positive and finite, not {number}")
    return number
