"""Production trim of the Bacora model: the trim search (rtl/trim_search.sv, run by Icarus
inside ngspice through d_cosim) on the Verilog-A model (model/bacora.va) at one corner.

    python3 -m bacora.production --corner tt [--params model/params/tt.json] [--work DIR]

Prints the clock's frequency and its error against 100 kHz at the reset code (36) and at the
code the search ends on, each measured from the model's CLK in a run at that code, as
`production.NAME = number` lines. A missing model, an unknown corner, a malformed parameter
file, a failed tool or a search whose done never rises ends with a message on stderr, exit
status 1 and no figure.

The deck writers, the record readers and the expected outcome of the search are shared with
benches/logic.py.
"""

import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from bacora.errors import MeasurementError
from bacora.measure import clock_frequency
from bacora.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "bacora.va"
RTL = ROOT / "rtl" / "trim_search.sv"
WRAPPER = ROOT / "tb" / "cosim" / "trim_search_cosim.sv"
PARAMS_DIR = ROOT / "model" / "params"

TARGET_HZ = 100e3
REF_HZ = 1e6                      # clk_ref of the search
WINDOW_S = 10240 / REF_HZ         # 1024 * REF_HZ / TARGET_HZ reference cycles
TARGET_COUNT = 1024
RESET_CODE = 36
CODES = 64

# the frequency equation's parameters, which a parameter file must give; the others keep the
# model's defaults when left out
KNOTS = 7   # the large-signal shift's fitted codes
FREQUENCY_KEYS = (("r0", "dr0", "dr1", "dr2", "dr3", "dr4", "dr5", "ce", "rx")
                  + tuple(f"rk{k}" for k in range(KNOTS)) + tuple(f"dk{k}" for k in range(KNOTS)))
OTHER_KEYS = ("amp", "tau", "voff", "vs", "rout", "cenv", "grst")
POSITIVE_KEYS = ("r0", "ce", "amp", "tau", "vs", "rout", "cenv", "grst") + tuple(f"rk{k}" for k in range(KNOTS))

# bench timing: the search starts well after EN (5 us) and the start-up (tau 20 us)
T_RESET = 2.5e-6      # rst_n released between two rising edges of clk_ref
T_ENABLE = 5e-6
T_START = 400.5e-6    # start rises between two rising edges of clk_ref
SEARCH_STOP = 100e-3  # 8 windows of 10.24 ms and their settling take under 85 ms
SEARCH_STEP = 100e-9  # keeps the model's phase error well under one edge a window
CODE_STOP = 405e-6
CODE_STEP = 20e-9
CODE_CYCLES = 20      # the last 200 us of the run at one code
RUN_TIMEOUT_S = 1200
# ngspice's Icarus bridge (ivlng.so) can stop for good in its start-up: gdb on such a run showed its
# set-up (Cosim_setup) and the Icarus thread (run_vvp) both in pthread_cond_wait, seen when the
# logic's file did not open (RUN_VVP below). A run that has used under STALL_CPU_S of processor time
# after STALL_WALL_S is taken as stopped there, ended and run again, at most STALL_TRIES times in
# all, so that such a stop costs a minute and not the bench's time-out; a working run uses a share
# of a core from its start.
STALL_WALL_S = 60
STALL_CPU_S = 0.5
STALL_TRIES = 3

# d_cosim vectors of tb/cosim/trim_search_cosim.sv, most significant bit first
LOGIC_IN = ("d_ref", "d_rstn", "d_start", "d_osc")
CODE_BITS = tuple(f"code{bit}" for bit in range(5, -1, -1))
COUNT_BITS = tuple(f"count{bit}" for bit in range(11, -1, -1))
LOGIC_OUT = CODE_BITS + ("done",) + COUNT_BITS


class ProductionError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    params: dict


# --- parameters and the model's frequency --------------------------------------------------

