import sys

from macro import TARGET_HZ, TRIM_POINT, SimulationError, error_pct, trimming, trimming_together
from bacora import MeasurementError
from bacora.search import nearest_code
from model import bank_shape


def search():
    # the predicted code and both its neighbours side by side: the row reads both neighbours of the
    # code found, and the walk seldom leaves them
    code, found = nearest_code(trimming, TARGET_HZ, shape=bank_shape(*TRIM_POINT),
                               together=trimming_together, around=(-1, 0, 1))
    if not 0 < code < 63:
        raise MeasurementError(f"the search ended at code {code}, an end code with no neighbour on one side")
    missing = [neighbour for neighbour in (code - 1, code + 1) if neighbour not in found]
    if missing:
        found.update(zip(missing, trimming_together(missing)))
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
    print(f"runs = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
