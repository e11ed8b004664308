import json
import math
import shutil
from dataclasses import replace as dataclasses_replace
from pathlib import Path

import numpy
import pytest

from bacora import MeasurementError
from bacora import production
from bacora.production import (
    ProductionError, ProgramResult, Strobe, check_program, clock_record_frequency, code_deck,
    expected_codes, fsel_frequency, high_intervals, load_params, model_frequency, nearest_code,
    parse_params, parse_vcd, possible_counts, production_deck, program_result, search_outcomes,
    search_result, steady, window_count,
)

CASE_DIR = Path(__file__).resolve().parent / "cases" / "production"
TT = CASE_DIR / "tt.json"


def tt():
    return load_params(TT, "tt")


def placed(code, ratio, flat=False):
    # the typical parameters with ce scaled so that `code` runs at ratio * 100 kHz
    params = dict(tt().params)
    if flat:
        params["dr0"] = params["dr1"] = 0.0
    params["ce"] *= model_frequency(params, code) / (ratio * production.TARGET_HZ)
    return params


def exact(counts):
    # one count a window, as when every window falls at the same phase
    return lambda code: [counts[code]]


# --- parameters ----------------------------------------------------------------------------

def test_params_read():
    corner = tt()
    assert corner.name == "tt"
    assert corner.vdd == 1.2
    assert corner.temp == 27
    assert corner.params["r0"] == 562e3
    assert corner.params["dr5"] == 128e3


def test_unknown_corner_is_an_error(tmp_path):
    with pytest.raises(ProductionError, match="unknown corner 'nokit'"):
        load_params(tmp_path / "nokit.json", "nokit")


def test_file_of_another_corner_is_an_error():
    with pytest.raises(ProductionError, match="holds corner 'tt', not 'ss_cold'"):
        load_params(TT, "ss_cold")


def test_malformed_json_is_an_error():
    with pytest.raises(ProductionError, match="malformed parameter file"):
        load_params(CASE_DIR / "malformed.json", "tt")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("vdd"), "no 'vdd'"),
    (lambda data: data["params"].pop("ce"), r"no \['ce'\]"),
    (lambda data: data["params"].update(cx=1.0), "unknown model parameters"),
    (lambda data: data["params"].update(ce="3.4p"), "not a finite number"),
    (lambda data: data["params"].update(r0=-1.0), "r0 = -1.0 is not positive"),
    (lambda data: data["params"].update(dr2=-1.0), "dr2 = -1.0 is negative"),
    (lambda data: data.update(vdd=float("nan")), "not a finite number"),
    (lambda data: data.update(params=[1, 2]), "'params' is not an object"),
])
def test_bad_params_are_errors(change, message):
    data = json.loads(TT.read_text())
    change(data)
    with pytest.raises(ProductionError, match=message):
        parse_params(data, "case", "tt")


def test_model_frequency_follows_the_equation():
    params = tt().params
    # code 36: bits 5 and 2, R = 562k - 128k - 16k
    assert model_frequency(params, 36) == pytest.approx(1 / (2 * math.pi * 3.4e-12 * (418e3 + 58e3)))
    # code 36 lies between the knots at codes 32 (434k) and 48 (370k): the shift is interpolated
    shifted = dict(params, dk2=0.01, dk3=0.03)
    share = (418e3 - 370e3) / (434e3 - 370e3)
    assert model_frequency(shifted, 36) == pytest.approx(
        model_frequency(params, 36) * (1 + 0.03 + (0.01 - 0.03) * share))
    # beyond the end knots the shift is held
    assert model_frequency(dict(params, dk0=0.02), 0) == pytest.approx(model_frequency(params, 0) * 1.02)
    frequencies = [model_frequency(params, code) for code in range(64)]
    assert all(numpy.diff(frequencies) > 0)
    with pytest.raises(ProductionError):
        model_frequency(params, 64)


# --- the expected outcome ------------------------------------------------------------------

def test_possible_counts():
    assert possible_counts(1022.4) == [1022, 1023]
    assert possible_counts(1024.0) == [1023, 1024, 1025]


