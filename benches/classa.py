import os
import re
import sys

import numpy

from macro import CYCLES, STOP, SimulationError, _fixture, _header, corner, run_deck
from bacora import MeasurementError, measure
from bacora.waveform import read_wrdata

CODES = (2, 36, 61)
LIMIT_PCT = 50.0

# each class-a branch whose current carries the signal: the device that starves first on a peak
BRANCHES = {
    "vg_source": "xvgnd.xm2",
    "vg_fold": "xvgnd.xpc",
    **{f"cc{n}_x": f"xcore.xcc{n}.xmo" for n in (1, 2, 3)},
    **{f"cc{n}_copy": f"xcore.xcc{n}.xmc" for n in (1, 2, 3)},
    **{f"cc{n}_z": f"xcore.xcc{n}.xmzm" for n in (1, 2, 3)},
}


def probe(path):
    model = "pmos" if path.rsplit(".", 1)[1] in ("xm2", "xpc", "xmo", "xmc") else "nmos"
    return f"@n.xdut.{path}.nsg13_lv_{model}[ids]"


def currents(code, temp, vdd, netlist):
    names = list(BRANCHES)
    probes = " ".join(probe(BRANCHES[name]) for name in names)
    deck = f"""Bacora class-a branches at code {code}
{_header()}
.include {netlist}
.temp {temp}
.param vdd={vdd}
{_fixture(code, netlist)}
.control
save v(CLK) {probes}
tran 0.1u {STOP} 0 0.1u
wrdata branches.txt v(CLK) {probes}
.endc
.end
"""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], f"code_{code}")
    run_deck(folder, deck)
    run = read_wrdata(os.path.join(folder, "branches.txt"), ["clk"] + names)
    hertz = measure.clock_frequency(run["time"], run["clk"], vdd, CYCLES)
    rises = measure.crossings(run["time"], run["clk"], vdd / 2, "rise")
    if rises.size < CYCLES + 1:
        raise MeasurementError(f"{rises.size} clock rises at code {code}, need {CYCLES + 1}")
    settled = (run["time"] >= rises[-CYCLES - 1]) & (run["time"] <= rises[-1])
    least = {}
    for name in names:
        current = numpy.abs(run[name])
        bias = measure.cycle_average(run["time"], current, run["clk"], vdd / 2, CYCLES)
        if not bias > 0:
            raise MeasurementError(f"no current in {name} at code {code}")
        least[name] = current[settled].min() / bias * 100
    return hertz, least


def main():
    temp, vdd = corner()
    netlist = os.environ["SIGNOFF_NETLIST"]
    if not re.search(r"^\.subckt\s+iccii_n\b", open(netlist).read(), re.M | re.I):
        print("class-a bench needs the schematic core (signoff sim --schematic): the drawn core's "
              "devices are renumbered", file=sys.stderr)
        return 1
    worst = {}
    try:
        for code in CODES:
            hertz, least = currents(code, temp, vdd, netlist)
            for name, value in least.items():
                print(f"least_pct_{name}_code{code} = {value:.2f}")
            branch = min(least, key=least.get)
            worst[code] = least[branch]
            print(f"freq_khz_code{code} = {hertz / 1e3:.4f}")
            print(f"least_pct_code{code} = {least[branch]:.2f}")
            print(f"least_branch_code{code} = {list(BRANCHES).index(branch)}")
    except (SimulationError, MeasurementError) as failure:
        print(f"class-a bench failed: {failure}", file=sys.stderr)
        return 1
    print(f"least_pct = {min(worst.values()):.2f}")
    print(f"codes_under_limit = {sum(value < LIMIT_PCT for value in worst.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
