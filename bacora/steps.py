import math

import numpy

from bacora.errors import MeasurementError

TOP_CODE = 63


def code_frequencies(ohms, hertz):
    """The clock at every code, from the banks' R at every code and the clock at some of them.

    The code reaches the clock only through the banks' R, so f is a function of R alone. Between two
    codes that were run, log f is taken as linear in log R (a local power law), and the banks' own
    R(code) carries the steps, the carries and the switches' share.
    """
    ohms = _by_code(ohms, "R")
    missing = [code for code in range(TOP_CODE + 1) if code not in ohms]
    if missing:
        raise MeasurementError(f"no bank resistance at codes {missing}")
    hertz = _by_code(hertz, "frequency")
    if len(hertz) < 2:
        raise MeasurementError(f"{len(hertz)} run codes, need two at least")
    known = sorted(hertz, key=lambda code: ohms[code])
    x = numpy.log([ohms[code] for code in known])
    y = numpy.log([hertz[code] for code in known])
    if numpy.any(numpy.diff(x) <= 0):
        raise MeasurementError("two run codes have the same bank resistance")
    result = {}
    for code in range(TOP_CODE + 1):
        point = math.log(ohms[code])
        segment = min(max(int(numpy.searchsorted(x, point)) - 1, 0), len(x) - 2)
        slope = (y[segment + 1] - y[segment]) / (x[segment + 1] - x[segment])
        result[code] = float(math.exp(y[segment] + slope * (point - x[segment])))
    for code, value in hertz.items():
        result[code] = value
    return result


def code_steps_pct(frequencies):
    """f(code + 1) over f(code), less one, in percent, for codes 0 to 62."""
    frequencies = _by_code(frequencies, "frequency")
    missing = [code for code in range(TOP_CODE + 1) if code not in frequencies]
    if missing:
        raise MeasurementError(f"no frequency at codes {missing}")
    return {code: (frequencies[code + 1] / frequencies[code] - 1) * 100 for code in range(TOP_CODE)}


def _by_code(values, what):
    if not values:
        raise MeasurementError(f"no {what} given")
    checked = {}
    for code, value in values.items():
        if not isinstance(code, int) or not 0 <= code <= TOP_CODE:
            raise MeasurementError(f"code {code!r} is not one of 0 to {TOP_CODE}")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"{what} at code {code} is not a number: {value!r}") from None
        if not value > 0 or math.isinf(value):
            raise MeasurementError(f"{what} at code {code} must be positive and finite, not {value}")
        checked[code] = value
    return checked
