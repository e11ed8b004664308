"""Model bank bench: the model's trim bank against the drawn core's, at the corner that signoff hands over.

The model takes R(code) as r0 less the sum of its bits' steps, each from the schematic bank
(spice/rbank.spice) at its operating point, as the model bench fits it. The drawn banks are the devices
of the extracted core on the banks' own nets (xr1_*, xr2_*), taken out of the conveyors' reach, which
would load N1 and X2: the current from N1 and X2 to VG at +-50 mV. Codes: those the model is fitted at,
and those it is checked at.

Prints model_bank.error_pct, the worst of (model - drawn) / drawn over both banks and the codes.
"""
import os
import re
import sys

from macro import _header, corner
from macro import run_deck
from model import BANK_CODES, CHECK_CODES, SimulationError, _bits, bank, bank_params, ohms_at
from bacora import MeasurementError

CODES = sorted(set(BANK_CODES) | set(CHECK_CODES))


PORTS = ["N1", "X2", "VG", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "VDD", "VSS"]


def banks_of(netlist):
    text = open(netlist).read()
    core = re.search(r"^\.subckt\s+core\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    if not core:
        raise MeasurementError(f"{netlist} holds no core subcircuit")
    devices = [line for line in core.group(1).split("\n")
               if re.match(r"x", line, re.I) and re.search(r"\sxr[12]_\w+", line, re.I)]
    nets = {word for line in devices for word in line.split()[1:] if "=" not in word}
    foreign = sorted(net for net in nets if not re.match(r"xr[12]_", net, re.I)
                     and net not in PORTS and not re.match(r"(sg13_lv_[np]mos|rppd|rhigh)$", net, re.I))
    if foreign or len(devices) < 2 * (6 + 6 + 2):
        raise MeasurementError(f"the drawn banks' devices ({len(devices)}) reach other nets: {foreign}")
    return ".subckt banks " + " ".join(PORTS) + "\n" + "\n".join(devices) + "\n.ends banks\n"


def drawn(temp, vdd, netlist):
    lines = []
    for code in CODES:
        lines += [f"alter V_t{bit} dc = {vdd * b}" for bit, b in enumerate(_bits(code))]
        for sign, name in ((1, "p"), (-1, "m")):
            lines += [f"alter V_n1 dc = {sign * 0.05}", f"alter V_x2 dc = {sign * 0.05}", "op",
                      f"let n{name} = i(V_n1)", f"let x{name} = i(V_x2)",
                      f'echo "drawn {code} {name} $&n{name} $&x{name}"']
    deck = f"""Bacora model bank bench: the drawn banks
{_header()}
.temp {temp}
{banks_of(netlist)}
V_vdd VDD 0 {vdd}
V_ground VG 0 {vdd / 2}
V_n1 N1 VG 50m
V_x2 X2 VG 50m
XBANKS N1 X2 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 banks
""" + "".join(f"V_t{bit} t{bit}_s 0 0\nR_t{bit} t{bit}_s TRIM{bit} 1k\n" for bit in range(6)) + """
.control
""" + "\n".join(lines) + "\n.endc\n.end\n"
    text = run_deck(os.path.join(os.environ["SIGNOFF_DIR"], "drawn"), deck)
    currents = {}
    for code, name, n1, x2 in re.findall(r"^drawn (\d+) ([pm]) (\S+) (\S+)", text, re.M):
        currents[(int(code), name)] = (float(n1), float(x2))
    ohms = {}
    for code in CODES:
        if (code, "p") not in currents or (code, "m") not in currents:
            raise MeasurementError(f"drawn bank run printed no current at code {code}")
        plus, minus = currents[(code, "p")], currents[(code, "m")]
        ohms[code] = tuple(0.1 / (minus[side] - plus[side]) for side in range(2))
    return ohms


def main():
    temp, vdd = corner()
    try:
        params = bank_params(bank(temp, vdd))
        banks = drawn(temp, vdd, os.environ["SIGNOFF_NETLIST"])
    except (SimulationError, MeasurementError, OSError, ValueError) as failure:
        print(f"model bank bench failed: {failure}", file=sys.stderr)
        return 1
    errors = []
    for code in CODES:
        model = ohms_at(params, code)
        for name, ohms in zip(("r1", "r2"), banks[code]):
            errors.append((model - ohms) / ohms * 100)
            print(f"code {code} {name}: model {model / 1e3:.3f} kohm, drawn {ohms / 1e3:.3f} kohm, "
                  f"{errors[-1]:+.3f} %", file=sys.stderr)
    print(f"error_pct = {max(errors, key=abs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
