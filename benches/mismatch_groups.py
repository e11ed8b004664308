import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from macro import ROOT, SimulationError, run_deck
from bacora import measure
from bacora.errors import MeasurementError
from bacora.waveform import read_wrdata

import post

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")
HELD = {
    "sg13_lv_nmos": "sg13g2_moslv_mod_mismatch.lib",
    "sg13_lv_pmos": "sg13g2_moslv_mod_mismatch.lib",
    "rppd": "resistors_mod_mismatch.lib",
    "rhigh": "resistors_mod_mismatch.lib",
    "cap_cmim": "capacitors_mod_mismatch.lib",
}
CORE_PORTS = {
    "cc1": {"v1": "y", "n1": "x", "n1s": "xs", "v2": "z", "ib1": "ib"},
    "cc2": {"x3": "y", "x2": "x", "x2s": "xs", "v1": "z", "ib2": "ib"},
    "cc3": {"v2": "y", "x3": "x", "x3s": "xs", "n1": "z", "ib3": "ib"},
}
CONVEYOR_PARTS = {
    "xmpb": "bias", "xmpn": "bias", "xmnbc": "bias", "xmnb": "bias", "xmpv": "bias", "xmnv": "bias",
    "xmt1": "tails", "xmt2": "tails", "xmt3": "tails", "xmt4": "tails",
    "xma1": "pair", "xma2": "pair", "xmb1": "pair", "xmb2": "pair",
    "xra": "degeneration", "xrb": "degeneration",
    "xml1": "load", "xml2": "load", "xco": "load",
    "xmo": "output", "xmoc": "output", "xmxc": "output", "xmx": "output",
    "xmc": "copy", "xmcc2": "copy", "xmcc": "copy", "xmcm": "copy", "xmzm": "copy", "xmzc": "copy",
    "xmpz": "copy", "xmso": "output",
}
R3_R4_ENDS = {("x3", "vg"): "r4", ("v2", "t3"): "r3a", ("t3", "vg"): "r3b"}


def calls(text, start):
    # the argument list of the call whose '(' is at start, split at its top-level commas
    depth, args, begin = 0, [], start + 1
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                args.append(text[begin:index])
                return args, index + 1
        elif text[index] == "," and depth == 1:
            args.append(text[begin:index])
            begin = index + 1
    raise ValueError(f"unbalanced call at {text[start - 6:start + 40]!r}")


def nominal(text):
    # each draw keeps its place in the seed's sequence but its value is the nominal, as with mm_ok=0
    out, position = [], 0
    for match in re.finditer(r"\b(a?gauss)\(", text):
        if match.start() < position:
            continue
        args, end = calls(text, match.end() - 1)
        if len(args) != 3:
            raise ValueError(f"{match.group(1)} with {len(args)} arguments")
        out.append(text[position:match.start()])
        out.append(f"({args[0]}+0*{match.group(1)}({','.join(args)}))")
        position = end
    out.append(text[position:])
    return "".join(out)


def held_library(path):
    # mm_ok=0 skips a device's draws, so every device after it in the netlist would take another value;
    # a held copy of the kit's subcircuit draws as often as the kit's and uses none of it
    blocks = []
    for model, library in HELD.items():
        text = open(os.path.join(KIT, library)).read()
        found = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
        if not found:
            raise ValueError(f"{library} holds no subcircuit {model}")
        block = found.group(0)
        block = re.sub(rf"^\.subckt\s+{model}\b", f".subckt {model}_held", block, flags=re.I | re.M)
        block = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {os.path.join(KIT, m.group(1))}", block,
                       flags=re.M)
        held = nominal(block)
        if held.count("+0*") != len(re.findall(r"\ba?gauss\(", block)):
            raise ValueError(f"not every draw of {model} was held")
        blocks.append(held)
    with open(path, "w") as out:
        out.write("\n\n".join(blocks) + "\n")


def devices(text):
    # (cell, line index, name, model, nodes, parameters) for each kit device of the netlist
    cell, found = None, []
    for index, line in enumerate(text.splitlines()):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words[0].lower().startswith(".ends"):
            cell = None
        elif cell and words[0][0] in "Xx":
            model = next((word for word in words if word in HELD), None)
            if model:
                at = words.index(model)
                parameters = dict(word.lower().split("=", 1) for word in words[at + 1:] if "=" in word)
                found.append((cell, index, words[0], model, [w.lower() for w in words[1:at]], parameters))
    return found


