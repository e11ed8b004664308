import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bacora import measure  # noqa: E402
from bacora.waveform import read_wrdata  # noqa: E402

CYCLES = 10
T_ENABLE = 5e-6
T_REENABLE = 306e-6
T_TIE = 280e-6
T_TRIM_STEP = 280e-6
R3A_R4 = 5 / 10
AMPLITUDE_SET = 0.1
HOLD_LIMIT = 1.15


def record(name, columns):
    return read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], name), columns)


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def say(name, value):
    print(f"{name} = {value:.6g}")


def clock():
    run = record("clock.txt", ["clk"])
    say("freq_khz", measure.clock_frequency(run["time"], run["clk"], supply(), CYCLES) / 1e3)


def reference():
    # the clock at each reference current, and the largest move from the 1.0 uA run
    hertz = {}
    for tag in ("0p8", "1p0", "1p2"):
        run = record(f"iref_{tag}.txt", ["clk", "i_ref"])
        hertz[tag] = measure.clock_frequency(run["time"], run["clk"], supply(), CYCLES)
        say(f"iref_ua_{tag}", -measure.late_mean(run["time"], run["i_ref"]) * 1e6)
        say(f"freq_khz_{tag}", hertz[tag] / 1e3)
    say("iref_shift_pct", measure.worst_deviation_pct([hertz["0p8"], hertz["1p2"]], hertz["1p0"]))


def current():
    run = record("current.txt", ["clk", "i_vdd"])
    measure.clock_frequency(run["time"], run["clk"], supply(), CYCLES)
    average = measure.cycle_average(run["time"], -run["i_vdd"], run["clk"], supply() / 2, CYCLES)
    say("idd_ua", average * 1e6)
    # disabled: EN is low until T_ENABLE, from an operating point that the solver found by itself
    disabled = (run["time"] >= 1e-6) & (run["time"] <= T_ENABLE - 0.1e-6)
    if disabled.sum() < 2:
        raise measure.MeasurementError("the record holds no stretch with EN low")
    say("idle_na", measure.late_mean(run["time"][disabled], -run["i_vdd"][disabled]) * 1e9)


def duty():
    run = record("duty.txt", ["clk"])
    measure.clock_frequency(run["time"], run["clk"], supply(), CYCLES)
    say("duty_pct", measure.duty(run["time"], run["clk"], supply() / 2, CYCLES))


def trim_range():
    run = record("range.txt", ["clk"])
    before = run["time"] <= T_TRIM_STEP
    after = ~before
    f_low = measure.clock_frequency(run["time"][before], run["clk"][before], supply(), CYCLES)
    f_high = measure.clock_frequency(run["time"][after], run["clk"][after], supply(), CYCLES)
    say("freq_code2_khz", f_low / 1e3)
    say("freq_code61_khz", f_high / 1e3)
    say("bottom_spare_pct", (100e3 - f_low) / 100e3 * 100)
    say("top_spare_pct", (f_high - 100e3) / 100e3 * 100)
    say("spare_pct", min(100e3 - f_low, f_high - 100e3) / 100e3 * 100)


def range_top():
    # code 61 from enable: the range's top end alone, for runs over many samples
    run = record("range_top.txt", ["clk"])
    f_high = measure.clock_frequency(run["time"], run["clk"], supply(), CYCLES)
    say("freq_code61_khz", f_high / 1e3)
    say("top_spare_pct", (f_high - 100e3) / 100e3 * 100)


def growth():
    run = record("growth.txt", ["v2", "vg"])
    ground = measure.late_mean(run["time"], run["vg"])
    ends, amplitudes = measure.cycle_amplitudes(run["time"], run["v2"], centre=ground)
    early, late = 2, 8
    if len(amplitudes) <= late:
        raise measure.MeasurementError(f"{len(amplitudes)} cycles in the growth run, need {late + 1}")
    rate = numpy.log(amplitudes[late] / amplitudes[early]) / (ends[late] - ends[early])
    say("growth_per_ms", rate / 1e3)
    say("amplitude_start_mv", amplitudes[early] * 1e3)


def amplitude_loop():
    for code in (2, 36, 61):
        run = record(f"amploop_{code}.txt", ["clk", "v2", "vg", "gate"])
        time = run["time"]
        ground = measure.late_mean(time, run["vg"])
        ends, amplitudes = measure.cycle_amplitudes(time, run["v2"], centre=ground)
        if amplitudes.size <= CYCLES:
            raise measure.MeasurementError(f"{amplitudes.size} cycles at code {code}, need {CYCLES + 1}")
        final = amplitudes[-CYCLES:].mean()
        # the envelope's overshoot, over the cycles after the last one stretched by the hold at enable
        periods = numpy.diff(ends)
        stretched = numpy.flatnonzero(periods > 1.5 * numpy.median(periods[-CYCLES:]))
        running = amplitudes[stretched[-1] + 2:] if stretched.size else amplitudes[1:]
        steady = (time >= ends[-CYCLES - 1]) & (time <= ends[-1])
        gate = run["gate"][steady]
        settle = measure.settle_time(time, run["clk"], run["v2"], supply(), T_ENABLE)
        say(f"ripple_mv_code{code}", (gate.max() - gate.min()) * 1e3)
        say(f"amplitude_mv_code{code}", final * 1e3)
        say(f"overshoot_pct_code{code}", (running.max() / final - 1) * 100)
        say(f"settle_us_code{code}", settle * 1e6)
        say(f"freq_khz_code{code}", measure.clock_frequency(time, run["clk"], supply(), CYCLES) / 1e3)
        say(f"gate_v_code{code}", measure.late_mean(time, run["gate"]))