def load_params(path, corner=None):
    path = Path(path)
    if not path.is_file():
        if corner is not None:
            raise ProductionError(f"unknown corner {corner!r}: no parameter file {path}")
        raise ProductionError(f"no parameter file {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ProductionError(f"{path}: malformed parameter file: {error}") from None
    return parse_params(data, path, corner)


def parse_params(data, source="parameters", corner=None):
    def bad(what):
        return ProductionError(f"{source}: malformed parameter file: {what}")

    if not isinstance(data, dict):
        raise bad("not a JSON object")
    for key in ("corner", "vdd", "temp", "params"):
        if key not in data:
            raise bad(f"no {key!r}")
    name = data["corner"]
    if not isinstance(name, str) or not name:
        raise bad("'corner' is not a name")
    if corner is not None and name != corner:
        raise bad(f"holds corner {name!r}, not {corner!r}")
    vdd, temp = _finite(data["vdd"], "vdd", bad), _finite(data["temp"], "temp", bad)
    if vdd <= 0:
        raise bad(f"vdd {vdd} is not positive")
    params = data["params"]
    if not isinstance(params, dict):
        raise bad("'params' is not an object")
    unknown = sorted(set(params) - set(FREQUENCY_KEYS) - set(OTHER_KEYS))
    if unknown:
        raise bad(f"unknown model parameters {unknown}")
    missing = [key for key in FREQUENCY_KEYS if key not in params]
    if missing:
        raise bad(f"no {missing}")
    values = {key: _finite(value, key, bad) for key, value in params.items()}
    for key, value in values.items():
        if key in POSITIVE_KEYS and value <= 0:
            raise bad(f"{key} = {value} is not positive")
        if key.startswith("dr") and value < 0:
            raise bad(f"{key} = {value} is negative")
    corner = Corner(name, vdd, temp, values)
    for code in (0, CODES - 1):
        if not model_frequency(corner.params, code) > 0:
            raise bad(f"the model's frequency at code {code} is not positive")
    return corner


def _finite(value, key, bad):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise bad(f"{key} = {value!r} is not a finite number")
    return float(value)


def resistance(params, code):
    return params["r0"] - sum(params[f"dr{bit}"] for bit in range(6) if code >> bit & 1)


def model_frequency(params, code):
    """The model's frequency at a code, from its equations."""
    if not 0 <= code < CODES:
        raise ProductionError(f"code {code} outside 0..63")
    r = resistance(params, code)
    flin = 1 / (2 * math.pi * params["ce"] * (r + params["rx"]))
    return flin * (1 + shift(params, r))


def shift(params, r):
    """The large-signal shift: linear in R between the knots (R falling), held beyond them."""
    knots = [(params[f"rk{k}"], params[f"dk{k}"]) for k in range(KNOTS)]
    if r >= knots[0][0]:
        return knots[0][1]
    for (r_high, d_high), (r_low, d_low) in zip(knots, knots[1:]):
        if r >= r_low:
            return d_low + (d_high - d_low) * (r - r_low) / (r_high - r_low)
    return knots[-1][1]


def window_count(params, code):
    """Oscillator edges in one window at a code, before quantisation."""
    return model_frequency(params, code) * WINDOW_S


def error_pct(freq):
    return (freq / TARGET_HZ - 1) * 100


# --- the expected outcome of the search ----------------------------------------------------

def possible_counts(edges, slack=0.02):
    """Counts a window can hold at `edges` edges a window: the count depends on where the
    window falls in the oscillator's phase, so it is one of the integers within one edge."""
    low, high = math.ceil(edges - 1 - slack), math.floor(edges + 1 + slack)
    return [n for n in range(low, high + 1) if abs(n - edges) < 1 + slack]


def _distance(count):
    return abs(count - TARGET_COUNT)


def search_outcomes(counts):
    """Every code the search can end on, where counts(code) lists the counts a window at that
    code can hold: the binary search from bit 5 down, a bit kept while the count is at most
    1024, then code+1 (none past 63) against code, ties to the lower code; when no bit is
    kept, code 0 against code 1."""
    found = set()

    def step(code, bit, held):
        trial = 1 << bit
        for count in counts(code):
            below = count <= TARGET_COUNT
            kept = code if below else code & ~trial
            if bit:
                step(kept | trial >> 1, bit - 1, count if below else held)
            elif below and code == CODES - 1:
                found.add(code)
            elif below:
                for higher in counts(code + 1):
                    found.add(code + 1 if _distance(higher) < _distance(count) else code)
            elif code == 1:
                for lowest in counts(0):
                    found.add(1 if _distance(count) < _distance(lowest) else 0)
            else:
                # code was the trial above the last kept code, whose count is held
                found.add(code if _distance(count) < _distance(held) else kept)

    step(1 << 5, 5, None)
    return found


def expected_codes(params):
    """Codes the search may end on for the model's parameters: the outcomes of the search
    over the counts each window can hold, and any code whose edges a window lie within one
    edge of an outcome's (an equally near code)."""
    edges = [window_count(params, code) for code in range(CODES)]
    outcomes = search_outcomes(lambda code: possible_counts(edges[code]))
    near = {code for code in range(CODES) for best in outcomes if abs(edges[code] - edges[best]) <= 1}
    return outcomes | near


def nearest_code(params):
    return min(range(CODES), key=lambda code: abs(window_count(params, code) - TARGET_COUNT))


# --- decks ---------------------------------------------------------------------------------

# Both decks start from the operating point with EN low, where the model's phase is 0.
def _model_lines(corner):
    values = " ".join(f"{key}={value:.12g}" for key, value in sorted(corner.params.items()))
    return [
        f".param vdd={corner.vdd:.6g}",
        f".option temp={corner.temp:.6g}",
        "VDD vdd 0 {vdd}",
        "* EN high after 5 us, through the source's resistance",
        f"VEN en_src 0 pulse(0 {{vdd}} {T_ENABLE:.6g} 100n 100n 1 2)",
        "REN en_src en 1k",
        "CEN en 0 10f",
        "NDUT vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk bacmod",
        f".model bacmod bacora {values}",
        "* the next stage's input",
        "CLOAD clk 0 20f",
    ]


# ngspice lowercases a d_cosim model's arguments, so the compiled logic is copied into each run's
# folder and named there, in lower case, relative to it (ngspice runs in that folder)
RUN_VVP = "logic.vvp"


def _cosim_name(vvp):
    name = str(vvp)
    if name != name.lower():
        raise ProductionError(f"the compiled logic's name {name} has upper case, which ngspice lowercases")
    return name


def search_deck(corner, vvp, stop=SEARCH_STOP):
    """A deck that runs the trim search on the model and stops when done rises; it writes
    the logic's outputs to logic.vcd."""
    lines = [f"* Bacora: trim search on the model, corner {corner.name}"]
    lines += _model_lines(corner)
    lines += [
        "* 1 MHz reference with 10 ns edges, reset and start, each through 1 kohm",
        "VREF ref_src 0 pulse(0 {vdd} 0 10n 10n 490n 1u)",
        "RREF ref_src ref 1k",
        "CREF ref 0 10f",
        f"VRST rstn_src 0 pulse(0 {{vdd}} {T_RESET:.6g} 10n 10n 1 2)",
        "RRST rstn_src rstn 1k",
        "CRST rstn 0 10f",
        f"VSTART start_src 0 pulse(0 {{vdd}} {T_START:.6g} 10n 10n 1 2)",
        "RSTART start_src start 1k",
        "CSTART start 0 10f",
        "* one threshold at VDD/2: a clock between two levels would read as unknown",
        f"AIN [ref rstn start clk] [{' '.join(LOGIC_IN)}] inbridge",
        f".model inbridge adc_bridge in_low={corner.vdd / 2:.6g} in_high={corner.vdd / 2:.6g}"
        " rise_delay=1p fall_delay=1p",
        f"ALOGIC [{' '.join(LOGIC_IN)}] [{' '.join(LOGIC_OUT)}] trimlogic",
        f'.model trimlogic d_cosim simulation="ivlng" sim_args=["{_cosim_name(vvp)}"]',
        "* code and done back to the supply's levels with 5 ns edges",
        f"AOUT [{' '.join(CODE_BITS)} done] [a5 a4 a3 a2 a1 a0 done_a] outbridge",
        f".model outbridge dac_bridge out_low=0 out_high={corner.vdd:.6g} out_undef={corner.vdd / 2:.6g}"
        " input_load=1f t_rise=5n t_fall=5n",
        "CDONE done_a 0 10f",
    ]
    lines += [f"RT{bit} a{bit} trim{bit} 1k" for bit in range(6)]
    lines += [
        ".control",
        "save v(done_a)",
        "stop when v(done_a) > {:.6g}".format(corner.vdd / 2),
        f"tran 10n {stop:.6g} 0 {SEARCH_STEP:.6g}",
        f"eprvcd {' '.join(LOGIC_OUT)} > logic.vcd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def code_deck(corner, code, stop=CODE_STOP):
    """A deck that runs the model at one code, its TRIM inputs held through 1 kohm, and
    writes CLK to clk.txt."""
    if not 0 <= code < CODES:
        raise ProductionError(f"code {code} outside 0..63")
    lines = [f"* Bacora: the model at code {code}, corner {corner.name}"]
    lines += _model_lines(corner)
    for bit in range(6):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"VT{bit} t{bit}_src 0 {level}", f"RT{bit} t{bit}_src trim{bit} 1k"]
    lines += [
        ".control",
        "save v(clk)",
        f"tran 10n {stop:.6g} 0 {CODE_STEP:.6g}",
        "wrdata clk.txt v(clk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# --- tools ---------------------------------------------------------------------------------

def _tool(command, folder, what, timeout=300):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ProductionError(f"{what}: {command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ProductionError(f"{what}: timed out after {timeout} s") from None
    if done.returncode != 0:
        tail = (done.stderr or done.stdout).strip().splitlines()[-5:]
        raise ProductionError(f"{what} failed (exit {done.returncode}): {' | '.join(tail)}")
    return done


def build_model(work, source=None):
    source = Path(source or MODEL)
    if not source.is_file():
        raise ProductionError(f"missing model: {source} does not exist")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    osdi = work / "bacora.osdi"
    _tool(["openvaf", str(source.resolve()), "-o", str(osdi.resolve())], work, f"openvaf on {source}")
    if not osdi.is_file():
        raise ProductionError(f"openvaf wrote no {osdi}")
    return osdi.resolve()


def build_logic(work, rtl=None, wrapper=None):
    rtl, wrapper = Path(rtl or RTL), Path(wrapper or WRAPPER)
    for source in (rtl, wrapper):
        if not Path(source).is_file():
            raise ProductionError(f"missing logic: {source} does not exist")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / "trim_search.vvp"
    _tool(["iverilog", "-g2012", "-s", "trim_search_cosim", "-o", str(vvp.resolve()),
           str(Path(wrapper).resolve()), str(Path(rtl).resolve())], work, "iverilog on the trim search")
    return vvp.resolve()


ERROR_LINE = re.compile(r"\berror\b|no such|not found|cannot|can't|unknown", re.IGNORECASE)


def _cpu_seconds(pid):
    # user and system time of a process and its threads, from /proc (clock ticks)
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def _end(run):
    # the run's own process group: ngspice and anything it started
    try:
        os.killpg(run.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    return run.communicate()[0]


def _ngspice_once(folder, timeout):
    # (finished, output): finished is False for a run stopped in the bridge's start-up handshake
    try:
        run = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)
    except FileNotFoundError:
        raise ProductionError("ngspice is not installed") from None
    started = time.monotonic()
    while True:
        try:
            output, _ = run.communicate(timeout=1)
            break
        except subprocess.TimeoutExpired:
            pass
        waited = time.monotonic() - started
        if waited > timeout:
            _end(run)
            raise ProductionError(f"ngspice in {folder}: timed out after {timeout} s")
        try:
            stalled = waited > STALL_WALL_S and _cpu_seconds(run.pid) < STALL_CPU_S
        except (OSError, IndexError, ValueError):
            stalled = False   # the process has just ended: communicate() collects it
        if stalled:
            return False, _end(run)
    if run.returncode != 0:
        tail = output.strip().splitlines()[-5:]
        raise ProductionError(f"ngspice in {folder} failed (exit {run.returncode}): {' | '.join(tail)}")
    return True, output


def run_ngspice(deck, folder, osdi, timeout=RUN_TIMEOUT_S):
    """Runs a deck in its own folder on one thread; returns ngspice's output. A run stopped in the
    Icarus bridge's start-up handshake (STALL_*) is run again, and the log says so."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {Path(osdi).resolve()}\n")
    (folder / "deck.sp").write_text(deck)
    notes = []
    for attempt in range(1, STALL_TRIES + 1):
        finished, output = _ngspice_once(folder, timeout)
        if finished:
            break
        notes.append(f"[production] run {attempt} used under {STALL_CPU_S} s of processor time in its first "
                     f"{STALL_WALL_S} s (stopped in the Icarus bridge's start-up): ended and run again\n")
    else:
        (folder / "ngspice.log").write_text("".join(notes) + output)
        raise ProductionError(f"ngspice in {folder}: stopped in the Icarus bridge's start-up {STALL_TRIES} times")
    output = "".join(notes) + output
    (folder / "ngspice.log").write_text(output)
    bad = [line.strip() for line in output.splitlines()
           if ERROR_LINE.search(line) and "Reference value" not in line]
    if bad:
        raise ProductionError(f"ngspice in {folder}: {bad[0]}")
    return output


# --- records -------------------------------------------------------------------------------

def parse_vcd(text, source="logic.vcd"):
    """Value changes of one-bit signals: {name: [(time_s, '0'|'1'|'x'|'z'), ...]}."""
    scale = None
    names = {}
    changes = {}
    time = None
    tokens = text.split()
    index = 0
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    while index < len(tokens):
        token = tokens[index]
        if token == "$timescale":
            end = tokens.index("$end", index)
            match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(tokens[index + 1:end]))
            if not match:
                raise MeasurementError(f"{source}: unreadable timescale")
            scale = int(match.group(1)) * units[match.group(2)]
            index = end + 1
        elif token == "$var":
            end = tokens.index("$end", index)
            fields = tokens[index + 1:end]
            if len(fields) < 4 or fields[1] != "1":
                raise MeasurementError(f"{source}: unreadable variable {' '.join(fields)!r}")
            names[fields[2]] = fields[3]
            changes[fields[3]] = []
            index = end + 1
        elif token.startswith("$"):
            if token in ("$dumpvars", "$end", "$enddefinitions"):
                index += 1
                continue
            try:
                index = tokens.index("$end", index) + 1
            except ValueError:
                raise MeasurementError(f"{source}: {token} has no $end") from None
        elif token.startswith("#"):
            if scale is None:
                raise MeasurementError(f"{source}: a time before the timescale")
            try:
                time = int(token[1:]) * scale
            except ValueError:
                raise MeasurementError(f"{source}: unreadable time {token!r}") from None
            index += 1
        elif token[0] in "01xXzZ" and len(token) > 1:
            if time is None:
                time = 0.0
            if token[1:] not in names:
                raise MeasurementError(f"{source}: change of unknown signal {token[1:]!r}")
            changes[names[token[1:]]].append((time, token[0].lower()))
            index += 1
        else:
            raise MeasurementError(f"{source}: unreadable token {token!r}")
    if not names:
        raise MeasurementError(f"{source}: no signals")
    return changes


def value_at(changes, name, time):
    """The level of a signal just after all its changes at or before `time`."""
    if name not in changes:
        raise MeasurementError(f"record holds no signal {name!r}")
    level = None
    for when, value in changes[name]:
        if when > time:
            break
        level = value
    if level is None:
        raise MeasurementError(f"{name} has no value at {time:.9g} s")
    return level


def word_at(changes, bits, time):
    levels = [value_at(changes, bit, time) for bit in bits]
    if any(level not in "01" for level in levels):
        raise MeasurementError(f"{bits[0][:-2] or bits[0]} is unknown at {time:.9g} s: {''.join(levels)}")
    return int("".join(levels), 2)


@dataclasses.dataclass
class SearchResult:
    code: int
    count: int
    done: bool
    done_s: float
    windows: list   # (code, count) of each window, in order


def search_result(changes, start=T_START, ref_period=1 / REF_HZ):
    """The search's outcome from its record: the code and count when done rose, and the code
    and count of each window (a window ends one reference cycle before its code changes,
    and the last one where done rises)."""
    if "done" not in changes:
        raise MeasurementError("record holds no signal 'done'")
    rises, before = [], None
    for when, value in changes["done"]:
        if value == "1" and before != "1" and when > start:
            rises.append(when)
        before = value
    if not rises:
        raise ProductionError("the search did not settle: done never rose within the run")
    done_s = rises[0]
    ends = sorted({when for bit in CODE_BITS for when, _ in changes.get(bit, [])
                   if start + 2 * ref_period < when <= done_s} | {done_s})
    merged = []
    for when in ends:
        if not merged or when - merged[-1] > ref_period / 2:
            merged.append(when)
    windows = [(word_at(changes, CODE_BITS, when - ref_period / 2), word_at(changes, COUNT_BITS, when))
               for when in merged]
    code = word_at(changes, CODE_BITS, done_s)
    count = word_at(changes, COUNT_BITS, done_s)
    done = value_at(changes, "done", done_s) == "1"
    return SearchResult(code, count, done, done_s, windows)


def run_search(corner, osdi, vvp, folder, stop=SEARCH_STOP):
    Path(folder).mkdir(parents=True, exist_ok=True)
    shutil.copyfile(vvp, Path(folder) / RUN_VVP)
    output = run_ngspice(search_deck(corner, RUN_VVP, stop), folder, osdi)
    record = Path(folder) / "logic.vcd"
    if not record.is_file():
        raise ProductionError(f"ngspice wrote no {record}")
    if "condition met" not in output:
        raise ProductionError(f"the search did not settle: done never rose within {stop * 1e3:.4g} ms")
    return search_result(parse_vcd(record.read_text(), str(record)))


def clock_record_frequency(path, vdd, cycles=CODE_CYCLES):
    record = read_wrdata(path, ["clk"])
    return clock_frequency(record["time"], record["clk"], vdd, cycles)


def measure_code(corner, code, osdi, folder):
    run_ngspice(code_deck(corner, code), folder, osdi)
    return clock_record_frequency(Path(folder) / "clk.txt", corner.vdd)


# --- the command ---------------------------------------------------------------------------

def production(corner, work):
    work = Path(work)
    osdi = build_model(work)
    vvp = build_logic(work)
    before = measure_code(corner, RESET_CODE, osdi, work / "reset_code")
    result = run_search(corner, osdi, vvp, work / "search")
    if not result.done:
        raise ProductionError("the search did not settle: done is not high at its end")
    after = measure_code(corner, result.code, osdi, work / "trimmed_code")
    return before, result, after


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bacora.production", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--params", help="parameter file (default model/params/CORNER.json)")
    parser.add_argument("--work", help="run folder (default build/production/CORNER)")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z0-9_]+", args.corner):
        print(f"production: error: unknown corner {args.corner!r}", file=sys.stderr)
        return 1
    params = Path(args.params) if args.params else PARAMS_DIR / f"{args.corner}.json"
    work = Path(args.work) if args.work else ROOT / "build" / "production" / args.corner
    try:
        corner = load_params(params, args.corner)
        before, result, after = production(corner, work)
    except (ProductionError, MeasurementError) as failure:
        print(f"production: error: {failure}", file=sys.stderr)
        return 1
    counted = [count for code, count in result.windows if code == result.code]
    print(f"production.vdd = {corner.vdd:.6g}")
    print(f"production.reset_code = {RESET_CODE}")
    print(f"production.reset_freq_khz = {before / 1e3:.4f}")
    print(f"production.reset_error_pct = {error_pct(before):.4f}")
    print(f"production.trim_code = {result.code}")
    if counted:
        print(f"production.trim_count = {counted[-1]}")
    print(f"production.trim_freq_khz = {after / 1e3:.4f}")
    print(f"production.trim_error_pct = {error_pct(after):.4f}")
    print(f"production.search_ms = {result.done_s * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
