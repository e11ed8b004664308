"""The digital block (rtl/bacora_logic.sv: the trim search and the fuse programming) through the
kit's stock OpenROAD flow (ORFS at $FLOW_HOME), on ihp-sg13g2.

Runs flow/config.mk up to and including detailed routing (`make ... route`), reads the
detailed router's violation count from its metrics, then times the routed database in
OpenROAD with RCX parasitics, once at the slow and once at the fast Liberty corner (one
corner loaded in each session), with flow/constraint.sdc and its 5 % derate.

Prints `route_violations = N` and `slack_ns = X` (flow.route_violations and flow.slack_ns), X the least of the worst setup
and worst hold slack over both corners; each corner's slacks go to stderr. A missing tool
or file, a failed step, a time-out or an unparsed report exits non-zero with no figure.
Everything is written under $SIGNOFF_DIR (or build/flow), nothing in flow/.

Run time: 5.4 min with NUM_CORES=2 in the clean-clone run of commit 92f414b, most of it global
and detailed routing (2.0 and 2.6 min), and seconds for the two timing sessions. The flow runs last
among the rows, so NUM_CORES=4 is the default here.
"""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORES = os.environ.get("NUM_CORES", "4")
FLOW_TIMEOUT_S = 25 * 60
STA_TIMEOUT_S = 10 * 60
LIB_FILES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_lef {tech_lef}
read_lef {sc_lef}
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
source {set_rc}
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rcx}
write_spef {spef}
read_spef {spef}
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "electrical_begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical_end"
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def run(command, log, timeout, env=None, cwd=None):
    start = time.time()
    try:
        with open(log, "w") as out:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=timeout,
                                  env=env, cwd=cwd)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise FlowError(f"{' '.join(command[:2])} ran over {timeout} s: see {log}")
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited {done.returncode}: see {log}")
    return time.time() - start


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"no detailed-route metrics at {metrics}")
    data = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in data:
        raise FlowError(f"{metrics} has no {key}")
    return int(data[key])


def parse_sta(text, where):
    """Worst setup and hold slack (ns) and the count of electrical violators, from one corner's log."""
    if re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"OpenROAD reported an error: see {where}")
    if re.search(r"unconstrained endpoint|missing set_input_delay|unclocked|combinational loop", text):
        raise FlowError(f"check_setup found unconstrained paths: see {where}")
    found = {}
    for name, pattern in (("setup", r"^worst slack max (\S+)$"), ("hold", r"^worst slack min (\S+)$"),
                          ("electrical", r"^electrical_begin$(.*?)^electrical_end$")):
        match = re.search(pattern, text, re.M | re.S)
        if not match:
            raise FlowError(f"no {name} report in {where}")
        found[name] = match.group(1)
    try:
        setup, hold = float(found["setup"]), float(found["hold"])
    except ValueError:
        raise FlowError(f"unparsed slack in {where}")
    for slack in (setup, hold):
        if not abs(slack) < 1e6:  # OpenSTA reports INF or a huge value where nothing is timed
            raise FlowError(f"no timed path: see {where}")
    return setup, hold, found["electrical"].count("(VIOLATED)")


def corner_slacks(corner, folder, results, platform):
    lib = platform / "lib" / LIB_FILES[corner]
    odb = results / "5_route.odb"
    for needed in (lib, odb, SDC):
        if not needed.is_file():
            raise FlowError(f"{needed} is missing")
    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        tech_lef=platform / "lef" / "sg13g2_tech.lef", sc_lef=platform / "lef" / "sg13g2_stdcell.lef",
        lib=lib, odb=odb, sdc=SDC, set_rc=platform / "setRC.tcl", rcx=platform / "rcx_patterns.rules",
        spef=folder / f"5_route_{corner}.spef"))
    log = folder / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit", str(script)], log,
        STA_TIMEOUT_S, cwd=folder)
    setup, hold, violators = parse_sta(log.read_text(), f"{log}")
    print(f"{corner}: {violators} pins over Liberty's or the SDC's slew, capacitance or fanout limit",
          file=sys.stderr)
    return setup, hold


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        flow_home = Path(os.environ["FLOW_HOME"])
        platform = flow_home / "platforms" / "ihp-sg13g2"
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no ORFS Makefile in {flow_home}")
        env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=CORES)
        seconds = run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
                       "route"], folder / "make_route.log", FLOW_TIMEOUT_S, env=env)
        print(f"flow to detailed route: {seconds / 60:.1f} min", file=sys.stderr)
        variant = Path("ihp-sg13g2") / "bacora_logic" / "base"
        violations = route_violations(folder / "logs" / variant)
        slacks = []
        for corner in ("slow", "fast"):
            setup, hold = corner_slacks(corner, folder, folder / "results" / variant, platform)
            print(f"{corner}: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns",
                  file=sys.stderr)
            slacks += [setup, hold]
    except (FlowError, OSError, ValueError) as failure:
        print(f"flow bench failed: {failure}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"slack_ns = {min(slacks):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