def oscillation():
    # r3 over r4 from the core's own nodes: r3a's current is (v2 - t3) / r3a, and r3a / r4 = 5 / 10
    for code in (0, 36, 63):
        run = record(f"oscillation_{code}.txt", ["v2", "t3", "vg", "gate"])
        time = run["time"]
        swing, tap = run["v2"] - run["vg"], run["t3"] - run["vg"]
        held = time < T_TIE
        rises = measure.crossings(time, swing, measure.late_mean(time[held], swing[held]), "rise")
        settled = rises[rises < T_TIE][-CYCLES - 1:]
        # three cycles of the decay with mp at full drive, from 1 us past the tie's kick on t3
        rises = measure.crossings(time, swing, measure.late_mean(time[~held], swing[~held]), "rise")
        tied = rises[rises > T_TIE + 1e-6][:4]
        if settled.size < CYCLES + 1 or tied.size < 4:
            raise measure.MeasurementError(f"{settled.size - 1} settled and {tied.size - 1} tied cycles"
                                           f" at code {code}, need {CYCLES} and 3")
        window = (time >= tied[0]) & (time <= tied[-1])
        if numpy.abs(run["gate"][window]).max() > 5e-3:
            raise measure.MeasurementError(f"mp's gate not tied to vss at code {code}")
        whole, part = measure.in_phase_fundamental(time, swing, tap, settled)
        condition = measure.tap_ratio(whole, part, R3A_R4)
        reach = measure.tap_ratio(*measure.in_phase_fundamental(time, swing, tap, tied), R3A_R4)
        say(f"cond_r3_r4_{code}", condition)
        say(f"reach_r3_r4_{code}", reach)
        # above 115% of the set point mp has let go: no reach is left, whatever the tied run shows
        lost = whole > HOLD_LIMIT * AMPLITUDE_SET
        spare = (1 - whole / (HOLD_LIMIT * AMPLITUDE_SET)) * 100 if lost else (condition - reach) / condition * 100
        say(f"reach_spare_pct_{code}", spare)
        say(f"hold_lost_{code}", int(lost))
        say(f"amp_mv_{code}", whole * 1e3)
        say(f"gate_v_{code}", measure.late_mean(time[held], run["gate"][held]))


def startup():
    names = ["clk", "v2", "v1", "x3", "n1", "x2", "vg", "hold"]
    run = record("startup.txt", names)
    time = run["time"]
    for start, stop in ((T_ENABLE, T_REENABLE - 1.01e-6), (T_REENABLE, time[-1])):
        window = (time >= start - 1e-6) & (time <= stop)
        part = {name: run[name][window] for name in ["time"] + names}
        ground = measure.late_mean(part["time"], part["vg"])
        settle = measure.settle_time(part["time"], part["clk"], part["v2"], supply(), start)
        _, amplitudes = measure.cycle_amplitudes(part["time"], part["v2"], centre=ground)
        say("settle_us", settle * 1e6)
        say("envelope_spread_pct", measure.envelope_spread_pct(amplitudes, CYCLES))
        say("amplitude_mv", amplitudes[-CYCLES:].mean() * 1e3)
        # clk from en's rise: edges before the first whole cycle, and its shortest and longest times
        for name, value in measure.clean_start(part["time"], part["clk"], supply(), start, CYCLES).items():
            say(name, value)
        releases = measure.crossings(part["time"], part["hold"], supply() / 2, "fall")
        releases = releases[releases > start]
        if not releases.size:
            raise measure.MeasurementError(f"no release after the enable at {start * 1e6:.4g} us")
        release = releases[0]
        held = (part["time"] >= start) & (part["time"] <= release)
        say("release_us", (release - start) * 1e6)
        say("hold_offset_mv", numpy.abs(part["v2"][held] - part["vg"][held]).max() * 1e3)
    # while running: from 40 us after each enable, the 1 us with EN low left out
    running = ((time > T_ENABLE + 40e-6) & (time < T_REENABLE - 1.01e-6)) | (time > T_REENABLE + 40e-6)
    lowest = min(run[name][running].min() for name in ["v1", "v2", "x3", "n1", "x2"])
    say("lowest_signal_v", lowest)


if __name__ == "__main__":
    {"clock": clock, "current": current, "duty": duty, "range": trim_range, "range_top": range_top,
     "startup": startup, "amploop": amplitude_loop, "oscillation": oscillation,
     "growth": growth, "iref": reference}[sys.argv[1]]()