@pytest.mark.parametrize("code, ratio", [(0, 1.002), (9, 0.998), (36, 0.998), (50, 1.002), (63, 0.998)])
def test_expected_code_is_the_placed_one(code, ratio):
    params = placed(code, ratio)
    assert expected_codes(params) == {code}
    assert nearest_code(params) == code


def test_ends_beyond_the_range():
    assert expected_codes(placed(0, 1.05)) == {0}
    assert expected_codes(placed(63, 0.95)) == {63}


def test_flat_stretch_allows_each_equal_code():
    assert expected_codes(placed(20, 0.998, flat=True)) == {20, 21, 22, 23}


def test_nearer_of_code_and_code_plus_one():
    # counts rise by 10 a code; 1024 lies between code 40 (1020) and 41 (1030)
    counts = {code: 620 + 10 * code for code in range(64)}
    assert search_outcomes(exact(counts)) == {40}
    counts = {code: 617 + 10 * code for code in range(64)}   # 41 holds 1027, 40 holds 1017
    assert search_outcomes(exact(counts)) == {41}


def test_tie_keeps_the_lower_code():
    counts = {code: 619 + 10 * code for code in range(64)}   # 40 holds 1019, 41 holds 1029
    assert search_outcomes(exact(counts)) == {40}


def test_last_trial_dropped_weighs_the_held_count():
    # every count above 1024 from code 41 up: bit 0's trial (41) is dropped and weighed
    # against code 40's held count
    counts = {code: 618 + 10 * code for code in range(64)}   # 40: 1018, 41: 1028
    assert search_outcomes(exact(counts)) == {41}


def test_end_codes():
    assert search_outcomes(exact({code: 2000 for code in range(64)})) == {0}
    assert search_outcomes(exact({code: 500 for code in range(64)})) == {63}
    # no bit kept: code 0 against code 1
    counts = {code: 1030 + 5 * code for code in range(64)}
    counts[0] = 1020
    assert search_outcomes(exact(counts)) == {0}
    counts[0] = 1010
    assert search_outcomes(exact(counts)) == {1}


def test_count_on_the_target_branches_both_ways():
    counts = {code: 664 + 10 * code for code in range(64)}   # 36 holds 1024
    outcomes = search_outcomes(lambda code: possible_counts(counts[code]))
    assert outcomes == {36}
    counts = {code: 1024 + 0.4 * (code - 36) for code in range(64)}  # a near-flat run
    assert len(search_outcomes(lambda code: possible_counts(counts[code]))) > 1


# --- a hand-written record of a search, in the form that ngspice's eprvcd writes ----------------

CODE_NAMES = [f"code{bit}" for bit in range(5, -1, -1)]
COUNT_NAMES = [f"count{bit}" for bit in range(11, -1, -1)]
FCODE_NAMES = [f"fcode{bit}" for bit in range(5, -1, -1)]
PROG_NAMES = [f"prog{bit}" for bit in range(6, -1, -1)]
PROGRAM_NAMES = (["d_ref", "en"] + PROG_NAMES + ["mread1", "mread0", "vpp_on", "fsel", "busy", "pdone", "pfail"]
                 + FCODE_NAMES + ["flock", "vpp_good"])
SIGNALS = CODE_NAMES + ["done"] + COUNT_NAMES + PROGRAM_NAMES
SEARCH_START_PS = 401008001      # the first trial code, 32, half a reference cycle after start
WINDOW_PS = 10397000000          # 16 oscillator cycles of settling and a window of 10240 reference cycles
COUNT_LEAD_PS = 998000           # the count is written about one reference cycle before the code moves
SEARCH = [(32, 974), (48, 1119), (40, 1041), (36, 1006), (38, 1023), (39, 1032)]
SEARCH_CODE = 38                 # 39 counts farther from 1024 than 38 does
DONE_PS = SEARCH_START_PS + len(SEARCH) * WINDOW_PS


