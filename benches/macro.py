import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bacora import measure  # noqa: E402
from bacora.waveform import read_wrdata  # noqa: E402

TARGET_HZ = 100e3
TRIM_POINT = (27.0, 1.2)
CYCLES = 10
STOP = "280u"
MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# finished runs by bench and input: a bench's runs at one corner repeat the same decks (the drift
# bench's trim search at 27 C and 1.2 V, once for each of its four box points), and ngspice gives
# the same output for the same input, so a deck whose text and included files match a finished run
# of the same bench takes that run's files in place of a run of its own; benches share no runs
RUNS = os.path.join(ROOT, "build", "runs")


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


INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)['\"]?([^\s'\"]+)['\"]?", re.M | re.I)


def _deck_key(deck, init, folder):
    """The deck's input, whatever folder it runs in: its text with the comment lines after the title
    dropped, each file it includes given by its own key in place of its path (a file of the kit by
    path, size and date), and the models ngspice loads."""
    keys = {}

    def text_key(text, keep_title, base):
        lines = text.splitlines()
        head, rest = (lines[:1], lines[1:]) if keep_title else ([], lines)
        body = "\n".join(head + [line for line in rest if not line.lstrip().startswith("*")])
        return INCLUDE.sub(lambda match: match.group(1) + file_key(os.path.join(base, match.group(2))), body)

    def file_key(path):
        path = os.path.abspath(path)
        if path not in keys:
            if not os.path.isfile(path):
                raise SimulationError(f"included file not found: {path}")
            if not path.startswith(os.path.abspath(os.environ["PDK_ROOT"]) + os.sep):
                keys[path] = "<cycle>"
                text = text_key(open(path).read(), False, os.path.dirname(path))
                keys[path] = hashlib.sha256(text.encode()).hexdigest()
            else:
                state = os.stat(path)
                keys[path] = f"{path}:{state.st_size}:{state.st_mtime_ns}"
        return keys[path]

    return hashlib.sha256((init + "\n" + text_key(deck, True, folder)).encode()).hexdigest()


TRAN = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)([0-9.]+)([un])\b", re.M | re.I)


def _failed(result, text):
    return result.returncode != 0 or re.search(r"^\s*Error", text, re.M)


def _ngspice(folder):
    """Run the folder's deck. ngspice's step control can stop a transient on 'Timestep too small'
    at one instant of one run (the model bench at ss_cold, code 52, 36.6 us, node IREF), where
    the same deck with a largest step of nine tenths runs through: such a run is made once more so,
    and both logs are kept, the first under run.log.first; any other failure, or a second stop, fails."""
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(text)
    deck = open(os.path.join(folder, "run.sp")).read()
    if _failed(result, text) and "Timestep too small" in text and TRAN.search(deck):
        os.replace(os.path.join(folder, "run.log"), os.path.join(folder, "run.log.first"))
        shorter = TRAN.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * 0.9:g}{m.group(3)}", deck)
        with open(os.path.join(folder, "run.sp"), "w") as out:
            out.write(shorter)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        with open(os.path.join(folder, "run.log"), "w") as log:
            log.write(text + "\n[bench] the first run stopped on 'Timestep too small' (run.log.first); "
                      "this is the same deck with the largest step at nine tenths\n")
    if _failed(result, text):
        raise SimulationError(f"ngspice failed in {folder}")
    return text


def run_deck(folder, deck, models=True, reuse=False):
    """Write the deck into its folder, run ngspice there, keep its log, and fail on any error.

    With reuse, for a deck whose every input is its text and the files it includes: a deck with the
    same input as a finished run of the same bench (RUNS) takes that run's files and log, and says so
    at the log's end; runs of the same deck at once wait for the first."""
    os.makedirs(folder, exist_ok=True)
    if models:
        _spiceinit(folder)
    with open(os.path.join(folder, "run.sp"), "w") as out:
        out.write(deck)
    if not reuse:
        return _ngspice(folder)
    init_path = os.path.join(folder, ".spiceinit")
    key = _deck_key(deck, open(init_path).read() if models else "", folder)
    # signoff runs a bench's corners and points in folders CHECK/BENCH/POINT
    bench = os.path.basename(os.path.dirname(os.path.abspath(os.environ["SIGNOFF_DIR"])))
    os.makedirs(os.path.join(RUNS, bench), exist_ok=True)
    stored = os.path.join(RUNS, bench, key)
    with open(stored + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not os.path.isdir(stored):
            text = _ngspice(folder)
            partial = stored + ".partial"
            shutil.rmtree(partial, ignore_errors=True)
            shutil.copytree(folder, partial, ignore=shutil.ignore_patterns("run.sp", ".spiceinit"))
            os.rename(partial, stored)
            return text
    for name in os.listdir(stored):
        source = os.path.join(stored, name)
        if os.path.isfile(source):
            shutil.copy(source, os.path.join(folder, name))
    with open(os.path.join(folder, "run.log"), "a") as log:
        log.write(f"\n[bench] the same input as a finished run: its files copied from {stored}\n")
    return open(os.path.join(folder, "run.log")).read()


def clock_run(code, temp, vdd, tag, netlist=None, fixture=None):
    """The whole macro's transient at one code: CLK, V2 and VG from enable on. fixture: the bench
    around the macro, when a run needs its own (macro.inc by default)."""
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    folder = os.path.join(os.environ["SIGNOFF_DIR"], tag)
    deck = f"""Bacora clock frequency, code {code}, {temp} C, {vdd} V
{_header()}
.include {netlist}
.temp {temp}
.param vdd={vdd}
{fixture or _fixture(code, netlist)}
.control
save v(CLK) v(xdut.v2) v(xdut.vg)
tran 0.1u {STOP} 0 0.1u
wrdata clock.txt v(CLK) v(xdut.v2) v(xdut.vg)
.endc
.end
"""
    run_deck(folder, deck, reuse=True)
    return read_wrdata(os.path.join(folder, "clock.txt"), ["clk", "v2", "vg"])


def frequency(code, temp, vdd, tag, netlist=None, fixture=None):
    run = clock_run(code, temp, vdd, tag, netlist, fixture)
    hertz = measure.clock_frequency(run["time"], run["clk"], vdd, CYCLES)
    print(f"run {tag}: code {code}, {temp} C, {vdd} V: {hertz / 1e3:.4f} kHz", file=sys.stderr)
    return hertz


def trimming(code):
    """The clock at the point where production trims, 27 C and 1.2 V."""
    return frequency(code, *TRIM_POINT, f"code_{code}")


def trimming_together(codes):
    """trimming at several codes side by side, one ngspice run (one thread) each, in order."""
    with ThreadPoolExecutor(len(codes)) as pool:
        return list(pool.map(trimming, codes))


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
