"""Mean, sigma and margin in sigma of a sampled row at each corner, from signoff's spec/values.csv."""

import argparse
import csv
import math
import re
import sys
import tomllib

from bacora.errors import MeasurementError

COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(\S+)(?:\s+\S+=\S+)*\s+sample\s+(\d+)")


def read_values(path):
    """{(row, corner): {sample: value}} from a values.csv"""
    try:
        stream = open(path, newline="")
    except OSError as failure:
        raise MeasurementError(f"{path}: {failure.strerror}") from failure
    with stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise MeasurementError(f"{path}: the header is not {','.join(COLUMNS)}")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(line)} fields, need {len(COLUMNS)}")
        row, where, text = line[:3]
        found = WHERE.fullmatch(where.strip())
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not found or not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: cannot read {','.join(line)!r}")
        samples = table.setdefault((row, found.group(1)), {})
        if int(found.group(2)) in samples:
            raise MeasurementError(f"{path}:{number}: sample {found.group(2)} twice")
        samples[int(found.group(2))] = value
    return table


def read_limits(path, rows):
    """{row: (min or None, max or None)} from a limits file's [[spec]] entries"""
    try:
        with open(path, "rb") as stream:
            specs = tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise MeasurementError(f"{path}: {failure}") from failure
    limits = {spec["name"]: (spec.get("min"), spec.get("max")) for spec in specs}
    missing = [row for row in rows if row not in limits or limits[row] == (None, None)]
    if missing:
        raise MeasurementError(f"{path}: no limit for {', '.join(missing)}")
    return {row: limits[row] for row in rows}


def summary(values, samples, low, high):
    """statistics of one row at one corner; a sample with no value is a failed run"""
    extra = sorted(sample for sample in values if not 1 <= sample <= samples)
    if extra:
        raise MeasurementError(f"sample {extra[0]} beyond the {samples} samples run")
    found = [values[sample] for sample in range(1, samples + 1) if sample in values]
    failed_runs = samples - len(found)
    outside = sum((low is not None and value < low) or (high is not None and value > high) for value in found)
    result = {"count": len(found), "failed_runs": failed_runs, "failures": failed_runs + outside,
              "mean": math.nan, "sigma": math.nan, "margin_low": math.nan, "margin_high": math.nan}
    if len(found) >= 2:
        mean = sum(found) / len(found)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in found) / (len(found) - 1))
        result.update(mean=mean, sigma=sigma)
        if sigma > 0:
            result["margin_low"] = (mean - low) / sigma if low is not None else math.nan
            result["margin_high"] = (high - mean) / sigma if high is not None else math.nan
    return result


def report(table, limits, corners, samples):
    lines, good = [], True
    for row, (low, high) in limits.items():
        for corner in corners:
            result = summary(table.get((row, corner), {}), samples, low, high)
            good &= result["failures"] == 0 and result["count"] >= 2
            margins = []
            if low is not None:
                margins.append(f"{result['margin_low']:.2f} sigma above {low:g}")
            if high is not None:
                margins.append(f"{result['margin_high']:.2f} sigma below {high:g}")
            lines.append(
                f"{row} at {corner}: {result['count']} of {samples} samples, mean {result['mean']:.4g}, "
                f"sigma {result['sigma']:.4g}, {', '.join(margins)}; {result['failures']} failures "
                f"({result['failed_runs']} runs gave no value)")
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff sim")
    parser.add_argument("--limits", required=True, help="the limits file that holds the rows")
    parser.add_argument("--rows", required=True, help="row names, with commas between them")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--samples", type=int, required=True, help="samples that each corner ran")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more")
    try:
        limits = read_limits(args.limits, args.rows.split(","))
        table = read_values(args.values)
    except MeasurementError as failure:
        print(f"yield: {failure}", file=sys.stderr)
        return 2
    lines, good = report(table, limits, args.corners.split(","), args.samples)
    print("\n".join(lines))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
