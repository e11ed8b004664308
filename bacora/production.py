"""Production trim of the Bacora model: the trim search and the fuse programming sequence
(rtl/bacora_logic.sv with rtl/trim_search.sv and rtl/fuse_prog.sv, run by Icarus inside ngspice
through d_cosim) on the Verilog-A model (model/bacora.va) at one corner.

    python3 -m bacora.production --corner tt [--params model/params/tt.json] [--work DIR] [--vpp 2.5]

One run searches, then burns the code (the tester raises burn once the search is done, and sets
the programming supply VPP while the logic's vpp_on is high), reads it back at both margins, and
runs the clock with FSEL set. Prints the clock's frequency and its error against 100 kHz at the
reset code (36) and at the searched code, each from a run of the model at that code on its TRIM
pins, and the code read from the fuses with the clock's frequency with FSEL set, as
`production.NAME = number` lines. A missing model, an unknown corner, a malformed parameter file,
a failed tool, a search whose done never rises, VPP below 2.375 V during a strobe, a sequence that
stops with an error or never ends, or fuses that read other than the searched code end with a
message on stderr, exit status 1 and no figure.

The deck writers, the record readers and the expected outcome of the search are shared with
benches/logic.py.
"""

import argparse
import dataclasses
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from bacora.errors import MeasurementError
from bacora.measure import clock_frequency
from bacora.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "bacora.va"
RTL = tuple(ROOT / "rtl" / name for name in ("trim_search.sv", "fuse_prog.sv", "bacora_logic.sv"))
WRAPPER = ROOT / "tb" / "cosim" / "bacora_logic_cosim.sv"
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
SEARCH_STOP = 100e-3  # 8 windows of 10.24 ms and their settling take under 85 ms, programming 0.5 ms
SEARCH_STEP = 100e-9  # keeps the model's phase error well under one edge a window
CODE_STOP = 405e-6
CODE_STEP = 20e-9
CODE_CYCLES = 20      # the last 200 us of the run at one code
RUN_TIMEOUT_S = 1200
FSEL_SETTLE = 100e-6  # the clock with FSEL set: counted from 100 us after the sequence ends
FSEL_STOP = 405e-6    # for 20 cycles down to 66 kHz

# the store's programming supply (2.5 V +-5%) and the tester's supply behind it
VPP = 2.5
VPP_MIN = 2.375
VPP_OHMS = 2.0
VPP_RAMP = 1e-6
RESET_PATTERN = 0b100100  # what the code fuses read unblown
FUSES = 7                 # six code fuses and FLOCK

# d_cosim vectors of tb/cosim/bacora_logic_cosim.sv, most significant bit first
FCODE_BITS = tuple(f"fcode{bit}" for bit in range(5, -1, -1))
LOGIC_IN = ("d_ref", "d_rstn", "d_start", "d_osc", "d_burn", "d_enable") + FCODE_BITS + ("flock",)
CODE_BITS = tuple(f"code{bit}" for bit in range(5, -1, -1))
COUNT_BITS = tuple(f"count{bit}" for bit in range(11, -1, -1))
PROG_BITS = tuple(f"prog{bit}" for bit in range(FUSES - 1, -1, -1))
MREAD_BITS = ("mread1", "mread0")
LOGIC_OUT = (CODE_BITS + ("done",) + COUNT_BITS + ("en",) + PROG_BITS + MREAD_BITS
             + ("vpp_on", "fsel", "busy", "pdone", "pfail"))
# the logic's outputs that drive the macro, and the macro's pins they drive through 1 kohm
MACRO_DRIVE = tuple(zip(("en",) + PROG_BITS + MREAD_BITS + ("fsel",),
                        ("en",) + tuple(f"p{bit}" for bit in range(FUSES - 1, -1, -1)) + ("m1", "m0", "fs")))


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
        "NDUT vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk vpp p0 p1 p2 p3 p4 p5 p6 fs m0 m1"
        " f0 f1 f2 f3 f4 f5 flk bacmod",
        f".model bacmod bacora {values}",
        "* the next stage's inputs",
        "CLOAD clk 0 20f",
    ] + [f"CF{bit} f{bit} 0 20f" for bit in range(6)] + ["CFLK flk 0 20f"]