def search_vcd(windows=SEARCH, final=SEARCH_CODE, program=()):
    """VCD text of a search that sets each window's code, writes its count near the window's end
    and then moves to the next code; after the last window the code goes to `final` and done rises.
    program: further (time_ps, {signal: level}) changes after that."""
    ids = {name: chr(ord("!") + index) for index, name in enumerate(SIGNALS)}
    levels = {name: "0" for name in SIGNALS}
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {ids[name]} {name} $end" for name in SIGNALS]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{ids[name]}" for name in SIGNALS] + ["$end"]

    def change(time, values):
        moved = [f"{value}{ids[name]}" for name, value in values.items() if levels[name] != value]
        levels.update(values)
        if moved:
            lines.append(f"#{time}")
            lines.extend(moved)

    def word(names, value):
        return {name: str((value >> (len(names) - 1 - index)) & 1) for index, name in enumerate(names)}

    change(1000, {**word(CODE_NAMES, 36), **word(FCODE_NAMES, 36)})   # reset code, blank store
    change(6000000, {"en": "1"})
    change(SEARCH_START_PS, word(CODE_NAMES, windows[0][0]))
    for index, (_, count) in enumerate(windows):
        end = SEARCH_START_PS + (index + 1) * WINDOW_PS
        change(end - COUNT_LEAD_PS, word(COUNT_NAMES, count))
        if index + 1 < len(windows):
            change(end, word(CODE_NAMES, windows[index + 1][0]))
        else:
            change(end, {**word(CODE_NAMES, final), "done": "1"})
    for time, values in program:
        change(time, values)
    return "\n".join(lines) + "\n"


US_PS = 1000000


def sequence(code=SEARCH_CODE, vpp=True, fail_read=None, strobe_us=10):
    """Changes of a programming sequence from done on, timed as rtl/fuse_prog.sv times them: reads
    with EN low 10 us then high 40 us, VPP phases of 20 us settling around strobes 2 us apart. The
    store reads each fuse blown if its strobe had VPP; read number `fail_read` (0 the blank read)
    misreads fuse 0. A read that differs from what the sequence expects stops it with pfail."""
    events, time, blown = [], DONE_PS + US_PS, set()
    events.append((time, {"busy": "1"}))
    code_fuses = [bit for bit in range(6) if (code ^ 0b100100) >> bit & 1]

    def read(index, mread, fuses, expected):
        nonlocal time
        events.append((time, {"en": "0", "mread1": mread[0], "mread0": mread[1]}))
        time += 10 * US_PS
        seen = set(fuses) ^ ({0} if index == fail_read else set())
        stored = sum(1 << bit for bit in seen if bit < 6) ^ 0b100100
        events.append((time, {"en": "1"}))
        events.append((time + 2 * US_PS, {**{name: str(stored >> (5 - k) & 1) for k, name in enumerate(FCODE_NAMES)},
                                          "flock": "1" if 6 in seen else "0"}))
        time += 40 * US_PS
        return seen == set(expected)

    def burn(fuses):
        nonlocal time
        events.append((time, {"en": "0", "vpp_on": "1", "mread1": "0", "mread0": "0"}))
        if vpp:
            events.append((time + US_PS, {"vpp_good": "1"}))
        time += 20 * US_PS
        for fuse in fuses:
            events.append((time, {f"prog{fuse}": "1"}))
            time += strobe_us * US_PS
            events.append((time, {f"prog{fuse}": "0"}))
            time += 2 * US_PS
            if vpp:
                blown.add(fuse)
        events.append((time, {"vpp_on": "0"}))
        if vpp:
            events.append((time + US_PS, {"vpp_good": "0"}))
        time += 20 * US_PS

    def end(failed):
        events.append((time, {"busy": "0", "pdone": "1", "pfail": "1" if failed else "0",
                              "fsel": "0" if failed else "1", "mread1": "0", "mread0": "0"}))
        # the 1 MHz reference, rising on each whole microsecond, merged in time order
        merged = {}
        for when in range(DONE_PS + US_PS // 2, time + US_PS, US_PS // 2):
            merged[when] = {"d_ref": "1" if (when - DONE_PS) % US_PS == 0 else "0"}
        for when, values in events:
            merged[when] = {**merged.get(when, {}), **values}
        return sorted(merged.items())

    if not read(0, "00", blown, []):
        return end(True)
    burn(code_fuses)
    for index, mread in ((1, "01"), (2, "10")):
        if not read(index, mread, blown, code_fuses):
            return end(True)
    burn([6])
    for index, mread in ((3, "01"), (4, "10"), (5, "00")):
        if not read(index, mread, blown, code_fuses + [6]):
            return end(True)
    return end(False)


def program_of(events, fsel_hz=100.01e3):
    changes = parse_vcd(search_vcd(program=events))
    return search_result(changes), program_result(changes, DONE_PS * 1e-12, fsel_hz)


# --- records -------------------------------------------------------------------------------

def test_vcd_of_a_search():
    changes = parse_vcd(search_vcd())
    result = search_result(changes)
    assert result.code == 38
    assert result.done
    assert result.done_s == pytest.approx(DONE_PS * 1e-12)
    # the last window counts code 39, which is dropped for code 38 and its held count
    assert result.count == 1032
    assert result.windows == [(32, 974), (48, 1119), (40, 1041), (36, 1006), (38, 1023), (39, 1032)]


def test_vcd_without_done_is_an_unsettled_search():
    text = search_vcd()
    cut = text.index(f"#{DONE_PS}")
    with pytest.raises(ProductionError, match="did not settle"):
        search_result(parse_vcd(text[:cut]))


def test_vcd_with_unknown_code_is_an_error():
    # code5 unknown from the start of the search on
    text = search_vcd().replace(f"#{SEARCH_START_PS}\n0$", f"#{SEARCH_START_PS}\n0$\nx!", 1)
    with pytest.raises(MeasurementError, match="unknown"):
        search_result(parse_vcd(text))


@pytest.mark.parametrize("text, message", [
    ("", "no signals"),
    ("$timescale 3 ps $end", "timescale"),
    ("$timescale 1 ps $end $var wire 1 ! a $end $enddefinitions $end #10 1?", "unknown signal"),
    ("$timescale 1 ps $end $var wire 1 ! a $end $enddefinitions $end #1x0 1!", "unreadable time"),
    ("$timescale 1 ps $end $var wire 1 ! a $end $enddefinitions $end #10 q!", "unreadable token"),
])
def test_bad_vcd(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_vcd(text)


def write_clock(path, period, stop=405e-6, points=20000):
    # a smooth rail-to-rail square, in the two columns that ngspice's wrdata writes
    time = numpy.linspace(0, stop, points)
    clk = 0.6 * (1 + numpy.tanh(numpy.sin(2 * math.pi * time / period) / 0.02))
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, clk)))


