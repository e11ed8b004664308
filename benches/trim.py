import sys

from macro import SimulationError, error_pct, frequency, predicted_code
from bacora import MeasurementError

TEMP, VDD = 27.0, 1.2


def search():
    found = {}

    def at(code):
        if code not in found:
            found[code] = frequency(code, TEMP, VDD, f"code_{code}")
        return found[code]

    code = predicted_code(TEMP, VDD)
    for _ in range(12):
        best = min((c for c in (code - 1, code, code + 1) if 0 <= c <= 63), key=lambda c: abs(error_pct(at(c))))
        if best == code:
            break
        code = best
    else:
        raise MeasurementError(f"the search moved for 12 steps without a best code, last at {code}")
    if not 0 < code < 63:
        raise MeasurementError(f"best code {code} is an end code: it has no neighbour on one side")
    return code, found


def main():
    try:
        code, found = search()
    except (SimulationError, MeasurementError) as failure:
        print(f"trim search failed: {failure}", file=sys.stderr)
        return 1
    best = abs(error_pct(found[code]))
    nearer = min(abs(error_pct(found[code - 1])), abs(error_pct(found[code + 1])))
    print(f"best_code = {code}")
    print(f"best_freq_khz = {found[code] / 1e3:.5f}")
    print(f"best_error_pct = {error_pct(found[code]):.4f}")
    print(f"neighbour_margin_pct = {nearer - best:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