def production_deck(corner, vvp, stop=SEARCH_STOP, vpp=VPP):
    """A deck that runs the search and the programming sequence on the model, stops when the
    sequence ends (pdone), then runs FSEL_STOP further with its clock measured; it writes the
    logic's signals to logic.vcd and the clock's crossings as fsel_* measures."""
    vdd = corner.vdd
    lines = [f"* Bacora: trim search and fuse programming on the model, corner {corner.name}"]
    lines += _model_lines(corner)
    lines += [
        "* 1 MHz reference with 10 ns edges, reset, start and enable, each through 1 kohm",
        "VREF ref_src 0 pulse(0 {vdd} 0 10n 10n 490n 1u)",
        "RREF ref_src ref 1k",
        "CREF ref 0 10f",
        f"VRST rstn_src 0 pulse(0 {{vdd}} {T_RESET:.6g} 10n 10n 1 2)",
        "RRST rstn_src rstn 1k",
        "CRST rstn 0 10f",
        f"VSTART start_src 0 pulse(0 {{vdd}} {T_START:.6g} 10n 10n 1 2)",
        "RSTART start_src start 1k",
        "CSTART start 0 10f",
        f"VENABLE enable_src 0 pulse(0 {{vdd}} {T_ENABLE:.6g} 10n 10n 1 2)",
        "RENABLE enable_src enable 1k",
        "CENABLE enable 0 10f",
        "* the tester raises burn once the search is done",
        "RBURN done_a burn 1k",
        "CBURN burn 0 10f",
        "* one threshold at VDD/2: a clock between two levels would read as unknown",
        f"AIN [ref rstn start clk burn enable f5 f4 f3 f2 f1 f0 flk] [{' '.join(LOGIC_IN)}] inbridge",
        f".model inbridge adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1p fall_delay=1p",
        f"ALOGIC [{' '.join(LOGIC_IN)}] [{' '.join(LOGIC_OUT)}] trimlogic",
        f'.model trimlogic d_cosim simulation="ivlng" sim_args=["{Path(vvp).resolve()}"]',
        "* the logic's outputs back to the supply's levels with 5 ns edges, into the macro through 1 kohm",
        f"AOUT [{' '.join(CODE_BITS)} done pdone] [a5 a4 a3 a2 a1 a0 done_a pdone_a] outbridge",
        f"ADRIVE [{' '.join(bit for bit, _ in MACRO_DRIVE)}] [{' '.join(pin + '_a' for _, pin in MACRO_DRIVE)}]"
        " outbridge",
        f".model outbridge dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g}"
        " input_load=1f t_rise=5n t_fall=5n",
        "CDONE done_a 0 10f",
        "CPDONE pdone_a 0 10f",
    ]
    lines += [f"RT{bit} a{bit} trim{bit} 1k" for bit in range(6)]
    lines += [f"RD{pin} {pin}_a {pin} 1k" for _, pin in MACRO_DRIVE]
    lines += [
        f"* the tester's programming supply: {vpp:.6g} V while vpp_on is high, else VSS, through"
        f" {VPP_OHMS:g} ohm, with {VPP_RAMP * 1e6:g} us ramps",
        "AVPPON [vpp_on] [vpp_on_a] vppbridge",
        f".model vppbridge dac_bridge out_low=0 out_high=1 out_undef=0 input_load=1f"
        f" t_rise={VPP_RAMP:.6g} t_fall={VPP_RAMP:.6g}",
        f"EVPP vpp_src 0 vpp_on_a 0 {vpp:.6g}",
        f"RVPP vpp_src vpp {VPP_OHMS:g}",
        "* VPP at the pin against the store's least programming supply",
        "AVPP [vpp] [vpp_good] vppsense",
        f".model vppsense adc_bridge in_low={VPP_MIN:.6g} in_high={VPP_MIN:.6g} rise_delay=1p fall_delay=1p",
        ".control",
        "save v(done_a) v(pdone_a) v(clk)",
        f"stop when v(pdone_a) > {vdd / 2:.6g}",
        f"tran 10n {stop:.6g} 0 {SEARCH_STEP:.6g}",
        "let ended = time[length(time) - 1]",
        f"if ended < {stop * 0.999:.6g}",
        "  delete all",
        f"  let last = ended + {FSEL_STOP:.6g}",
        f"  let counted = ended + {FSEL_SETTLE:.6g}",
        "  stop when time > $&last",
        "  resume",
    ]
    for name, level in (("low", 0.1), ("high", 0.9)):
        for edge in (1, CODE_CYCLES + 1):
            lines.append(f"  meas tran fsel_{name}_{edge} when v(clk)={level * vdd:.6g} rise={edge} from=$&counted")
    lines += [
        "end",
        f"eprvcd {' '.join(LOGIC_OUT)} {' '.join(LOGIC_IN)} vpp_good > logic.vcd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def code_deck(corner, code, stop=CODE_STOP):
    """A deck that runs the model at one code, its TRIM inputs held through 1 kohm, EN high after
    5 us, the store idle (FSEL, PROG and MREAD low, VPP at VSS), and writes CLK to clk.txt."""
    if not 0 <= code < CODES:
        raise ProductionError(f"code {code} outside 0..63")
    lines = [f"* Bacora: the model at code {code}, corner {corner.name}"]
    lines += _model_lines(corner)
    lines += [
        "* EN high after 5 us, through the source's resistance",
        f"VEN en_src 0 pulse(0 {{vdd}} {T_ENABLE:.6g} 100n 100n 1 2)",
        "REN en_src en 1k",
        "CEN en 0 10f",
    ]
    for bit in range(6):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"VT{bit} t{bit}_src 0 {level}", f"RT{bit} t{bit}_src trim{bit} 1k"]
    lines += [f"RP{bit} p{bit} 0 1k" for bit in range(FUSES)]
    lines += ["RFS fs 0 1k", "RM0 m0 0 1k", "RM1 m1 0 1k", f"RVPP vpp 0 {VPP_OHMS:g}"]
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
    rtl, wrapper = [Path(source) for source in (rtl or RTL)], Path(wrapper or WRAPPER)
    for source in rtl + [wrapper]:
        if not source.is_file():
            raise ProductionError(f"missing logic: {source} does not exist")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / "bacora_logic.vvp"
    _tool(["iverilog", "-g2012", "-s", "bacora_logic_cosim", "-o", str(vvp.resolve()),
           str(wrapper.resolve())] + [str(source.resolve()) for source in rtl], work,
          "iverilog on the logic")
    return vvp.resolve()