def core_chains(core):
    # r3 and r4 units: follow each chain of 98.2 um units from its port through the unnamed nodes
    units = {device[2]: device[4][:2] for device in core if device[3] == "rppd" and device[5].get("l") == "98.2u"}
    part = {}
    for (start, stop), name in R3_R4_ENDS.items():
        node, visited = start, set()
        while node != stop:
            step = [unit for unit, ends in units.items() if node in ends and unit not in visited and unit not in part]
            if len(step) != 1:
                raise ValueError(f"{name}: {len(step)} units at node {node}")
            visited.add(step[0])
            first, second = units[step[0]]
            node = second if first == node else first
        part.update({unit: name for unit in visited})
    return {unit: part.get(unit, "dummies") for unit in units}


def conveyor_device(conveyor, nodes, model, schematic):
    # the iccii_n device whose gate and channel ends (or two ends) match, in the conveyor's own names
    ports = CORE_PORTS[conveyor]
    prefix = f"x{conveyor}_"
    local = [node[len(prefix):] if node.startswith(prefix) else ports.get(node, node) for node in nodes]
    for name, (kind, pins) in schematic.items():
        if kind != model or len(pins) != len(local):
            continue
        if model.startswith("sg13") and local[1] == pins[1] and {local[0], local[2]} == {pins[0], pins[2]}:
            return name
        if not model.startswith("sg13") and sorted(local[:2]) == sorted(pins[:2]):
            return name
    return None


def iccii_schematic():
    text = open(os.path.join(ROOT, "spice", "iccii_n.spice")).read()
    return {name.lower(): (model, nodes) for _, _, name, model, nodes, _ in devices(text)}


def classify(text):
    """group, part and device of each kit device: {line index: (group, part, device)}"""
    found = devices(text)
    core = [device for device in found if device[0] == "core"]
    chains = core_chains(core)
    schematic = iccii_schematic()
    where = {}
    for cell, index, name, model, nodes, parameters in found:
        if cell != "core":
            where[index] = (cell, name.lower(), name.lower())
            continue
        bank = next((side for side in ("r1", "r2") if any(n.startswith(f"x{side}_") for n in nodes)), None)
        conveyor = next((cc for cc in CORE_PORTS if any(n.startswith(f"x{cc}_") for n in nodes)), None)
        if conveyor is None and model.startswith("sg13") and bank is None:
            # a device on the conveyor's pins alone: its bias pin tells which
            conveyor = next((cc for cc in CORE_PORTS if f"ib{cc[-1]}" in nodes), None)
        if bank:
            if model == "rhigh":
                part = "rhigh"
            elif model == "rppd":
                part = "fixed" if parameters.get("b") == "11" else "segments"
            else:
                part = "switches" if parameters.get("l") == "0.5u" else "buffers"
            where[index] = ("banks", f"{bank}_{part}", f"{bank}_{part}")
        elif conveyor:
            role = conveyor_device(conveyor, nodes, model, schematic)
            where[index] = ("conveyors", f"{conveyor}_{CONVEYOR_PARTS.get(role, 'unmatched')}", f"{conveyor}_{role}")
        elif name in chains:
            where[index] = ("r3_r4", chains[name], chains[name])
        elif model == "cap_cmim" or (model == "rppd" and parameters.get("l") == "43.6u"):
            side = "c1" if "p1" in nodes else "c2"
            part = f"{side}_{'units' if model == 'cap_cmim' else 'lead'}"
            where[index] = ("capacitors", part, part)
        else:
            where[index] = ("core", "unmatched", "unmatched")
    return where


