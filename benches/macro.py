import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bacora import measure  # noqa: E402
from bacora.waveform import read_wrdata  # noqa: E402

TARGET_HZ = 100e3
TRIM_POINT = (27.0, 1.2)
CYCLES = 10
STOP = "280u"
MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


def corner():
    return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])


def _header():
    # the corner's models, seed and options; temperature and supply are set per run
    lines = open(os.environ["SIGNOFF_HEADER"]).read().splitlines()
    return "\n".join(line for line in lines if not re.match(r"\s*\.(temp|param\s+vdd)\b", line, re.I))


def _fixture(code, netlist):
    # a level that signoff hands over in the netlist (a drawn core, say) is not included again
    listed = set(re.findall(r"^\.subckt\s+(\S+)", open(netlist).read(), re.M | re.I))

    def include(match):
        name = os.path.splitext(os.path.basename(match.group(1)))[0]
        return "" if name in listed else f".include {os.path.join(ROOT, match.group(1))}"

    text = open(os.path.join(ROOT, "benches", "macro.inc")).read()
    text = re.sub(r"^\.include\s+(\S+)", include, text, flags=re.M)
    return text.replace(".param code=36", f".param code={code}")


def _spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {os.path.join(osdi, m)}" for m in MODELS]
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("\n".join(lines) + "\n")


def run_deck(folder, deck, models=True):
    """Write the deck into its folder, run ngspice there, keep its log, and fail on any error."""
    os.makedirs(folder, exist_ok=True)
    if models:
        _spiceinit(folder)
    with open(os.path.join(folder, "run.sp"), "w") as out:
        out.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(text)
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        raise SimulationError(f"ngspice failed in {folder}")
    return text


def frequency(code, temp, vdd, tag, netlist=None, fixture=None):
    # fixture: the bench around the macro, when a run needs its own (macro.inc by default)
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    folder = os.path.join(os.environ["SIGNOFF_DIR"], tag)
    deck = f"""Bacora clock frequency, code {code}, {temp} C, {vdd} V
{_header()}
.include {netlist}
.temp {temp}
.param vdd={vdd}
{fixture or _fixture(code, netlist)}
.control
save v(CLK)
tran 0.1u {STOP} 0 0.1u
wrdata clock.txt v(CLK)
.endc
.end
"""
    run_deck(folder, deck)
    run = read_wrdata(os.path.join(folder, "clock.txt"), ["clk"])
    hertz = measure.clock_frequency(run["time"], run["clk"], vdd, CYCLES)
    print(f"run {tag}: code {code}, {temp} C, {vdd} V: {hertz / 1e3:.4f} kHz", file=sys.stderr)
    return hertz


def trimming(code):
    """The clock at the point where production trims, 27 C and 1.2 V."""
    return frequency(code, *TRIM_POINT, f"code_{code}")


def production_search(temp, vdd, measure=None, found=None):
    # msb first on the period: a bit stays set while the clock is no faster than the target;
    # measure(code) gives the frequency (the transistors' by default), found holds what is known
    found = {} if found is None else found
    measure = measure or (lambda code: frequency(code, temp, vdd, f"code_{code}"))

    def at(code):
        if code not in found:
            found[code] = measure(code)
        return found[code]

    code = 0
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        if at(trial) <= TARGET_HZ:
            code = trial
    if code < 63 and abs(error_pct(at(code + 1))) < abs(error_pct(at(code))):
        code += 1
    return code, found


def error_pct(hertz):
    return (hertz - TARGET_HZ) / TARGET_HZ * 100
