"""The datasheet's plots, drawn from signoff's run folders (make plots; make params first).

- doc/freq_code.png: frequency against code at tt, ss_cold and ff_hot: the transistors' runs of the
  model bench (extracted core), the model, and the corrected expression's small-signal resonance;
- doc/drift.png: the clock at the reset code over temperature and supply at tt (drift_sweep bench);
- doc/startup.png: V2 and CLK after EN rises at tt (startup bench).
Every figure comes from a run folder under build/signoff; a missing one stops the script.
"""
import json
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from bacora.waveform import read_wrdata  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")
CORNERS = ("tt", "ss_cold", "ff_hot")


def run_folder(bench, corner):
    # signoff sim names its folder after the configuration: bacora.sim.BENCH for both files here
    for name in sorted(os.listdir(RUNS)):
        if name.endswith(f".sim.{bench}"):
            folder = os.path.join(RUNS, name, "spec", bench, corner)
            if os.path.isdir(folder):
                return folder
    raise SystemExit(f"no run folder of bench {bench} at {corner} under {RUNS}: run make plots")


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def model_hertz(params, code, shifted=True):
    ohms = params["r0"] - sum(params[f"dr{b}"] * v for b, v in enumerate(bits(code)))
    linear = 1 / (2 * math.pi * params["ce"] * (ohms + params["rx"]))
    knots = sorted((params[f"rk{k}"], params[f"dk{k}"]) for k in range(7))
    shift = numpy.interp(ohms, [r for r, _ in knots], [d for _, d in knots])
    return linear * (1 + shift) if shifted else linear


def freq_code():
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    codes = numpy.arange(64)
    for corner, colour in zip(CORNERS, ("k", "b", "r")):
        run = run_folder("model", corner)
        params = json.load(open(os.path.join(run, "model_params.json")))["params"]
        log = open(os.path.join(run, "command.log")).read()
        points = sorted({int(c): float(f) for c, f in re.findall(r"^run code (\d+): ([\d.]+) kHz", log, re.M)}.items())
        ax.plot(codes, [model_hertz(params, c) / 1e3 for c in codes], colour + "-", lw=1, label=f"{corner} model")
        ax.plot(codes, [model_hertz(params, c, False) / 1e3 for c in codes], colour + ":", lw=1,
                label=f"{corner} small-signal resonance")
        ax.plot([c for c, _ in points], [f for _, f in points], colour + "o", ms=4, label=f"{corner} transistors")
    ax.axhline(100, color="g", lw=0.8)
    ax.set_xlabel("TRIM code")
    ax.set_ylabel("CLK frequency, kHz")
    ax.set_title("Frequency against code (model bench runs, extracted core)", fontsize=10)
    ax.legend(fontsize=6, ncol=3)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "freq_code.png"))


def drift():
    log = open(os.path.join(run_folder("drift_sweep", "tt"), "command.log")).read()
    found = {(float(t), float(v) / 1000): float(f) for t, v, f in re.findall(r"^f_(-?\d+)c_(\d+)mv_khz = ([\d.]+)", log, re.M)}
    if (27.0, 1.2) not in found:
        raise SystemExit("drift sweep log holds no 27 C, 1.2 V point")
    base = found[(27.0, 1.2)]
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    temps = sorted(t for t, v in found if v == 1.2)
    left.plot(temps, [(found[(t, 1.2)] / base - 1) * 100 for t in temps], "ko-", ms=4)
    left.set_xlabel("temperature, C (1.2 V)")
    left.set_ylabel("frequency change, %")
    supplies = sorted(v for t, v in found if t == 27.0)
    right.plot(supplies, [(found[(27.0, v)] / base - 1) * 100 for v in supplies], "bo-", ms=4)
    right.set_xlabel("supply, V (27 C)")
    for ax in (left, right):
        ax.axhline(4, color="r", lw=0.8)
        ax.axhline(-4, color="r", lw=0.8)
        ax.grid(alpha=0.3)
    fig.suptitle("Drift at the reset code, tt (drift_sweep bench, extracted core)", fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "drift.png"))


def startup():
    path = os.path.join(run_folder("startup", "tt"), "startup.txt")
    run = read_wrdata(path, ["clk", "v2", "v1", "x3", "n1", "x2", "vg", "hold"])
    keep = run["time"] < 200e-6
    time = run["time"][keep] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    top.plot(time, (run["v2"] - run["vg"])[keep] * 1e3, "k-", lw=0.6)
    top.set_ylabel("V2 - VG, mV")
    bottom.plot(time, run["clk"][keep], "b-", lw=0.6)
    bottom.set_ylabel("CLK, V")
    bottom.set_xlabel("time, us (EN rises at 5 us)")
    top.set_title("Start-up at tt, reset code (startup bench, extracted core)", fontsize=10)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "startup.png"))


if __name__ == "__main__":
    freq_code()
    drift()
    startup()
