"""Jitter bench: period jitter, rms, estimated from .noise at the comparator's input.

An estimate, not a phase-noise simulation: .noise runs at the circuit's operating point (EN high,
reset code), where the linearised core rings at its resonance. The noise between the comparator's
pair gates (V2 and VG behind its coupling network, with that network's own noise) is integrated from twice the clock's frequency to 10 MHz, the wideband part that moves each
crossing independently; the resonance band itself carries the oscillator's amplitude and phase
noise, which a small-signal run can't give, and is left out. One crossing moves by the rms noise over
the slope of V2 - VG at its zero, 2 pi f A2, from the running circuit at the same code (the
network passes about 95% of it at the clock's frequency, which this leaves out, so the figure is a
little low); a period has two independent crossings, so its jitter is sqrt(2) times that.
"""
import math
import os
import re
import sys

import numpy

from macro import SimulationError, _fixture, _header, corner
from macro import run_deck
from model import running
from bacora import MeasurementError

CODE = 36
LOW, HIGH = 2.0, 10e6   # the band: from LOW times the clock's frequency to HIGH in hertz


def noise(temp, vdd, netlist, hertz):
    # the probe is a zero-valued source in series with nothing: .noise needs an input source, and its
    # input-referred figure is not used
    fixture = re.sub(r"^V_en .*$", f"V_en en_s 0 {vdd}", _fixture(CODE, netlist), flags=re.M)
    # ngspice's .noise refuses klu: the sparse solver for this run alone
    deck = f"""Bacora jitter bench: noise at the comparator's input
{_header()}
.option sparse
.include {netlist}
.temp {temp}
.param vdd={vdd}
{fixture}
I_probe 0 xdut.v2 dc 0 ac 1
.control
op
noise v(xdut.xcomp.gp, xdut.xcomp.gn) I_probe dec 200 {LOW * hertz:.6g} {HIGH:.6g}
setplot noise1
wrdata density.txt onoise_spectrum
.endc
.end
"""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], "noise")
    run_deck(folder, deck)
    data = numpy.loadtxt(os.path.join(folder, "density.txt"))
    if data.ndim != 2 or data.shape[0] < 10:
        raise MeasurementError("the noise run wrote no spectrum")
    frequency, density = data[:, 0], data[:, 1]
    if not numpy.all(numpy.isfinite(density)) or density.max() <= 0:
        raise MeasurementError("the noise spectrum is not positive and finite")
    return float(math.sqrt(numpy.trapezoid(density ** 2, frequency)))


def main():
    temp, vdd = corner()
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        run = running(CODE, temp, vdd, netlist)
        rms = noise(temp, vdd, netlist, run["hertz"])
    except (SimulationError, MeasurementError, OSError, ValueError) as failure:
        print(f"jitter bench failed: {failure}", file=sys.stderr)
        return 1
    # the comparator takes V2 against VG: its slope at the crossing is 2 pi f A2
    slope = 2 * math.pi * run["hertz"] * run["amplitude"]
    crossing = rms / slope
    period = math.sqrt(2) * crossing * run["hertz"] * 100
    print(f"input_noise_uv = {rms * 1e6:.4f}")
    print(f"crossing_ps = {crossing * 1e12:.3f}")
    print(f"period_jitter_pct = {period:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