ERROR_LINE = re.compile(r"\berror\b|no such|not found|cannot|can't|unknown", re.IGNORECASE)


def run_ngspice(deck, folder, osdi, timeout=RUN_TIMEOUT_S):
    """Runs a deck in its own folder on one thread; returns ngspice's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {Path(osdi).resolve()}\n")
    (folder / "deck.sp").write_text(deck)
    done = _tool(["ngspice", "-b", "deck.sp"], folder, f"ngspice in {folder}", timeout)
    output = done.stdout + done.stderr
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


def high_intervals(changes, name, after=0.0):
    """(start, end) of each stretch at 1 of a signal that begins after `after`; end is inf for
    one still high at the record's end."""
    if name not in changes:
        raise MeasurementError(f"record holds no signal {name!r}")
    found, began = [], None
    for when, value in changes[name]:
        if value == "1" and began is None:
            began = when
        elif value != "1" and began is not None:
            if began > after:
                found.append((began, when))
            began = None
    if began is not None and began > after:
        found.append((began, math.inf))
    return found


def steady(changes, name, level, start, end):
    """Whether a signal is at `level` from `start` up to `end`."""
    if value_at(changes, name, start) != level:
        return False
    return all(value == level for when, value in changes[name] if start < when < end)


@dataclasses.dataclass
class Strobe:
    fuse: int         # 0..5 the code fuses, 6 FLOCK
    start_s: float
    end_s: float
    en_low: bool      # EN low throughout
    vpp_on: bool      # the logic asks for VPP throughout
    vpp_good: bool    # VPP at the pin at least VPP_MIN throughout
    cycles: int       # rising edges of the reference after its start, up to and with its end


@dataclasses.dataclass
class ProgramResult:
    done_s: float     # when pdone rose
    failed: bool      # the sequence stopped with its error output
    fsel: bool
    fuse_code: int    # FCODE and FLOCK at the sequence's end
    fuse_lock: int
    strobes: list     # Strobe of each PROG pulse, in order
    overlaps: int     # PROG pulses that overlap another
    reads: list       # MREAD at each rising EN of the sequence, as '00', '01', '10' or '11'
    fsel_hz: float    # the clock with FSEL set, after the sequence


def program_result(changes, after, fsel_hz):
    """The programming sequence's outcome from its record, from `after` (the search's end) on."""
    rises = [start for start, _ in high_intervals(changes, "pdone", after)]
    if not rises:
        raise ProductionError("the programming sequence did not end: pdone never rose within the run")
    done_s = rises[0]
    reference = [start for start, _ in high_intervals(changes, "d_ref", after)]
    strobes = []
    for name in PROG_BITS:
        for start, end in high_intervals(changes, name, after):
            strobes.append(Strobe(int(name[4:]), start, end, steady(changes, "en", "0", start, end),
                                  steady(changes, "vpp_on", "1", start, end),
                                  steady(changes, "vpp_good", "1", start, end),
                                  sum(1 for edge in reference if start < edge <= end)))
    strobes.sort(key=lambda strobe: strobe.start_s)
    overlaps = sum(1 for first, second in zip(strobes, strobes[1:]) if second.start_s < first.end_s)
    reads = [f"{word_at(changes, MREAD_BITS, start):02b}" for start, _ in high_intervals(changes, "en", after)
             if start < done_s]
    return ProgramResult(done_s, value_at(changes, "pfail", done_s) == "1",
                         value_at(changes, "fsel", done_s) == "1", word_at(changes, FCODE_BITS, done_s),
                         int(word_at(changes, ("flock",), done_s)), strobes, overlaps, reads, fsel_hz)


