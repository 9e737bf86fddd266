import importlib.util
from collections import Counter
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "benches" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", PATH)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

OUTPUT = """\
function ss temp=-40.0 vdd=1.62: passband_db=-2.3787, rejection_db=36.396, startup_us=1.6454
row function, met on the schematic: 36.396 dB (at least 30) at ss temp=-40.0 vdd=1.62
row headroom, missed on the schematic: -459.2 mV (at least 0) at ff temp=125.0 vdd=1.62
row mirror_ratio, met: 3.999918 (at least 3.9, at most 4.1) at ss_rc_low temp=27.0 vdd=1.8
row startup, not measured: 1 of 1 runs gave no value: at ss, ngspice stopped; see run.log
Not a sign-off.
"""


def test_every_crossing_of_the_sweep_runs_both_benches():
    cases = crossings.all_cases()
    sweep = Counter((case.temp, case.vdd) for case in cases if case.bench == "function")
    assert len(cases) == len(set(cases)) == 64
    assert {corner for corner, *_ in crossings.BLOCK_CROSSINGS} <= {case.corner for case in cases}
    assert sweep[(-40, 1.62)] == sweep[(125, 1.98)] == 5
    for corner, temp, vdd in crossings.BLOCK_CROSSINGS:
        benches = {case.bench for case in cases if (case.corner, case.temp, case.vdd) == (corner, temp, vdd)}
        assert benches == set(crossings.BLOCK_BENCHES)


def test_rows_met_missed_and_not_measured():
    rows, figures = crossings.parse_output(OUTPUT, "function")
    assert [row["status"] for row in rows] == ["met", "missed", "met", "not measured"]
    assert rows[1] == dict(row="headroom", value="-459.2", unit="mV", limit="at least 0", status="missed", note="")
    assert rows[2]["unit"] == "" and rows[2]["limit"] == "at least 3.9, at most 4.1"
    assert "ngspice stopped" in rows[3]["note"]
    assert figures == {"passband_db": -2.3787, "rejection_db": 36.396, "startup_us": 1.6454}


def test_garbled_row_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output("row function, met: 36.396 dB at least 30\n", "function")


def test_rows_outside_their_own_temperature():
    case = crossings.Case("ss", -40, 1.62, "cutoff")
    assert crossings.outside({"at": {"temp": [27], "vdd": [1.62, 1.8, 1.98]}}, case) == "the row is defined at 27 C"
    assert crossings.outside({"at": {"temp": [-40, 125]}}, case) is None
    assert crossings.outside({}, case) is None
    assert "1.8 V" in crossings.outside({"at": {"vdd": 1.8}}, case)


def test_unknown_crossing_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.chosen_cases(["ss:27:1.8"])
    with pytest.raises(crossings.CrossingError):
        crossings.chosen_cases(["ss:-40"])
    assert {case.bench for case in crossings.chosen_cases(["ff:125:1.62"])} == set(crossings.BLOCK_BENCHES)


def test_table_shows_one_figure_once_and_each_failure():
    common = dict(process="ss", passives="res high, cap high", temp="125", vdd="1.62", bench="function", limit="",
                  note="", command="signoff sim x")
    rows = [dict(common, row="function_tt", figure="rejection_db", value="37.02", unit="dB", status="met"),
            dict(common, row="function", figure="rejection_db", value="37.02", unit="dB", status="met"),
            dict(common, row="function_passband", figure="passband_db", value="-4.5628", unit="dB", status="missed"),
            dict(common, row="startup", figure="", value="", unit="", status="not measured"),
            dict(common, row="-", figure="cm_offset_lo_mv", value="30.01", unit="", status="printed")]
    figures, status = crossings.case_summary(rows)
    assert figures == "rejection_db 37.02 dB, passband_db -4.563 dB, cm_offset_lo_mv 30.01"
    assert status == "function_passband missed; startup not measured"
    assert crossings.case_summary(rows[:2]) == ("rejection_db 37.02 dB", "met")
    table = crossings.rst_table(rows)
    assert table.count('\n   "ss (res high, cap high)",125 C,1.62 V,function,') == 1


def test_judging_again_needs_the_earlier_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    case = crossings.Case("ss", -40, 1.62, "function")
    corner = {"name": "ss", "process": "ss", "res": "high", "cap": "high"}
    with pytest.raises(crossings.CrossingError, match="sim.log"):
        crossings.judge_again(case, corner)


def test_judging_again_reads_the_saved_output(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "extracted", lambda folder: True)
    monkeypatch.setattr(crossings, "spec_rows", lambda: {
        "function": {"figure": "function.rejection_db"}, "startup": {"figure": "function.startup_us"},
        "headroom": {"figure": "headroom.sat_margin_mv", "at": {"temp": [125]}},
        "mirror_ratio": {"figure": "gm_cell.mirror_ratio"}})
    case = crossings.Case("ss", -40, 1.62, "function")
    folder = tmp_path / case.folder
    folder.mkdir(parents=True)
    (folder / "sim.log").write_text(OUTPUT)
    rows = crossings.judge_again(case, {"name": "ss", "process": "ss", "res": "high", "cap": "high"})
    assert [row["status"] for row in rows[:4]] == ["met", "not applicable", "met", "not measured"]
    assert rows[0]["passives"] == "res high, cap high" and rows[0]["temp"] == "-40"
    assert "--corner ss" in rows[0]["command"]


SAMPLED_OUTPUT = """\
thd tt temp=-40.0 vdd=1.62 mismatch: code_lo=8..9(sigma 0.447), thd_dbc=-45.786..-39.876(sigma 2.43)
thd tt temp=-40.0 vdd=1.62: code_lo=9, thd_dbc=-48.381, offset_mv=0.001
row thd, missed: -39.876 dBc (at most -40) at tt temp=-40.0 vdd=1.62 sample 4; 5 values from -45.786 to -39.876, 1 outside
"""


def test_sampled_cases_run_their_samples_apart_from_the_plain_ones():
    sampled = [case for case in crossings.all_cases() if case.samples]
    assert {(case.corner, case.temp, case.vdd) for case in sampled} == set(crossings.SAMPLED_CROSSINGS)
    assert all(case.bench == "thd" and case.samples == 5 for case in sampled)
    assert sampled[0].folder.name == "thd_samples" and sampled[0].label == "thd, 5 samples"
    line = crossings.command(crossings.ROOT / "build" / "crossings" / "crossings.toml", sampled[0])
    assert line[line.index("--samples") + 1] == "5"
    assert crossings.Case("ss_rc_low", -40, 1.62, "cmfb") in crossings.all_cases()


def test_ranges_over_samples_are_no_figures():
    rows, figures = crossings.parse_output(SAMPLED_OUTPUT, "thd")
    assert figures == {"code_lo": 9, "thd_dbc": -48.381, "offset_mv": 0.001}
    assert rows[0]["value"] == "-39.876" and rows[0]["status"] == "missed"


def test_a_corner_of_the_project_with_other_passives_fails(monkeypatch):
    monkeypatch.setattr(crossings, "project_corners", lambda: {"ss_rc_low": {"name": "ss_rc_low", "process": "ss",
                                                                             "res": "high", "cap": "low"}})
    with pytest.raises(crossings.CrossingError, match="ss_rc_low"):
        crossings.corners()
    monkeypatch.setattr(crossings, "project_corners", lambda: {"ss_rc_low": {"name": "ss_rc_low", "process": "ss",
                                                                             "res": "low", "cap": "low"}})
    assert crossings.corners()["ss_rc_low"]["res"] == "low"
