import json
import math
import shutil
from pathlib import Path

import numpy
import pytest

from bacora import MeasurementError
from bacora import production
from bacora.production import (
    ProductionError, clock_record_frequency, code_deck, expected_codes, load_params,
    model_frequency, nearest_code, parse_params, parse_vcd, possible_counts, search_deck,
    search_outcomes, search_result, window_count,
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
SIGNALS = CODE_NAMES + ["done"] + COUNT_NAMES
SEARCH_START_PS = 401008001      # the first trial code, 32, half a reference cycle after start
WINDOW_PS = 10397000000          # 16 oscillator cycles of settling and a window of 10240 reference cycles
COUNT_LEAD_PS = 998000           # the count is written about one reference cycle before the code moves
SEARCH = [(32, 974), (48, 1119), (40, 1041), (36, 1006), (38, 1023), (39, 1032)]
SEARCH_CODE = 38                 # 39 counts farther from 1024 than 38 does
DONE_PS = SEARCH_START_PS + len(SEARCH) * WINDOW_PS


def search_vcd(windows=SEARCH, final=SEARCH_CODE):
    """VCD text of a search that sets each window's code, writes its count near the window's end
    and then moves to the next code; after the last window the code goes to `final` and done rises."""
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

    change(1000, word(CODE_NAMES, 36))                        # reset code
    change(SEARCH_START_PS, word(CODE_NAMES, windows[0][0]))
    for index, (_, count) in enumerate(windows):
        end = SEARCH_START_PS + (index + 1) * WINDOW_PS
        change(end - COUNT_LEAD_PS, word(COUNT_NAMES, count))
        if index + 1 < len(windows):
            change(end, word(CODE_NAMES, windows[index + 1][0]))
        else:
            change(end, {**word(CODE_NAMES, final), "done": "1"})
    return "\n".join(lines) + "\n"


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
    deck = search_deck(corner, "/x/trim_search.vvp")
    assert ".model bacmod bacora" in deck and "r0=562000" in deck and "ce=3.4e-12" in deck
    assert 'sim_args=["/x/trim_search.vvp"]' in deck
    assert "stop when v(done_a) > 0.6" in deck
    assert "out_high=1.2" in deck
    assert "rise_delay=1p" in deck and "t_rise=5n" in deck
    deck = code_deck(corner, 36)
    # code 36: TRIM5 and TRIM2 high
    assert "VT5 t5_src 0 {vdd}" in deck and "VT2 t2_src 0 {vdd}" in deck
    assert "VT0 t0_src 0 0" in deck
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


def test_command_unsettled_search(monkeypatch, tmp_path, capsys):
    # a search whose done never rises: the run's record ends before done
    text = search_vcd()
    unsettled = parse_vcd(text[:text.index(f"#{DONE_PS}")])
    monkeypatch.setattr(production, "build_model", lambda work: tmp_path / "bacora.osdi")
    monkeypatch.setattr(production, "build_logic", lambda work: tmp_path / "trim_search.vvp")
    monkeypatch.setattr(production, "measure_code", lambda *args: 98.3e3)
    monkeypatch.setattr(production, "run_search", lambda *args: search_result(unsettled))
    assert production.main(["--corner", "tt", "--params", str(TT), "--work", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "did not settle" in err


def test_command_figures(monkeypatch, tmp_path, capsys):
    result = search_result(parse_vcd(search_vcd()))
    monkeypatch.setattr(production, "build_model", lambda work: tmp_path / "bacora.osdi")
    monkeypatch.setattr(production, "build_logic", lambda work: tmp_path / "trim_search.vvp")
    monkeypatch.setattr(production, "measure_code", lambda corner, code, *args: {36: 98.3e3, 38: 100.02e3}[code])
    monkeypatch.setattr(production, "run_search", lambda *args: result)
    assert production.main(["--corner", "tt", "--params", str(TT), "--work", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "production.trim_code = 38\n" in out
    assert "production.trim_count = 1023\n" in out
    assert "production.reset_error_pct = -1.7000\n" in out
    assert "production.trim_error_pct = 0.0200\n" in out


@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("openvaf") is None,
                    reason="needs ngspice and openvaf")
def test_model_at_reset_code_runs(tmp_path):
    # one short ngspice run (about a second): the model at code 36 against its equation
    corner = tt()
    osdi = production.build_model(tmp_path)
    measured = production.measure_code(corner, 36, osdi, tmp_path / "reset_code")
    assert measured == pytest.approx(model_frequency(corner.params, 36), rel=1e-3)
    assert window_count(corner.params, 36) == pytest.approx(1007, abs=0.5)


def test_the_logic_is_named_in_lower_case():
    # ngspice lowercases a d_cosim model's arguments: a name with upper case would not open
    with pytest.raises(ProductionError, match="upper case"):
        search_deck(tt(), "Work/trim_search.vvp")
    assert 'sim_args=["logic.vvp"]' in search_deck(tt(), "logic.vvp")
