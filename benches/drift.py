import sys

from macro import SimulationError, corner, error_pct, frequency, production_search
from bacora import MeasurementError

TEMP, VDD = 27.0, 1.2


def main():
    temp, vdd = corner()
    try:
        code, found = production_search(TEMP, VDD)
        reference = found[code]
        point = frequency(code, temp, vdd, f"box_{code}")
    except (SimulationError, MeasurementError) as failure:
        print(f"drift run failed: {failure}", file=sys.stderr)
        return 1
    print(f"trimmed_code = {code}")
    print(f"trimmed_error_pct = {error_pct(reference):.4f}")
    print(f"drift_pct = {(point - reference) / reference * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
