"""Sinker sensitivity measurements and netlist edits"""

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import sinker_sensitivity  # noqa: E402
from sinker_sensitivity import (IM3, TONES, Move, NetlistError, core_entries, deck_key, edit_netlist,  # noqa: E402
                                draw_groups, im3_figure, keep_finished_runs, mos_devices, normalised, ranking, read_draws, read_record,
                                root_sum_square, share, trim_result)
from measure.errors import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def amplitudes(lower_dbc, upper_dbc, tone=0.1):
    return {TONES[0]: tone, TONES[1]: tone,
            IM3[0]: tone * 10 ** (lower_dbc / 20), IM3[1]: tone * 10 ** (upper_dbc / 20)}


# Devices found by their terminals
def test_core_entries_follow_terminals_not_names():
    entries = core_entries(mos_devices(case("sinker_core.spice"), "lna_core"))
    names = {key: [device.name for device in devices] for key, devices in entries.items()}
    assert names["m1"] == ["x15"] and names["m2"] == ["x4"] and names["m3"] == ["x9"]
    assert names["replica"] == ["x21"] and names["gate_ref"] == ["x20"] and names["dac_ref"] == ["x30"]
    assert names["dac"] == ["x32", "x33", "x34", "x31"]
    assert sorted(names["switches"]) == ["x40", "x41", "x42"]
    assert entries["m3"][0].instance == "n.xdut.xcore.x9.nsg13_lv_pmos"


def test_missing_or_doubled_device_is_refused():
    text = case("sinker_core.spice")
    without_m1 = "\n".join(line for line in text.splitlines() if not line.startswith("X15 "))
    with pytest.raises(NetlistError, match="M1"):
        core_entries(mos_devices(without_m1, "lna_core"))
    doubled = text.replace("Cw0", "X99 out vdd x vss sg13_lv_nmos w=40u l=0.13u ng=10\nCw0")
    with pytest.raises(NetlistError, match="M2.*2 core devices"):
        core_entries(mos_devices(doubled, "lna_core"))


def test_continued_mos_line_is_refused():
    with pytest.raises(NetlistError, match="continues"):
        mos_devices("X1 a b c d sg13_lv_nmos w=1u\n+ l=0.13u\n", "lna_core")


# Netlist edits
def test_mismatch_switched_off_on_the_named_instances_only():
    text = "xmb ib ib vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 ; 100 uA reference\nxm1 c g vss vss sg13_lv_nmos w=30u l=0.13u\n"
    edited = edit_netlist(text, ["xmb"], {}).splitlines()
    assert edited[0] == "xmb ib ib vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 mm_ok=0 ; 100 uA reference"
    assert edited[1] == "xm1 c g vss vss sg13_lv_nmos w=30u l=0.13u"


def test_move_lowers_an_nmos_gate_and_raises_a_pmos_gate():
    text = "X15 x g1 source vss sg13_lv_nmos w=40u l=0.13u ng=10\nX9 tap vgp vss vdd sg13_lv_pmos w=40u l=0.13u ng=10\n"
    moves = {"x15": Move("nmos", 2e-3, 0.99, 40.004e-6, 0.131e-6), "x9": Move("pmos", 1e-3, 1.01, 40e-6, 0.129e-6)}
    edited = edit_netlist(text, [], moves).splitlines()
    assert edited[0].split()[:3] == ["X15", "x", "g1_shift_x15"]
    assert abs(float(edited[0].split()[6][2:]) - 40.004e-6 * 0.99) < 1e-15
    assert abs(float(edited[0].split()[7][2:]) - 0.131e-6) < 1e-16
    assert edited[1].split()[:4] == ["vx15_shift", "g1_shift_x15", "g1", "dc"]
    assert float(edited[1].split()[4]) == pytest.approx(-2e-3)
    assert edited[2].split()[2] == "vgp_shift_x9"
    assert float(edited[3].split()[4]) == pytest.approx(1e-3)
    assert float(edited[2].split()[6][2:]) == pytest.approx(40.4e-6)


def test_edit_of_an_absent_instance_is_refused():
    with pytest.raises(NetlistError, match="xgone"):
        edit_netlist("X1 a b c d sg13_lv_nmos w=1u l=0.13u\n", ["xgone"], {})


