"""Model bench: the Verilog-A model's parameters from block simulations at the corner that signoff
hands over, the model run in ngspice, and the model against the transistors.

Block simulations, all at the corner's process, passives, temperature and supply:
- the trim bank (spice/rbank.spice) at its operating point, code 0 and each bit alone: r0, dr0..dr5;
- the core's small-signal resonance at codes 0 and 63: an ac current into V2 of the whole circuit at
  its operating point (EN high, the extracted core), where the impedance at V2 turns real: ce, rx;
- the running circuit at codes 0, 16, 32, 48, 56, 60 and 63 (the transient that the trim search also
  runs): the large-signal shift against the small-signal resonance at each, V2's amplitude and the
  comparator's offset from the duty at code 32.
The model is then compared with the transistors at codes 2, 36 and 61, which no fit uses, at every
code that the search for the code nearest 100 kHz runs on the transistors, and apart from those at
codes 52 and 58, in the bend of f(code) at the high codes. The search starts from the runs above and
walks (bacora/search.py); the production search (benches/macro.py, as the trim logic runs it) runs on
the model.

Prints model.freq_error_pct (the worst over the checked and searched codes), model.bend_error_pct (the
worst of codes 52 and 58), model.code_error (the model's code less the transistors'), the largest and
smallest step of f(code) from every transistor run and the bank's R at every code (bacora/steps.py),
and V2's amplitude furthest from 100 mV over the runs at codes 2 to 61. Writes model_params.json into
the run folder.
"""
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

from macro import (CYCLES, ROOT, STOP, TARGET_HZ, SimulationError, _fixture, _header, clock_run, run_deck,
                   corner, error_pct, production_search)
from bacora import MeasurementError, measure
from bacora.search import nearest_code, predicted_code
from bacora.steps import code_frequencies, code_steps_pct
from bacora.waveform import read_wrdata

AC_CODES = (0, 63)
SHIFT_CODES = (0, 16, 32, 48, 56, 60, 63)
CHECK_CODES = (2, 36, 61)
BEND_CODES = (52, 58)
ALL_CODES = tuple(range(64))
AMPLITUDE_MV = 100.0
BANK_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
# ngspice runs at once, one thread each: the bank, both ac runs and every fit, check and bend run in one
# round, so that the bench, whose rows come late in the configuration, leaves no core idle at its end
WORKERS = 1 + len(AC_CODES) + len(SHIFT_CODES) + len(CHECK_CODES) + len(BEND_CODES)
MODEL = os.path.join(ROOT, "model", "bacora.va")


def _bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


# --- block simulations ---------------------------------------------------------------------------

def bank(temp, vdd, codes=BANK_CODES):
    """R(code) of the schematic bank, VG end at VDD/2, with +-50 mV so that gate leakage cancels."""
    lines = []
    for code in codes:
        lines += [f"alter V_t{bit} dc = {vdd * b}" for bit, b in enumerate(_bits(code))]
        for sign, name in ((1, "p"), (-1, "m")):
            lines += [f"alter V_sense dc = {sign * 0.05}", "op", f"let i{name} = i(V_sense)"]
            lines.append(f'echo "bank {code} {name} $&i{name}"')
    deck = f"""Bacora model bench: trim bank
{_header()}
.temp {temp}
.include {os.path.join(ROOT, "spice", "rbank.spice")}
V_vdd VDD 0 {vdd}
V_ground VG 0 {vdd / 2}
V_sense A VG 50m
XBANK A VG T0 T1 T2 T3 T4 T5 VDD 0 rbank
""" + "".join(f"V_t{bit} t{bit}_s 0 0\nR_t{bit} t{bit}_s T{bit} 1k\n" for bit in range(6)) + """
.control
""" + "\n".join(lines) + "\n.endc\n.end\n"
    text = run_deck(os.path.join(os.environ["SIGNOFF_DIR"], "bank"), deck)
    currents = {}
    for code, name, value in re.findall(r"^bank (\d+) ([pm]) (\S+)", text, re.M):
        currents[(int(code), name)] = float(value)
    ohms = {}
    for code in codes:
        if (code, "p") not in currents or (code, "m") not in currents:
            raise MeasurementError(f"bank run printed no current at code {code}")
        ohms[code] = 0.1 / (currents[(code, "m")] - currents[(code, "p")])
    return ohms


