"""Mean, sigma and margin in sigma of a sampled row at each corner, from signoff's spec/values.csv."""

import argparse
import csv
import math
import re
import sys
import tomllib

from bacora.errors import MeasurementError

COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(\S+(?:\s+\S+=\S+)*)\s+sample\s+(\d+)")


def read_values(path):
    """{(row, point): {sample: value}} from a values.csv; a point is the corner and any at values"""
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
        samples = table.setdefault((row, " ".join(found.group(1).split())), {})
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
    outside = [sample for sample in sorted(values)
               if (low is not None and values[sample] < low) or (high is not None and values[sample] > high)]
    result = {"count": len(found), "failed_runs": failed_runs, "failures": failed_runs + len(outside),
              "outside": outside, "mean": math.nan, "sigma": math.nan, "margin_low": math.nan,
              "margin_high": math.nan, "least": None, "most": None}
    if found:
        result["least"] = min(values, key=values.get)
        result["most"] = max(values, key=values.get)
    if len(found) >= 2:
        mean = sum(found) / len(found)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in found) / (len(found) - 1))
        result.update(mean=mean, sigma=sigma)
        if sigma > 0:
            result["margin_low"] = (mean - low) / sigma if low is not None else math.nan
            result["margin_high"] = (high - mean) / sigma if high is not None else math.nan
    return result


def points(table, row, corner):
    """the points of a row at a corner: the corner alone, or the corner with each of its at values"""
    found = sorted(point for name, point in table if name == row and point.split()[0] == corner)
    return found or [corner]


def report(table, limits, corners, samples):
    lines, good = [], True
    for row, (low, high) in limits.items():
        for corner in corners:
            for point in points(table, row, corner):
                values = table.get((row, point), {})
                result = summary(values, samples, low, high)
                good &= result["failures"] == 0 and result["count"] >= 2
                margins = []
                if low is not None:
                    margins.append(f"{result['margin_low']:.2f} sigma above {low:g}")
                if high is not None:
                    margins.append(f"{result['margin_high']:.2f} sigma below {high:g}")
                extremes = ""
                if result["count"]:
                    extremes = (f", least {values[result['least']]:.4g} (sample {result['least']}), "
                                f"most {values[result['most']]:.4g} (sample {result['most']})")
                outside = ", ".join(f"{sample} ({values[sample]:.4g})" for sample in result["outside"])
                lines.append(
                    f"{row} at {point}: {result['count']} of {samples} samples, mean {result['mean']:.4g}, "
                    f"sigma {result['sigma']:.4g}{extremes}, {', '.join(margins)}; {result['failures']} failures "
                    f"({result['failed_runs']} runs gave no value)"
                    + (f"; outside the limit: samples {outside}" if outside else ""))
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
