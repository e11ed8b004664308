import sys

from macro import TARGET_HZ, SimulationError, corner, error_pct, frequency
from bacora import MeasurementError
from bacora.search import nearest_code

TEMP, VDD = 27.0, 1.2


def main():
    temp, vdd = corner()
    try:
        code, found = nearest_code(lambda trial: frequency(trial, TEMP, VDD, f"code_{trial}"), TARGET_HZ)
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