def resonance(code, temp, vdd, netlist):
    """Frequency at which the impedance at V2 turns real, nearest its peak (the linearised core)."""
    fixture = re.sub(r"^V_en .*$", f"V_en en_s 0 {vdd}", _fixture(code, netlist), flags=re.M)
    deck = f"""Bacora model bench: small-signal resonance at code {code}
{_header()}
.include {netlist}
.temp {temp}
.param vdd={vdd}
{fixture}
I_probe 0 xdut.v2 dc 0 ac 1
* the enabled circuit also balances with the signal ground's start-up hold still set (VG near a
* quarter of VDD): the solver is steered to the running state, which the transient start reaches
.nodeset v(xdut.vg)={vdd / 2}
.control
op
ac dec 4000 40k 250k
wrdata impedance.txt v(xdut.v2)
.endc
.end
"""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], f"ac_{code}")
    run_deck(folder, deck)
    data = numpy.loadtxt(os.path.join(folder, "impedance.txt"))
    if data.ndim != 2 or data.shape[1] != 3:
        raise MeasurementError(f"ac run at code {code} wrote no complex impedance")
    hertz, real, imag = data[:, 0], data[:, 1], data[:, 2]
    peak = numpy.argmax(numpy.hypot(real, imag))
    turns = numpy.flatnonzero(numpy.sign(imag[:-1]) != numpy.sign(imag[1:]))
    if not turns.size:
        raise MeasurementError(f"the impedance at V2 never turns real at code {code}")
    turn = turns[numpy.argmin(numpy.abs(turns - peak))]
    share = imag[turn] / (imag[turn] - imag[turn + 1])
    found = hertz[turn] + share * (hertz[turn + 1] - hertz[turn])
    print(f"ac code {code}: {found / 1e3:.4f} kHz, peak at {hertz[peak] / 1e3:.3f} kHz", file=sys.stderr)
    return float(found)


def running(code, temp, vdd, netlist):
    """The whole circuit's transient, the run that the trim search makes (benches/macro.py):
    frequency, V2's amplitude, duty."""
    run = clock_run(code, temp, vdd, f"code_{code}", netlist)
    hertz = measure.clock_frequency(run["time"], run["clk"], vdd, CYCLES)
    _, amplitudes = measure.cycle_amplitudes(run["time"], run["v2"] - run["vg"])
    duty = measure.duty(run["time"], run["clk"], vdd / 2, CYCLES)
    print(f"run code {code}: {hertz / 1e3:.4f} kHz, amplitude {amplitudes[-CYCLES:].mean() * 1e3:.1f} mV, "
          f"duty {duty:.2f} %", file=sys.stderr)
    return {"hertz": hertz, "amplitude": float(amplitudes[-CYCLES:].mean()), "duty": duty}


# --- the fit -------------------------------------------------------------------------------------

def bank_params(ohms):
    return {"r0": ohms[0], **{f"dr{bit}": ohms[0] - ohms[1 << bit] for bit in range(6)}}


def bank_shape(temp, vdd):
    """R(code) of the schematic bank, as the model takes it: for a search's prediction."""
    params = bank_params(bank(temp, vdd))
    return lambda code: ohms_at(params, code)


def fit(ohms, resonances, shifts, amplitude, duty):
    params = bank_params(ohms)
    # 1 / f_lin = 2 pi ce (R + rx), through the two end codes
    (low, r_low), (high, r_high) = ((resonances[c], ohms_at(params, c)) for c in AC_CODES)
    slope = (1 / low - 1 / high) / (r_low - r_high)
    params["ce"] = slope / (2 * math.pi)
    params["rx"] = 1 / (slope * low) - r_low
    # the large-signal shift at each running code, with R there; the model is linear in R between them
    for knot, code in enumerate(SHIFT_CODES):
        params[f"rk{knot}"] = ohms_at(params, code)
        params[f"dk{knot}"] = shifts[code] / linear_hertz(params, code) - 1
    # comparator: CLK high while V2 > voff, so the duty is 1/2 - asin(voff / amp) / pi
    params["amp"] = amplitude
    params["voff"] = amplitude * math.sin(math.pi * (0.5 - duty / 100))
    return params


def ohms_at(params, code):
    return params["r0"] - sum(params[f"dr{bit}"] * b for bit, b in enumerate(_bits(code)))


def linear_hertz(params, code):
    return 1 / (2 * math.pi * params["ce"] * (ohms_at(params, code) + params["rx"]))


# --- the model in ngspice ------------------------------------------------------------------------

