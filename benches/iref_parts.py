import os
import re
import sys

from macro import SimulationError, STOP, _fixture, _header, run_deck
from bacora import MeasurementError, measure
from bacora.waveform import read_wrdata

CODE = 36
CYCLES = 10
# the reference source for each current: 9.7 Mohm times it plus about 0.28 V at IREF
SOURCE = {0.8: 8.04, 1.0: 9.98, 1.2: 11.92}
# each block's bias line, by the bias cell's output that feeds it
GROUPS = {
    "conveyors": (1, 2, 3),
    "vgnd": (4,),
    "ampctl": (5,),
    "start_comp": (6, 7),
}


def top(group):
    # the macro's top with a second bias cell on its own reference feeding the group's lines;
    # each cell's lines that feed nothing sink from vdd
    fed = GROUPS.get(group, ())
    line = {k: (f"G{k}" if k in fed else f"IB{k}") for k in range(1, 8)}
    held = " ".join("VDD" if k in fed else f"IB{k}" for k in range(1, 8))
    own = " ".join(f"G{k}" if k in fed else "VDD" for k in range(1, 8))
    return f"""V_refg REFG 0 {{vrefg}}
R_refg REFG IREFG 9.7meg
XBIAS IREF EN {held} VDD 0 bias
XBIASG IREFG EN {own} VDD 0 bias
XVGND VG VGGATE VGGATE EN {line[4]} VDD 0 vgnd
XCORE V1 V2 N1 N1 X2 X2 X3 X3 T3 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 {line[1]} {line[2]} {line[3]} EN VDD 0 core
XAMP V2 X3 T3 VG HOLD {line[5]} VDD 0 ampctl
XSTART V1 V2 VG EN HOLD {line[6]} VDD 0 start
XCOMP V2 VG VG CLK EN {line[7]} VDD 0 comp
"""


def fixture(netlist, group, current):
    text = _fixture(CODE, netlist)
    text = re.sub(r"^\.include\s+\S*bacora_top\.spice\s*$", "", text, flags=re.M)
    text = text.replace(".param vref=10", f".param vref={SOURCE[1.0]} vrefg={SOURCE[current]}")
    return re.sub(r"^XDUT .*$", lambda _: top(group), text, flags=re.M)


def run(netlist, group, current):
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    tag = f"{group}_{current:g}"
    folder = os.path.join(os.environ["SIGNOFF_DIR"], tag)
    os.makedirs(folder, exist_ok=True)
    deck = f"""Bacora clock, {group} fed from {current} uA
{_header()}
.include {netlist}
.temp {temp}
.param vdd={vdd}
{fixture(netlist, group, current)}
.control
save v(CLK) v(V2) v(VG) i(V_refg)
tran 0.1u {STOP} 0 0.1u
wrdata run.txt v(CLK) v(V2) v(VG) i(V_refg)
.endc
.end
"""
    run_deck(folder, deck)
    wave = read_wrdata(os.path.join(folder, "run.txt"), ["clk", "v2", "vg", "i_ref"])
    hertz = measure.clock_frequency(wave["time"], wave["clk"], vdd, CYCLES)
    _, amplitudes = measure.cycle_amplitudes(wave["time"], wave["v2"],
                                             centre=measure.late_mean(wave["time"], wave["vg"]))
    return hertz, amplitudes[-CYCLES:].mean(), -measure.late_mean(wave["time"], wave["i_ref"])


def main():
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        reference, amplitude, _ = run(netlist, "none", 1.0)
        print(f"freq_khz = {reference / 1e3:.6g}")
        print(f"amplitude_mv = {amplitude * 1e3:.6g}")
        for group in GROUPS:
            for current in (0.8, 1.2):
                hertz, swing, fed = run(netlist, group, current)
                tag = f"{group}_{current:g}".replace(".", "p")
                print(f"iref_ua_{tag} = {fed * 1e6:.6g}")
                print(f"shift_pct_{tag} = {(hertz - reference) / reference * 100:.4f}")
                print(f"amplitude_mv_{tag} = {swing * 1e3:.6g}")
    except (SimulationError, MeasurementError) as failure:
        print(f"reference breakdown run failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