def held_netlist(text, where, chosen, path):
    lines = text.splitlines()
    for index, names in where.items():
        if chosen & set(names):
            lines[index] = re.sub(r"\b(sg13_lv_nmos|sg13_lv_pmos|rppd|rhigh|cap_cmim)\b", r"\1_held",
                                  lines[index], count=1)
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def range_run(run, folder, netlist, library):
    deck = open(os.path.join(run, "run.sp")).read()
    if deck.count(".include cells.spice") != 1:
        raise ValueError(f"{run}/run.sp does not include cells.spice once")
    deck = deck.replace(".include cells.spice", f".include {library}\n.include {netlist}")
    vdd = float(re.search(r"^\.param vdd=(\S+)", deck, re.M).group(1))
    run_deck(folder, deck)
    record = read_wrdata(os.path.join(folder, "range.txt"), ["clk"])
    before = record["time"] <= post.T_TRIM_STEP
    low = measure.clock_frequency(record["time"][before], record["clk"][before], vdd, post.CYCLES)
    high = measure.clock_frequency(record["time"][~before], record["clk"][~before], vdd, post.CYCLES)
    return low / 1e3, high / 1e3


def main():
    parser = argparse.ArgumentParser(description="each device group's share of a range run's frequency")
    parser.add_argument("runs", nargs="+", help="range run folders (run.sp and cells.spice)")
    parser.add_argument("--hold", action="append", default=[],
                        help="groups or parts held together in one run, comma separated (repeatable)")
    parser.add_argument("--parts", help="hold each part of this group in a run of its own")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "mismatch"))
    parser.add_argument("--logged", action="store_true",
                        help="take the unheld figures from the run's post.log in place of a rerun")
    parser.add_argument("--list", action="store_true", help="print each device's group and part, run nothing")
    args = parser.parse_args()

    os.makedirs(args.out, exist_ok=True)
    library = os.path.join(args.out, "held.lib")
    held_library(library)
    jobs = []
    for run in args.runs:
        run = os.path.abspath(run)
        tag = os.path.basename(run.rstrip("/"))
        text = open(os.path.join(run, "cells.spice")).read()
        where = classify(text)
        if args.list:
            lines = text.splitlines()
            for index, (group, part, device) in sorted(where.items()):
                print(f"{group:11s} {part:22s} {device:12s} {lines[index].split('$')[0].strip()[:80]}")
            continue
        unmatched = [text.splitlines()[i] for i, names in where.items() if names[1].endswith("unmatched")]
        if unmatched:
            print(f"{tag}: {len(unmatched)} devices in no part, first: {unmatched[0]}", file=sys.stderr)
            return 1
        sets = ([] if args.logged else [""]) + list(args.hold)
        if args.parts:
            sets += sorted({names[1] for names in where.values() if names[0] == args.parts})
        for chosen in sets:
            name = chosen.replace(",", "+") or "none"
            folder = os.path.join(args.out, tag, name)
            netlist = os.path.join(folder, "cells.spice")
            os.makedirs(folder, exist_ok=True)
            held_netlist(text, where, set(filter(None, chosen.split(","))), netlist)
            jobs.append((tag, name, run, folder, netlist))
    if args.list:
        return 0

    def one(job):
        tag, name, run, folder, netlist = job
        try:
            return job, range_run(run, folder, netlist, library)
        except (SimulationError, MeasurementError, ValueError) as failure:
            return job, failure

    status = 0
    reference = {}
    print("run,held,f_code2_khz,f_code61_khz,shift_code2_pct,shift_code61_pct")
    if args.logged:
        for run in args.runs:
            logged = dict(re.findall(r"^(\w+) = (\S+)", open(os.path.join(run, "post.log")).read(), re.M))
            tag = os.path.basename(os.path.abspath(run).rstrip("/"))
            reference[tag] = (float(logged["freq_code2_khz"]), float(logged["freq_code61_khz"]))
    for tag, (low, high) in reference.items():
        print(f"{tag},none (post.log),{low:.4f},{high:.4f},0.000,0.000")
    with ThreadPoolExecutor(max_workers=2) as pool:
        for (tag, name, *_), result in pool.map(one, jobs):
            if isinstance(result, Exception):
                print(f"{tag},{name},failed: {result}")
                status = 1
                continue
            if name == "none":
                reference[tag] = result
            base = reference.get(tag)
            shifts = [f"{(f - b) / b * 100:.3f}" for f, b in zip(result, base)] if base else ["", ""]
            print(f"{tag},{name},{result[0]:.4f},{result[1]:.4f},{shifts[0]},{shifts[1]}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
