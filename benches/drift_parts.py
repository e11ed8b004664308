import os
import re
import sys

from macro import ROOT, SimulationError, frequency
from bacora import MeasurementError

CODE = 36
TEMP, VDD = 27.0, 1.2
HOT, COLD = 85.0, 0.0

# every device of the macro falls in one group
GROUPS = {
    "passives": lambda cell, model: cell in ("core", "rbank") and model in ("rppd", "rhigh"),
    "conveyors": lambda cell, model: cell == "iccii_n",
    "switches": lambda cell, model: cell == "rbank" and model not in ("rppd", "rhigh"),
    "amplitude": lambda cell, model: cell == "ampctl",
    "support": lambda cell, model: cell in ("bias", "vgnd", "start", "comp"),
}
HELD = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh")


def whole_netlist():
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    if not re.search(r"^\.subckt\s+core\b", text, re.M | re.I):
        text += "\n" + open(os.path.join(ROOT, "spice", "core.spice")).read()
    return text


def held(text, group, temp):
    # every device outside the group keeps 27 C through its trise
    lines, cell = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower().startswith(".ends"):
            cell = None
        elif cell and words and words[0][0] in "Xx":
            line = line.split("$")[0].rstrip()
            model = next((word for word in words if word in HELD), None)
            if model and not GROUPS[group](cell, model):
                line = f"{line} trise={TEMP - temp:g}"
        lines.append(line)
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"held_{group}_{temp:g}.spice")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")
    return path


def shift_pct(hertz, reference):
    return (hertz - reference) / reference * 100


def main():
    text = whole_netlist()
    try:
        reference = frequency(CODE, TEMP, VDD, "reference")
        figures = {
            "hot_pct": frequency(CODE, HOT, VDD, "hot"),
            "cold_pct": frequency(CODE, COLD, VDD, "cold"),
            "low_supply_pct": frequency(CODE, TEMP, 1.08, "low_supply"),
            "high_supply_pct": frequency(CODE, TEMP, 1.32, "high_supply"),
        }
        for group in GROUPS:
            figures[f"hot_{group}_pct"] = frequency(CODE, HOT, VDD, f"hot_{group}", held(text, group, HOT))
    except (SimulationError, MeasurementError) as failure:
        print(f"drift budget run failed: {failure}", file=sys.stderr)
        return 1
    for name, hertz in figures.items():
        print(f"{name} = {shift_pct(hertz, reference):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
