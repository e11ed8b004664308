"""Run cost of a finished signoff run: ngspice runs per bench, corner and sample, and their times.

Reads the run folders that `signoff run` (or `signoff sim`) leaves under build/signoff/NAME/spec: a
deck's run takes from its command file (run.log.cmd, written at the start) to its log; a command
bench's runs are its subfolders, each from its deck (run.sp) to its log. A run whose log ends with
benches/macro.py's note that it took a finished run's files (the same deck in the same bench) ran no
ngspice: it is counted apart and its time left out. Prints a Markdown table.

    python3 benches/run_cost.py build/signoff/bacora
"""
import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


TAKEN = "[bench] the same input as a finished run"


def runs_of(point):
    # (seconds, stop time in us) of each ngspice run in one point's folder, and the count of runs
    # that took a finished run's files
    found, taken = [], 0
    decks = [point] if (point / "run.log.cmd").is_file() and (point / "run.sp").is_file() else []
    decks += sorted(folder for folder in point.iterdir() if folder.is_dir() and (folder / "run.sp").is_file())
    for folder in decks:
        log = folder / "run.log"
        start = folder / ("run.log.cmd" if folder == point else "run.sp")
        if not log.is_file():
            raise SystemExit(f"{folder}: no run.log, so the run did not finish")
        if TAKEN in log.read_text(errors="replace"):
            taken += 1
            continue
        stops = re.findall(r"^\s*tran\s+\S+\s+(\S+)", (folder / "run.sp").read_text(), re.M | re.I)
        found.append((log.stat().st_mtime - start.stat().st_mtime, [_microseconds(stop) for stop in stops]))
    return found, taken


def _microseconds(text):
    scale = {"u": 1, "m": 1e3, "n": 1e-3}
    match = re.fullmatch(r"([\d.]+)([umn]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1e6) if match else None


def corner_of(name):
    return next((corner for corner in CORNERS if name == corner or name.startswith(corner + "_")), name)


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__)
    spec = Path(argv[0]) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no such folder")
    rows, total = [], 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        by_corner = defaultdict(list)
        taken = 0
        for point in points:
            runs, copies = runs_of(point)
            by_corner[corner_of(point.name)].append(runs)
            taken += copies
        counts = [len(runs) for runs in sum(by_corner.values(), [])]
        if not counts or not sum(counts):
            continue
        means = {corner: statistics.fmean(seconds for runs in groups for seconds, _ in runs)
                 for corner, groups in by_corner.items() if any(groups)}
        slowest = max(means, key=means.get)
        seconds = sum(seconds for groups in by_corner.values() for runs in groups for seconds, _ in runs)
        stops = sorted({stop for groups in by_corner.values() for runs in groups for _, listed in runs
                        for stop in listed if stop})
        total += seconds
        span = f"{min(counts)}" if min(counts) == max(counts) else f"{min(counts)} to {max(counts)}"
        rows.append(f"| {bench.name} | {len(points)} | {span} | {sum(counts)} | {taken} | "
                    f"{'/'.join(f'{stop:g}' for stop in stops) or '-'} | {means[slowest]:.0f} ({slowest}) | "
                    f"{seconds / 60:.1f} |")
    print("| bench | jobs | runs a job | runs | taken from a finished run | transient, us | "
          "mean run, s (slowest corner) | total, min |")
    print("|---|---|---|---|---|---|---|---|")
    print("\n".join(rows))
    print(f"| all | | | | | | | {total / 60:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