def fsel_frequency(output, vdd=None, cycles=CODE_CYCLES):
    """The clock with FSEL set, from the deck's measures of its crossings at 10 and 90% of VDD."""
    found = {}
    for name, edge, value in re.findall(r"^\s*fsel_(low|high)_(\d+)\s*=\s*(\S+)", output, re.M):
        try:
            found[(name, int(edge))] = float(value)
        except ValueError:
            raise MeasurementError(f"unreadable measure fsel_{name}_{edge} = {value!r}") from None
    hertz = []
    for name in ("low", "high"):
        if (name, 1) not in found or (name, cycles + 1) not in found:
            raise MeasurementError(f"no clock with FSEL set: the run's {name} crossings are missing")
        span = found[(name, cycles + 1)] - found[(name, 1)]
        if not span > 0:
            raise MeasurementError(f"the clock with FSEL set has {cycles} cycles in {span:.4g} s")
        hertz.append(cycles / span)
    return sum(hertz) / 2


def run_production(corner, osdi, vvp, folder, stop=SEARCH_STOP, vpp=VPP):
    """The search, the programming sequence and the clock with FSEL set, in one run."""
    output = run_ngspice(production_deck(corner, vvp, stop, vpp), folder, osdi)
    record = Path(folder) / "logic.vcd"
    if not record.is_file():
        raise ProductionError(f"ngspice wrote no {record}")
    changes = parse_vcd(record.read_text(), str(record))
    search = search_result(changes)
    if "condition met" not in output:
        raise ProductionError(f"the programming sequence did not end: pdone never rose within {stop * 1e3:.4g} ms")
    return search, program_result(changes, search.done_s, fsel_frequency(output))


def check_program(search, program):
    """Stops production on a strobe without VPP, a sequence that ended in error, or fuses that
    read other than the searched code."""
    for strobe in program.strobes:
        if not strobe.vpp_good:
            name = "FLOCK" if strobe.fuse == FUSES - 1 else f"fuse {strobe.fuse}"
            raise ProductionError(f"VPP missing: below {VPP_MIN} V during the strobe of {name} at"
                                  f" {strobe.start_s * 1e3:.4f} ms")
    if program.failed:
        raise ProductionError(f"read-back disagrees: the programming sequence stopped with an error; the fuses"
                              f" read code {program.fuse_code}, FLOCK {program.fuse_lock}, for the searched"
                              f" code {search.code}")
    if program.fuse_code != search.code or program.fuse_lock != 1:
        raise ProductionError(f"read-back disagrees: the fuses read code {program.fuse_code}, FLOCK"
                              f" {program.fuse_lock}, for the searched code {search.code}")
    if not program.fsel:
        raise ProductionError("the programming sequence ended without FSEL set")


def clock_record_frequency(path, vdd, cycles=CODE_CYCLES):
    record = read_wrdata(path, ["clk"])
    return clock_frequency(record["time"], record["clk"], vdd, cycles)


def measure_code(corner, code, osdi, folder):
    run_ngspice(code_deck(corner, code), folder, osdi)
    return clock_record_frequency(Path(folder) / "clk.txt", corner.vdd)


# --- the command ---------------------------------------------------------------------------

def production(corner, work, vpp=VPP):
    work = Path(work)
    osdi = build_model(work)
    vvp = build_logic(work)
    before = measure_code(corner, RESET_CODE, osdi, work / "reset_code")
    search, program = run_production(corner, osdi, vvp, work / "search", vpp=vpp)
    if not search.done:
        raise ProductionError("the search did not settle: done is not high at its end")
    check_program(search, program)
    after = measure_code(corner, search.code, osdi, work / "trimmed_code")
    return before, search, program, after


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bacora.production", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--params", help="parameter file (default model/params/CORNER.json)")
    parser.add_argument("--work", help="run folder (default build/production/CORNER)")
    parser.add_argument("--vpp", type=float, default=VPP, help=f"the tester's programming supply, V (default {VPP})")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z0-9_]+", args.corner):
        print(f"production: error: unknown corner {args.corner!r}", file=sys.stderr)
        return 1
    params = Path(args.params) if args.params else PARAMS_DIR / f"{args.corner}.json"
    work = Path(args.work) if args.work else ROOT / "build" / "production" / args.corner
    try:
        corner = load_params(params, args.corner)
        before, result, program, after = production(corner, work, args.vpp)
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
    print(f"production.fuse_code = {program.fuse_code}")
    print(f"production.fuse_lock = {program.fuse_lock}")
    print(f"production.fuses_strobed = {len(program.strobes)}")
    print(f"production.program_us = {(program.done_s - result.done_s) * 1e6:.1f}")
    print(f"production.fsel_freq_khz = {program.fsel_hz / 1e3:.4f}")
    print(f"production.fsel_error_pct = {error_pct(program.fsel_hz):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
