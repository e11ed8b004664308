import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bacora import measure  # noqa: E402
from bacora.waveform import read_wrdata  # noqa: E402

TARGET_HZ = 100e3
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


def _fixture(code):
    text = open(os.path.join(ROOT, "benches", "macro.inc")).read()
    text = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {os.path.join(ROOT, m.group(1))}", text,
                  flags=re.M)
    return text.replace(".param code=36", f".param code={code}")


def _spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {os.path.join(osdi, m)}" for m in MODELS]
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("\n".join(lines) + "\n")


def frequency(code, temp, vdd, tag):
    folder = os.path.join(os.environ["SIGNOFF_DIR"], tag)
    os.makedirs(folder, exist_ok=True)
    _spiceinit(folder)
    deck = f"""Bacora clock frequency, code {code}, {temp} C, {vdd} V
{_header()}
.include {os.environ["SIGNOFF_NETLIST"]}
.temp {temp}
.param vdd={vdd}
{_fixture(code)}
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
    hertz = measure.clock_frequency(run["time"], run["clk"], vdd, CYCLES)
    print(f"run {tag}: code {code}, {temp} C, {vdd} V: {hertz / 1e3:.4f} kHz", file=sys.stderr)
    return hertz


def predicted_code(temp, vdd):
    # r falls linearly with the code, so the period does too
    low, high = 16, 56
    period_low = 1 / frequency(low, temp, vdd, f"predict_{low}")
    period_high = 1 / frequency(high, temp, vdd, f"predict_{high}")
    slope = (period_high - period_low) / (high - low)
    code = low + (1 / TARGET_HZ - period_low) / slope
    return min(63, max(0, round(code)))


def error_pct(hertz):
    return (hertz - TARGET_HZ) / TARGET_HZ * 100
