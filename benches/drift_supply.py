import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import macro
from macro import ROOT, SimulationError, _fixture
from bacora import MeasurementError

CODE = 55   # the code that the production search finds at ss_cold
LOW, HIGH = 1.08, 1.32
WORKERS = 4   # ngspice runs at once, one thread each

# each group is fed from a second rail at the high supply, the rest of the macro from the low one
GROUPS = {
    "core": ["XCORE"],
    "amplitude": ["XAMP"],
    "vgnd": ["XVGND"],
    "core_vgnd": ["XCORE", "XVGND"],
    "bias_start_comp": ["XBIAS", "XSTART", "XCOMP"],
}


def split_top(group):
    lines = [".global VDDX"]
    for line in open(os.path.join(ROOT, "spice", "bacora_top.spice")).read().splitlines():
        words = line.split()
        if words and words[0] in GROUPS.get(group, ()):
            line = re.sub(r"\bVDD\b", "VDDX", line)
        lines.append(line)
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"top_{group}.spice")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")
    return path


def frequency(tag, temp, vdd, second, group):
    fixture = re.sub(r"^\.include\s+\S*bacora_top\.spice", f".include {split_top(group)}",
                     _fixture(CODE, os.environ["SIGNOFF_NETLIST"]), flags=re.M)
    return macro.frequency(CODE, temp, vdd, tag, fixture=f"{fixture}\nV_second VDDX 0 {second}\n")


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    jobs = {"low": (LOW, LOW, "none"), "high": (HIGH, HIGH, "none")}
    jobs.update({f"high_{group}": (LOW, HIGH, group) for group in GROUPS})
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            found = dict(zip(jobs, pool.map(lambda tag: frequency(tag, temp, *jobs[tag]), jobs)))
    except (SimulationError, MeasurementError) as failure:
        print(f"supply budget run failed: {failure}", file=sys.stderr)
        return 1
    low = found.pop("low")
    print(f"low_supply_khz = {low / 1e3:.4f}")
    for tag, hertz in found.items():
        print(f"{tag}_pct = {(hertz - low) / low * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