def test_clock_record_frequency(tmp_path):
    write_clock(tmp_path / "clk.txt", 10.2e-6)
    assert clock_record_frequency(tmp_path / "clk.txt", 1.2) == pytest.approx(1 / 10.2e-6, rel=1e-4)


def test_clock_record_short_of_the_rails_is_an_error(tmp_path):
    record = tmp_path / "clk.txt"
    record.write_text("".join(f"{t:.9e} {0.6 + 0.01 * math.sin(t * 6e5):.6e}\n"
                              for t in numpy.linspace(0, 400e-6, 4000)))
    with pytest.raises(MeasurementError, match="short of"):
        clock_record_frequency(record, 1.2)


# --- decks and decisions -------------------------------------------------------------------

def test_decks_carry_the_corner():
    corner = tt()
    deck = production_deck(corner, "/x/bacora_logic.vvp")
    assert ".model bacmod bacora" in deck and "r0=562000" in deck and "ce=3.4e-12" in deck
    assert 'sim_args=["/x/bacora_logic.vvp"]' in deck
    assert "stop when v(pdone_a) > 0.6" in deck
    assert "out_high=1.2" in deck
    assert "rise_delay=1p" in deck and "t_rise=5n" in deck
    # the tester's supply follows vpp_on; VPP is sensed at the store's least 2.375 V
    assert "EVPP vpp_src 0 vpp_on_a 0 2.5" in deck and "in_low=2.375" in deck
    assert "EVPP vpp_src 0 vpp_on_a 0 0\n" in production_deck(corner, "/x/l.vvp", vpp=0.0)
    assert "fsel_high_21 when v(clk)=1.08 rise=21" in deck and "fsel_low_1 when v(clk)=0.12 rise=1" in deck
    deck = code_deck(corner, 36)
    # code 36: TRIM5 and TRIM2 high
    assert "VT5 t5_src 0 {vdd}" in deck and "VT2 t2_src 0 {vdd}" in deck
    assert "VT0 t0_src 0 0" in deck
    # the store idle: FSEL low, VPP at VSS
    assert "RFS fs 0 1k" in deck and "RVPP vpp 0 2" in deck
    with pytest.raises(ProductionError):
        code_deck(corner, 64)


