import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from macro import CYCLES, ROOT, STOP, SimulationError, _fixture, _header, _spiceinit
from bacora import MeasurementError, measure
from bacora.waveform import read_wrdata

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
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.path.join(os.environ["SIGNOFF_DIR"], tag)
    os.makedirs(folder, exist_ok=True)
    _spiceinit(folder)
    fixture = re.sub(r"^\.include\s+\S*bacora_top\.spice", f".include {split_top(group)}",
                     _fixture(CODE, netlist), flags=re.M)
    deck = f"""Bacora clock frequency, code {CODE}, {temp} C, {vdd} V, {group} at {second} V
{_header()}
.include {netlist}
.temp {temp}
.param vdd={vdd}
{fixture}
V_second VDDX 0 {second}
.control
save v(CLK)
tran 0.1u {STOP} 0 0.1u
wrdata clock.txt v(CLK)
.endc
.end
"""
    with open(os.path.join(folder, "run.sp"), "w") as out:
        out.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise SimulationError(f"ngspice failed in {folder}")
    run = read_wrdata(os.path.join(folder, "clock.txt"), ["clk"])
    return measure.clock_frequency(run["time"], run["clk"], vdd, CYCLES)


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
