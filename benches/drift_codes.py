import sys
from concurrent.futures import ThreadPoolExecutor

from macro import TRIM_POINT, SimulationError, frequency
from bacora import MeasurementError

CODES = (2, 36, 61)
BOX = [(temp, vdd) for temp in (0.0, 85.0) for vdd in (1.08, 1.32)]
WORKERS = 3


def main():
    points = [(code, point) for code in CODES for point in [TRIM_POINT] + BOX]
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = {(code, point): pool.submit(frequency, code, *point, f"code_{code}_{point[0]:g}C_{point[1]:g}V")
                    for code, point in points}
            hertz = {key: job.result() for key, job in jobs.items()}
    except (SimulationError, MeasurementError) as failure:
        print(f"drift run failed: {failure}", file=sys.stderr)
        return 1
    worst = {}
    for code in CODES:
        reference = hertz[(code, TRIM_POINT)]
        drifts = {point: (hertz[(code, point)] - reference) / reference * 100 for point in BOX}
        for (temp, vdd), drift in drifts.items():
            print(f"drift_pct_code{code}_{temp:g}c_{round(vdd * 100)} = {drift:.4f}")
        worst[code] = max(drifts.values(), key=abs)
        print(f"drift_pct_code{code} = {worst[code]:.4f}")
        print(f"freq_khz_code{code} = {reference / 1e3:.4f}")
    print(f"drift_pct = {max(worst.values(), key=abs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