def test_missing_model_is_an_error(tmp_path):
    with pytest.raises(ProductionError, match="missing model"):
        production.build_model(tmp_path, tmp_path / "bacora.va")


@pytest.mark.skipif(shutil.which("openvaf") is None, reason="needs openvaf")
def test_model_that_openvaf_rejects_is_an_error(tmp_path):
    source = tmp_path / "bacora.va"
    source.write_text("module bacora(a); electrical a; analog begin V(a) <+ ; end endmodule\n")
    with pytest.raises(ProductionError, match="openvaf"):
        production.build_model(tmp_path, source)


def test_command_unknown_corner(capsys):
    assert production.main(["--corner", "nokit"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "unknown corner 'nokit'" in err


def test_command_missing_model(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(production, "MODEL", tmp_path / "bacora.va")
    assert production.main(["--corner", "tt", "--params", str(TT), "--work", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "missing model" in err


def stub_runs(monkeypatch, tmp_path, run):
    monkeypatch.setattr(production, "build_model", lambda work: tmp_path / "bacora.osdi")
    monkeypatch.setattr(production, "build_logic", lambda work: tmp_path / "bacora_logic.vvp")
    monkeypatch.setattr(production, "measure_code", lambda corner, code, *args: {36: 98.3e3, 38: 100.02e3}[code])
    monkeypatch.setattr(production, "run_production", run)


def command(tmp_path, *extra):
    return production.main(["--corner", "tt", "--params", str(TT), "--work", str(tmp_path), *extra])


def test_command_unsettled_search(monkeypatch, tmp_path, capsys):
    # a search whose done never rises: the run's record ends before done
    text = search_vcd()
    unsettled = parse_vcd(text[:text.index(f"#{DONE_PS}")])
    stub_runs(monkeypatch, tmp_path, lambda *args, **kw: (search_result(unsettled), None))
    assert command(tmp_path) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "did not settle" in err


def test_command_figures(monkeypatch, tmp_path, capsys):
    stub_runs(monkeypatch, tmp_path, lambda *args, **kw: program_of(sequence()))
    assert command(tmp_path) == 0
    out = capsys.readouterr().out
    assert "production.trim_code = 38\n" in out
    assert "production.trim_count = 1023\n" in out
    assert "production.reset_error_pct = -1.7000\n" in out
    assert "production.trim_error_pct = 0.0200\n" in out
    assert "production.fuse_code = 38\n" in out
    assert "production.fuse_lock = 1\n" in out
    assert "production.fuses_strobed = 2\n" in out        # fuse 1 (38 XOR 36 = 2) and FLOCK
    assert "production.fsel_freq_khz = 100.0100\n" in out
    assert "production.fsel_error_pct = 0.0100\n" in out


def test_command_readback_disagrees(monkeypatch, tmp_path, capsys):
    # the high-margin read after the code fuses misreads fuse 0
    stub_runs(monkeypatch, tmp_path, lambda *args, **kw: program_of(sequence(fail_read=1)))
    assert command(tmp_path) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "read-back disagrees" in err and "read code 39, FLOCK 0, for the searched code 38" in err


def test_command_missing_vpp(monkeypatch, tmp_path, capsys):
    seen = {}

    def run(*args, vpp, **kw):
        seen["vpp"] = vpp
        return program_of(sequence(vpp=vpp > 0))

    stub_runs(monkeypatch, tmp_path, run)
    assert command(tmp_path, "--vpp", "0") == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert seen["vpp"] == 0
    assert "VPP missing: below 2.375 V during the strobe of fuse 1" in err


# --- the programming sequence's record --------------------------------------------------------

def test_intervals_and_levels():
    changes = {"a": [(0.0, "0"), (1.0, "1"), (3.0, "0"), (5.0, "1")]}
    assert high_intervals(changes, "a") == [(1.0, 3.0), (5.0, math.inf)]
    assert high_intervals(changes, "a", after=2.0) == [(5.0, math.inf)]
    assert steady(changes, "a", "1", 1.0, 3.0)
    assert not steady(changes, "a", "1", 0.5, 3.0)
    assert not steady(changes, "a", "0", 2.0, 6.0)
    with pytest.raises(MeasurementError):
        high_intervals(changes, "b")


def test_program_record():
    search, program = program_of(sequence())
    assert search.code == 38
    assert not program.failed and program.fsel
    assert program.fuse_code == 38 and program.fuse_lock == 1
    assert [strobe.fuse for strobe in program.strobes] == [1, 6]
    assert all(strobe.en_low and strobe.vpp_on and strobe.vpp_good for strobe in program.strobes)
    assert [strobe.end_s - strobe.start_s for strobe in program.strobes] == pytest.approx([10e-6, 10e-6])
    assert [strobe.cycles for strobe in program.strobes] == [10, 10]
    assert program.overlaps == 0
    assert program.reads == ["00", "01", "10", "01", "10", "00"]
    check_program(search, program)


def test_program_record_of_a_longer_code():
    # 9 XOR 36 = 45: fuses 0, 2, 3 and 5, in order, then FLOCK
    search, program = program_of(sequence(code=9))
    assert [strobe.fuse for strobe in program.strobes] == [0, 2, 3, 5, 6]
    # the search found 38, so the fuses reading 9 disagree
    with pytest.raises(ProductionError, match="read code 9, FLOCK 1, for the searched code 38"):
        check_program(search, program)


def test_program_stops_at_a_misread():
    search, program = program_of(sequence(fail_read=2))
    assert program.failed and not program.fsel
    assert program.reads == ["00", "01", "10"]
    assert [strobe.fuse for strobe in program.strobes] == [1]
    with pytest.raises(ProductionError, match="read-back disagrees"):
        check_program(search, program)


def test_program_without_vpp():
    search, program = program_of(sequence(vpp=False))
    assert program.failed
    assert not any(strobe.vpp_good for strobe in program.strobes)
    with pytest.raises(ProductionError, match="VPP missing"):
        check_program(search, program)


def test_strobe_of_nine_cycles():
    search, program = program_of(sequence(strobe_us=9))
    assert [strobe.cycles for strobe in program.strobes] == [9, 9]


def test_program_that_never_ends():
    events = [(when, {k: v for k, v in values.items() if k != "pdone"}) for when, values in sequence()]
    changes = parse_vcd(search_vcd(program=events))
    with pytest.raises(ProductionError, match="did not end"):
        program_result(changes, DONE_PS * 1e-12, 100e3)


def test_fsel_set_is_required():
    search, program = program_of(sequence())
    with pytest.raises(ProductionError, match="without FSEL"):
        check_program(search, dataclasses_replace(program, fsel=False))


def test_fsel_frequency():
    # 20 cycles of 10 us at 10%, of 10.2 us at 90%: the mean of both
    output = ("fsel_low_1 = 1.000000e-04\nfsel_low_21 = 3.000000e-04\n"
              "  fsel_high_1           =  1.010000e-04 at= 0\nfsel_high_21 = 3.050000e-04\n")
    assert fsel_frequency(output) == pytest.approx((100e3 + 20 / 204e-6) / 2)
    with pytest.raises(MeasurementError, match="missing"):
        fsel_frequency(output.replace("fsel_high_21", "other"))
    swapped = output.replace("1.000000e-04", "4.000000e-04")
    with pytest.raises(MeasurementError, match="20 cycles in"):
        fsel_frequency(swapped)
    with pytest.raises(MeasurementError, match="unreadable"):
        fsel_frequency(output.replace("3.000000e-04", "3.0e-0q"))


@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("openvaf") is None,
                    reason="needs ngspice and openvaf")
def test_model_at_reset_code_runs(tmp_path):
    # one short ngspice run (about a second): the model at code 36 against its equation
    corner = tt()
    osdi = production.build_model(tmp_path)
    measured = production.measure_code(corner, 36, osdi, tmp_path / "reset_code")
    assert measured == pytest.approx(model_frequency(corner.params, 36), rel=1e-3)
    assert window_count(corner.params, 36) == pytest.approx(1007, abs=0.5)
