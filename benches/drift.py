import sys

from macro import (TARGET_HZ, TRIM_POINT, SimulationError, corner, error_pct, frequency, trimming,
                   trimming_together)
from bacora import MeasurementError
from bacora.search import nearest_code
from model import bank_shape


def main():
    temp, vdd = corner()
    try:
        # the predicted code and the one above it side by side (the walk reads both)
        code, found = nearest_code(trimming, TARGET_HZ, shape=bank_shape(*TRIM_POINT), together=trimming_together)
        reference = found[code]
        point = frequency(code, temp, vdd, f"box_{code}")
    except (SimulationError, MeasurementError) as failure:
        print(f"drift run failed: {failure}", file=sys.stderr)
        return 1
    print(f"trimmed_code = {code}")
    print(f"trimmed_error_pct = {error_pct(reference):.4f}")
    print(f"drift_pct = {(point - reference) / reference * 100:.4f}")
    print(f"runs = {len(found) + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