# Short figure
def test_figure_takes_the_worse_side_in_either_order():
    assert im3_figure(amplitudes(-60.0, -50.0)) == pytest.approx((-50.0, -60.0, -50.0))
    assert im3_figure(amplitudes(-50.0, -60.0)) == pytest.approx((-50.0, -50.0, -60.0))
    # IM3 is taken against its own tone, so a tone twice as strong moves the figure by 6 dB
    levels = amplitudes(-60.0, -60.0)
    levels[TONES[1]] *= 2
    assert im3_figure(levels)[2] == pytest.approx(-60.0 - 20 * math.log10(2))


def test_figure_without_a_tone_fails():
    levels = amplitudes(-60.0, -50.0)
    levels[TONES[0]] = 0.0
    with pytest.raises(MeasureError, match="5.15 GHz"):
        im3_figure(levels)


# Shares and their sum
def test_share_is_the_sample_standard_deviation():
    assert share([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    assert share([-62.0, -60.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(MeasureError, match="no spread"):
        share([-60.0])
    with pytest.raises(MeasureError, match="not a number"):
        share([-60.0, float("nan")])


def test_root_sum_square_and_ranking():
    assert root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        root_sum_square([-1.0, 2.0])
    assert ranking({"a": (0.1, 0.5), "b": (0.4, 0.0)}) == ["a", "b"]
    assert ranking({"a": (0.4, 0.0), "b": (0.1, 0.5)}) == ["b", "a"]


# Trim from the two-tone levels
def levels_for(intercepts, refused=()):
    """Amplitudes at both levels that give each code's IIP3 on both sides, (lower, upper) in dBm."""
    levels = {}
    for code, (lower, upper) in intercepts.items():
        levels[code] = []
        for pin in (-36.0, -30.0):
            # a flat IM3 against level stands for a refused slope
            pin_used = -36.0 if code in refused else pin
            levels[code].append((pin, amplitudes(-2 * (lower - pin_used), -2 * (upper - pin_used))))
    return levels


def test_trim_chooses_the_best_code_and_keeps_the_lower_side():
    intercepts = {code: (-2.0 + code, 10.0) for code in range(8)}
    intercepts[5] = (9.0, 4.5)
    result = trim_result(levels_for(intercepts))
    assert result["code"] == 7 and result["benefit"] == pytest.approx(7.0)
    assert result["iip3"][5] == pytest.approx(4.5)

    intercepts = {code: (5.0 - code, 10.0) for code in range(8)}
    intercepts[0] = (-1.0, 10.0)
    result = trim_result(levels_for(intercepts))
    assert result["code"] == 1 and result["benefit"] == pytest.approx(5.0)


def test_trim_skips_refused_codes_and_needs_code_000():
    intercepts = {code: (float(code), 10.0) for code in range(8)}
    result = trim_result(levels_for(intercepts, refused=(7,)))
    assert result["iip3"][7] is None and result["code"] == 6
    with pytest.raises(MeasureError, match="code 000"):
        trim_result(levels_for(intercepts, refused=(0,)))
    levels = levels_for(intercepts)
    del levels[3]
    with pytest.raises(MeasureError, match="code 011"):
        trim_result(levels)


# Draws and the record
def test_draws_read_from_the_print_lines():
    draws = read_draws(case("sinker_draws.log"), ["n.xdut.xcore.x9.nsg13_lv_pmos", "n.xbias.xmplna.nsg13_lv_pmos"])
    assert draws["n.xdut.xcore.x9.nsg13_lv_pmos"]["delvto"] == pytest.approx(-2.136460232e-3)
    assert draws["n.xbias.xmplna.nsg13_lv_pmos"]["l"] == pytest.approx(1.00002e-6)


def test_missing_or_garbled_draw_fails():
    log = case("sinker_draws.log")
    with pytest.raises(MeasureError, match="no drawn"):
        read_draws(log, ["n.xdut.xcore.x15.nsg13_lv_nmos"])
    with pytest.raises(MeasureError, match="no drawn factuo"):
        read_draws(log.replace("x9.nsg13_lv_pmos[factuo]", "x9.nsg13_lv_pmos[other]"), ["n.xdut.xcore.x9.nsg13_lv_pmos"])
    with pytest.raises(MeasureError, match="not a number"):
        read_draws(log.replace("= 9.9936438742e-01", "= 9.99x"), ["n.xdut.xcore.x9.nsg13_lv_pmos"])


def test_record_rows_and_a_record_without_rows():
    rows = read_record(case("sinker_record.txt"))
    assert rows == {1: (1, 4.44, 4.91), 2: (5, 5.36, 7.12), 7: (6, 3.50, 6.37)}
    with pytest.raises(MeasureError, match="no sample rows"):
        read_record("sample  code supply_ma  iip3_dbm  benefit_db  result\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_record("     1   001     1.044      4.4x4        4.91  missed\n")


def test_draws_in_sigmas_of_the_kit_model():
    coefficients = {"nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9},
                    "pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}}
    # one seed's draws of an nmos and a pmos of 40/0.13 um, each drawn alone
    nmos = normalised({"delvto": 1.3606852692e-03, "factuo": 9.9857915310e-01, "w": 4.0002830836e-05,
                       "l": 1.3049953867e-07}, "nmos", 40e-6, 0.13e-6, coefficients)
    pmos = normalised({"delvto": 7.6756604927e-04, "factuo": 9.9906224104e-01, "w": 4.0002830836e-05,
                       "l": 1.3049953867e-07}, "pmos", 40e-6, 0.13e-6, coefficients)
    expected = {"delvto": 0.7956, "factuo": -0.6480, "w": 0.7077, "l": 0.2498}
    for name, value in expected.items():
        assert nmos[name] == pytest.approx(value, abs=2e-3)
        assert pmos[name] == pytest.approx(value, abs=2e-3)


# Reuse of finished runs
def test_deck_key_follows_the_included_files(tmp_path, monkeypatch):
    monkeypatch.setattr(sinker_sensitivity, "FOLDER", str(tmp_path))
    netlist = tmp_path / "core.spice"
    netlist.write_text("X1 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    spiceinit = tmp_path / ".spiceinit"
    spiceinit.write_text("set num_threads=1\n")
    deck = f"* deck\n.include {netlist}\n.lib /kit/models/cornerMOSlv.lib mos_tt\n.end\n"
    first = deck_key(deck, str(spiceinit))
    assert deck_key(deck, str(spiceinit)) == first
    netlist.write_text("X1 a b c d sg13_lv_nmos w=1u l=0.13u mm_ok=0\n")
    assert deck_key(deck, str(spiceinit)) != first
    netlist.unlink()
    with pytest.raises(FileNotFoundError):
        deck_key(deck, str(spiceinit))


def test_only_finished_runs_without_failure_are_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(sinker_sensitivity, "FOLDER", str(tmp_path))
    monkeypatch.setattr(sinker_sensitivity, "STORE", str(tmp_path / "reuse"))
    netlist = tmp_path / "nominal" / "core.spice"
    netlist.parent.mkdir()
    netlist.write_text("X1 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    for run, log in (("finished", "No. of Data Rows : 40201\n"), ("failed", "Error: timestep too small\n"),
                     ("unfinished", None)):
        folder = tmp_path / "nominal" / run
        folder.mkdir()
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "two_tone.sp").write_text(f"* {run}\n.include {netlist}\n.end\n")
        (folder / "two_tone.txt").write_text("time v(lna_out)\n")
        if log:
            (folder / "two_tone.log").write_text(log)
    assert keep_finished_runs() == 1
    stored = list((tmp_path / "reuse").iterdir())
    assert len(stored) == 1
    assert sorted(path.name for path in stored[0].iterdir()) == ["seconds", "two_tone.log", "two_tone.sp", "two_tone.txt"]
    assert "finished" in (stored[0] / "two_tone.sp").read_text()
    assert (tmp_path / "nominal" / "failed" / "two_tone.txt").is_file()
    assert keep_finished_runs() == 0


def test_entries_group_by_their_draws():
    core = {1: {"delvto": 0.80, "factuo": -0.65, "w": 0.71, "l": 0.25}, 2: {"delvto": -0.10, "factuo": 0.3, "w": 1.2, "l": -0.4}}
    bias = {1: {"delvto": 0.30, "factuo": -0.65, "w": 0.53, "l": -0.26}, 2: {"delvto": 0.9, "factuo": 0.1, "w": 0.2, "l": 0.0}}
    groups = draw_groups({"m1": core, "plna": bias, "m3": dict(core), "psink": dict(bias)}, (1, 2))
    assert [keys for keys, values in groups] == [["m1", "m3"], ["plna", "psink"]]
    assert groups[1][1][2]["delvto"] == 0.9