def compile_model(folder):
    if not os.path.isfile(MODEL):
        raise SimulationError(f"no model at {MODEL}")
    os.makedirs(folder, exist_ok=True)
    osdi = os.path.join(folder, "bacora.osdi")
    result = subprocess.run(["openvaf", MODEL, "-o", osdi], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(osdi):
        raise SimulationError(f"openvaf failed on {MODEL}: {result.stderr.strip()[-400:]}")
    return osdi


def model_hertz(osdi, params, code, vdd, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(f"set num_threads=1\nosdi {osdi}\n")
    values = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    trims = "".join(f"V_t{bit} t{bit}_s 0 {vdd * b}\nR_t{bit} t{bit}_s TRIM{bit} 1k\n"
                    for bit, b in enumerate(_bits(code)))
    deck = f"""Bacora model at code {code}
.model bacmod bacora {values}
V_vdd VDD 0 {vdd}
V_en en_s 0 pwl(0 0 5u 0 5.01u {vdd})
R_en en_s EN 1k
{trims}NDUT VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK bacmod
C_clk CLK 0 20f
.control
tran 0.05u {STOP} 0 0.05u
wrdata clock.txt v(CLK)
.endc
.end
"""
    run_deck(folder, deck, models=False)
    run = read_wrdata(os.path.join(folder, "clock.txt"), ["clk"])
    return measure.clock_frequency(run["time"], run["clk"], vdd, CYCLES)


def main():
    temp, vdd = corner()
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    runs = {}

    def transistors_at(code):
        if code not in runs:
            runs[code] = running(code, temp, vdd, netlist)
        return runs[code]["hertz"]

    try:
        osdi = compile_model(os.path.join(folder, "model"))
        with ThreadPoolExecutor(WORKERS) as pool:
            ohms = pool.submit(bank, temp, vdd, ALL_CODES)
            ac = {c: pool.submit(resonance, c, temp, vdd, netlist) for c in AC_CODES}
            first = {c: pool.submit(running, c, temp, vdd, netlist) for c in SHIFT_CODES + CHECK_CODES + BEND_CODES}
            ohms = ohms.result()
            ac = {c: job.result() for c, job in ac.items()}
            runs |= {c: job.result() for c, job in first.items()}
        middle = runs[32]
        params = fit(ohms, ac, {c: runs[c]["hertz"] for c in SHIFT_CODES}, middle["amplitude"], middle["duty"])
        with open(os.path.join(folder, "model_params.json"), "w") as out:
            json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp": temp, "vdd": vdd,
                       "generator": "benches/model.py", "params": params}, out, indent=1)

        def on_model(code):
            return model_hertz(osdi, params, code, vdd, os.path.join(folder, "model", f"code_{code}"))

        # the predicted code and both its neighbours side by side, so that the walk seldom waits on a run
        guess = predicted_code(transistors_at, TARGET_HZ)
        near = [c for c in (guess - 1, guess, guess + 1) if 0 <= c <= 63 and c not in runs]
        with ThreadPoolExecutor(WORKERS) as pool:
            runs |= dict(zip(near, pool.map(lambda c: running(c, temp, vdd, netlist), near)))
        code_transistors, _ = nearest_code(transistors_at, TARGET_HZ,
                                           found={c: r["hertz"] for c, r in runs.items()})
        transistors = {c: r["hertz"] for c, r in runs.items()}
        code_model, _ = production_search(temp, vdd, measure=on_model)

        errors = {}
        for code in sorted(set(transistors) - set(SHIFT_CODES)):
            modelled = on_model(code)
            errors[code] = (modelled - transistors[code]) / transistors[code] * 100
            print(f"code {code}: model {modelled / 1e3:.4f} kHz, transistors "
                  f"{transistors[code] / 1e3:.4f} kHz, {errors[code]:+.3f} %", file=sys.stderr)
        steps = code_steps_pct(code_frequencies(ohms, transistors))
        amplitudes = {c: r["amplitude"] * 1e3 for c, r in runs.items() if 2 <= c <= 61}
    except (SimulationError, MeasurementError, OSError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    bend = {code: errors.pop(code) for code in BEND_CODES}
    worst = max(errors.values(), key=abs)
    for code in CHECK_CODES:
        print(f"error_code{code}_pct = {errors[code]:.4f}")
    print(f"freq_error_pct = {worst:.4f}")
    print(f"bend_error_pct = {max(bend.values(), key=abs):.4f}")
    print(f"checked_codes = {len(errors)}")
    print(f"code_model = {code_model}")
    print(f"code_transistors = {code_transistors}")
    print(f"code_error = {code_model - code_transistors}")
    print(f"trimmed_error_pct = {error_pct(transistors[code_transistors]):.4f}")
    largest = max(steps, key=steps.get)
    smallest = min(steps, key=steps.get)
    print(f"largest_step_pct = {steps[largest]:.4f}")
    print(f"largest_step_code = {largest}")
    print(f"smallest_step_pct = {steps[smallest]:.4f}")
    print(f"smallest_step_code = {smallest}")
    furthest = max(amplitudes, key=lambda c: abs(amplitudes[c] - AMPLITUDE_MV))
    print(f"amplitude_error_pct = {(amplitudes[furthest] / AMPLITUDE_MV - 1) * 100:.4f}")
    print(f"amplitude_error_code = {furthest}")
    print(f"amplitude_low_mv = {min(amplitudes.values()):.2f}")
    print(f"amplitude_high_mv = {max(amplitudes.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
