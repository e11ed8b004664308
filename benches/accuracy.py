"""Accuracy bench (outside CI): the runs that CI makes against the release's, at the corner that signoff
hands over, on the same netlist.

The release ran each oscillator transient for 280 us with the simulator options below, one code a run,
and the start-up bench for 806 us with the restart at 406 us. CI now runs with the configuration's
options (klu, trtol=15), takes codes 2 and 61 in one transient with the trim inputs stepped at 280 us,
and restarts the start-up run at 306 us, 606 us in all. Prints the differences: frequency in percent,
duty in points, V2's amplitude in percent, and the start-up figures.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from macro import CYCLES, SimulationError, _fixture, _header, corner
from macro import run_deck
from bacora import MeasurementError, measure
from bacora.waveform import read_wrdata

RELEASE_OPTIONS = "method=gear reltol=1e-4 cshunt=2e-15 rshunt=1e15"
NODES = ["clk", "v2", "vg"]
WORKERS = 3   # ngspice runs at once, one thread each


def transient(tag, code, temp, vdd, stop, release=False, settings=""):
    header = _header()
    if release:
        header, count = re.subn(r"^(\.option seed=\d+).*$", rf"\1 {RELEASE_OPTIONS}", header, flags=re.M)
        if count != 1:
            raise MeasurementError("the header holds no .option line to replace")
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = f"""Bacora accuracy bench: {tag}
{header}
.include {netlist}
.temp {temp}
.param vdd={vdd}
{_fixture(code, netlist)}
.control
{settings}
save v(CLK) v(xdut.v2) v(xdut.vg)
tran 0.1u {stop} 0 0.1u
wrdata run.txt v(CLK) v(xdut.v2) v(xdut.vg)
.endc
.end
"""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], tag)
    run_deck(folder, deck)
    return read_wrdata(os.path.join(folder, "run.txt"), NODES)


def window(run, start, stop):
    inside = (run["time"] >= start) & (run["time"] <= stop)
    return {name: values[inside] for name, values in run.items()}


def figures(run, vdd):
    hertz = measure.clock_frequency(run["time"], run["clk"], vdd, CYCLES)
    duty = measure.duty(run["time"], run["clk"], vdd / 2, CYCLES)
    _, amplitudes = measure.cycle_amplitudes(run["time"], run["v2"] - run["vg"])
    return hertz, duty, float(amplitudes[-CYCLES:].mean())


def start_figures(run, vdd, enable, stop):
    part = window(run, enable - 1e-6, stop)
    settle = measure.settle_time(part["time"], part["clk"], part["v2"], vdd, enable)
    _, amplitudes = measure.cycle_amplitudes(part["time"], part["v2"], centre=measure.late_mean(part["time"], part["vg"]))
    return settle, measure.envelope_spread_pct(amplitudes, CYCLES), float(amplitudes[-CYCLES:].mean())


def compare(name, new, old):
    print(f"{name}_freq_pct = {(new[0] / old[0] - 1) * 100:.5f}")
    print(f"{name}_duty_points = {new[1] - old[1]:.4f}")
    print(f"{name}_amplitude_pct = {(new[2] / old[2] - 1) * 100:.4f}")


def main():
    temp, vdd = corner()
    restart = "alterparam toff={}\nreset"
    jobs = {
        "release_36": (36, "280u", True, ""),
        "release_2": (2, "280u", True, ""),
        "release_61": (61, "280u", True, ""),
        "release_start": (36, "806u", True, restart.format("405u")),
        "ci_36": (36, "280u", False, ""),
        "ci_range": (2, "520u", False, "alterparam code2=61\nalterparam tcode2=280u\nreset"),
        "ci_start": (36, "606u", False, restart.format("305u")),
    }
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            runs = {tag: pool.submit(transient, tag, code, temp, vdd, stop, release, settings)
                    for tag, (code, stop, release, settings) in jobs.items()}
            runs = {tag: job.result() for tag, job in runs.items()}
        compare("code36", figures(runs["ci_36"], vdd), figures(runs["release_36"], vdd))
        compare("range_code2", figures(window(runs["ci_range"], 0, 280e-6), vdd), figures(runs["release_2"], vdd))
        compare("range_code61", figures(window(runs["ci_range"], 280e-6, 520e-6), vdd), figures(runs["release_61"], vdd))
        for name, new, old in (("first", (5e-6, 304e-6), (5e-6, 404e-6)), ("restart", (306e-6, 606e-6), (406e-6, 806e-6))):
            now = start_figures(runs["ci_start"], vdd, *new)
            then = start_figures(runs["release_start"], vdd, *old)
            print(f"start_{name}_settle_us = {now[0] * 1e6:.3f}")
            print(f"start_{name}_settle_release_us = {then[0] * 1e6:.3f}")
            print(f"start_{name}_spread_pct = {now[1]:.4f}")
            print(f"start_{name}_spread_release_pct = {then[1]:.4f}")
            print(f"start_{name}_amplitude_pct = {(now[2] / then[2] - 1) * 100:.4f}")
    except (SimulationError, MeasurementError, OSError, ValueError) as failure:
        print(f"accuracy bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
