# Crossing run tests

import pytest

from sacupmixer import crossing

ROWS = [
    {"name": "cg_10m_corners", "figure": "conversion.cg_10m_db", "unit": "dB", "min": 2},
    {"name": "cg_flatness", "figure": "conversion.flatness_db", "unit": "dB", "max": 1},
    {"name": "power", "figure": "power.power_mw", "unit": "mW", "max": 25, "corners": ["tt_1v80_27C"]},
]

CORNERS = {
    "ff_1v98_n40C": {"name": "ff_1v98_n40C", "process": "ff", "vdd": 1.98, "temp": -40, "res": "low", "cap": "low"},
    "ff_1v80_27C_rc_high": {"name": "ff_1v80_27C_rc_high", "process": "ff", "vdd": 1.8, "temp": 27,
                            "res": "high", "cap": "high"},
    "ss_1v80_27C_rc_low": {"name": "ss_1v80_27C_rc_low", "process": "ss", "vdd": 1.8, "temp": 27,
                           "res": "low", "cap": "low"},
    "ff_1v62_85C": {"name": "ff_1v62_85C", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
}

CONVERSION_OUTPUT = """\
conversion ff_1v62_85C: trim_code=4, f_code0_ghz=3.2217, cg_10m_db=12.758, flatness_db=0.209
row cg_10m_corners, met on the schematic: 12.758 dB (at least 2) at ff_1v62_85C
row cg_flatness, missed on the schematic: 1.209 dB (at most 1) at ff_1v62_85C
Not a sign-off. Schematic of bias, coil, lo_chain, quad, trim_bank; runs in build/crossing/ff_1v62_85C/conversion/spec
"""

VALUES = """\
row,where,value,unit,netlist
cg_10m_corners,ff_1v62_85C,12.75812,dB,schematic
cg_flatness,ff_1v62_85C,1.20913,dB,schematic
"""


def every_voltage(value):
    names = [f"{device}_{kind}" for device in crossing.DEVICES for kind in crossing.VOLTAGES]
    return {name: value for name in names + list(crossing.DRAINS)}


# summaries that signoff prints

def test_summary_reads_every_figure():
    figures, problems, cut = crossing.parse_summary("power_mw=15.386, quad_on_ma=2.7770, en_low_ua=-2.15e-3")
    assert figures == {"power_mw": 15.386, "quad_on_ma": 2.777, "en_low_ua": -0.00215}
    assert problems == [] and not cut


def test_summary_notes_a_failed_measure_and_a_cut():
    figures, problems, cut = crossing.parse_summary("settle_fast_ns=2674, settle_ns=none and 3 more")
    assert figures == {"settle_fast_ns": 2674.0}
    assert any("settle_ns" in problem for problem in problems)
    assert cut


def test_summary_of_a_fault_fails():
    with pytest.raises(ValueError):
        crossing.parse_summary("ngspice: timestep too small; see build/crossing/run.log")


def test_summary_without_figures_is_a_problem():
    figures, problems, cut = crossing.parse_summary("no line 'name = number' was printed")
    assert figures == {} and problems and not cut


def test_output_gives_summaries_rows_and_view():
    summaries, rows, view = crossing.parse_output(CONVERSION_OUTPUT, "conversion")
    assert summaries == [("ff_1v62_85C", {}, "trim_code=4, f_code0_ghz=3.2217, cg_10m_db=12.758, flatness_db=0.209")]
    assert rows["cg_10m_corners"][0] == "met"
    assert rows["cg_flatness"][0] == "missed"
    assert view.startswith("Schematic of")


def test_output_keeps_the_conditions_of_each_point():
    text = ("stress ff_1v98_n40C stress_tone=0.1 stress_trim=4.0: tone_v=0.1, m1_ds=2.3731\n"
            "stress ff_1v98_n40C stress_tone=0.2 stress_trim=4.0: tone_v=0.2, m1_ds=2.7486\n")
    summaries, _, _ = crossing.parse_output(text, "stress")
    assert [summary[1]["stress_tone"] for summary in summaries] == ["0.1", "0.2"]
    assert all(summary[0] == "ff_1v98_n40C" for summary in summaries)


# values.csv

def test_values_give_the_row_figure(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = crossing.read_values(path)
    assert crossing.row_value(values, "cg_10m_corners", "ff_1v62_85C") == pytest.approx(12.75812)
    assert crossing.row_value(values, "cg_flatness", "ff_1v62_85C") == pytest.approx(1.20913)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no values.csv"):
        crossing.read_values(tmp_path / "values.csv")


def test_missing_row_figure_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = crossing.read_values(path)
    with pytest.raises(ValueError, match="0 figures"):
        crossing.row_value(values, "power", "ff_1v62_85C")
    with pytest.raises(ValueError, match="0 figures"):
        crossing.row_value(values, "cg_10m_corners", "ss_1v98_n40C")


def test_garbled_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ncg_10m_corners,ff_1v62_85C,12.7\n")
    with pytest.raises(ValueError, match="header"):
        crossing.read_values(path)
    path.write_text(VALUES.replace("12.75812", "twelve"))
    with pytest.raises(ValueError, match="unparsed"):
        crossing.read_values(path)


def test_collect_takes_row_figures_from_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    (run,) = crossing.collect("conversion", "ff_1v62_85C", CONVERSION_OUTPUT, ROWS, path)
    assert run.figures["cg_10m_db"] == pytest.approx(12.75812)
    assert run.figures["trim_code"] == 4
    assert run.rows["cg_flatness"][0] == "missed"
    assert run.problems == []


def test_collect_without_values_lists_a_problem(tmp_path):
    (run,) = crossing.collect("conversion", "ff_1v62_85C", CONVERSION_OUTPUT, ROWS, tmp_path / "values.csv")
    assert any("values.csv" in problem for problem in run.problems)


def test_collect_of_a_failed_run_says_so(tmp_path):
    text = "power ff_1v62_85C: ngspice: singular matrix; see run.log\nrow power, not measured: ngspice: singular matrix\n"
    (run,) = crossing.collect("power", "ff_1v62_85C", text, ROWS, tmp_path / "values.csv")
    assert run.figures == {}
    assert run.problems[0].startswith("did not run: ngspice")


def test_collect_with_no_summary_fails(tmp_path):
    (run,) = crossing.collect("power", "ff_1v62_85C", "SIGNOFF ERROR\n", ROWS, tmp_path / "values.csv")
    assert run.problems == ["signoff printed no summary for the bench"]


# corners

def test_trim_source_matches_process_res_and_cap():
    candidates = ["ff_1v80_27C_rc_high", "ss_1v80_27C_rc_low", "ff_1v62_85C"]
    assert crossing.trim_source("ff_1v98_n40C", CORNERS, candidates) == "ff_1v62_85C"


def test_trim_source_without_a_match_fails():
    with pytest.raises(ValueError, match="trim search"):
        crossing.trim_source("ff_1v98_n40C", CORNERS, ["ff_1v80_27C_rc_high", "ss_1v80_27C_rc_low"])


def test_crossing_config_holds_only_crossing_corners():
    settings = crossing.read_toml(crossing.ROOT / crossing.CONFIG)
    limits = crossing.read_toml(crossing.ROOT / crossing.LIMITS)
    own, locked = crossing.corners_of(settings), crossing.corners_of(limits)
    assert own and not set(own) & set(locked)
    assert crossing.STRESS_CORNER in locked


def test_repeated_corner_fails():
    with pytest.raises(ValueError, match="repeats"):
        crossing.corners_of({"corner": [{"name": "ff_1v62_85C"}, {"name": "ff_1v62_85C"}]})


# device voltages

def test_worst_picks_the_larger_in_either_order():
    assert crossing.worst_of({"m1_ds": 2.1, "m3_ds": 2.4}, ["m1_ds", "m3_ds"]) == (2.4, "m3_ds")
    assert crossing.worst_of({"m1_ds": 2.4, "m3_ds": 2.1}, ["m1_ds", "m3_ds"]) == (2.4, "m1_ds")


def test_worst_of_a_missing_figure_fails():
    with pytest.raises(ValueError, match="m4_ds"):
        crossing.worst_of({"m1_ds": 2.1}, ["m1_ds", "m4_ds"])


def test_tone_at_rating_interpolates():
    # peaks of 1.0 + 5 V per V of tone cross 1.95 V at 0.19 V
    tones = [0.0, 0.1, 0.2, 0.3]
    peaks = [1.0 + 5 * tone for tone in tones]
    kind, tone = crossing.tone_at_rating(tones, peaks, 1.95)
    assert kind == "at"
    assert tone == pytest.approx(0.19)


def test_tone_at_rating_below_and_beyond():
    assert crossing.tone_at_rating([0.0, 0.1], [2.0, 2.4], 1.95) == ("below", 0.0)
    assert crossing.tone_at_rating([0.0, 0.1], [1.2, 1.3], 1.95) == ("beyond", 0.1)


def test_tone_at_rating_refuses_bad_input():
    with pytest.raises(ValueError, match="rise"):
        crossing.tone_at_rating([0.2, 0.1], [1.0, 2.0])
    with pytest.raises(ValueError, match="against"):
        crossing.tone_at_rating([0.1, 0.2], [1.0])


def test_stress_levels_need_every_voltage():
    complete = crossing.Run("stress", "ff_1v98_n40C", conditions={"stress_tone": "0.1"}, figures=every_voltage(2.0))
    partial = crossing.Run("stress", "ff_1v98_n40C", conditions={"stress_tone": "0.2"}, figures={"m1_ds": 2.5})
    levels = crossing.stress_levels([partial, complete], crossing.VOLTAGE_NAMES)
    assert list(levels) == [0.1]
    assert partial.problems and not complete.problems


def test_switch_gates_come_from_the_schematic_record():
    configured = {0.0: {"m1_ds": 2.0, "msn_ds": 2.1}, 0.1: {"m1_ds": 2.3, "msn_ds": 2.1}}
    schematic = {0.1: {"msn_dg": 2.0, "msn_gs": 2.04}, 0.2: {"msn_dg": 2.0, "msn_gs": 2.04}}
    merged = crossing.merge_levels(configured, schematic)
    assert merged == {0.1: {"m1_ds": 2.3, "msn_ds": 2.1, "msn_dg": 2.0, "msn_gs": 2.04}}


def test_stress_code_reads_signoff_labels():
    runs = [crossing.Run("stress", "ff_1v98_n40C", conditions={"stress_tone": "0.1", "stress_trim": "4.0"})]
    assert crossing.stress_code(runs) == 4
    assert crossing.stress_code([crossing.Run("stress", "ff_1v98_n40C")]) is None
    runs.append(crossing.Run("stress", "ff_1v98_n40C", conditions={"stress_tone": "0.2", "stress_trim": "3.0"}))
    with pytest.raises(ValueError, match="trim codes"):
        crossing.stress_code(runs)


# page

def test_page_says_it_is_generated_and_marks_misses(tmp_path):
    path = tmp_path / "crossing.md"
    run = crossing.Run("conversion", "ff_1v62_85C", figures={"trim_code": 4, "cg_10m_db": 12.75812},
                       rows={"cg_10m_corners": ("met", ""), "cg_flatness": ("missed", "")},
                       view="Schematic of bias, coil, lo_chain, quad, trim_bank")
    levels = {tone: every_voltage(1.5 + 2 * tone) for tone in (0.0, 0.1, 0.2, 0.3)}
    crossing.write_page(path, CORNERS, ["ff_1v62_85C"], {("conversion", "ff_1v62_85C"): run}, ROWS,
                        levels, 4, "ff_1v62_85C", ["power at ff_1v62_85C: did not run"], 600.0, 300.0, "2026-01-01",
                        {run.view}, {run.view}, {run.view}, ["lo_chain", "quad", "trim_bank", "bias", "coil"])
    text = path.read_text()
    assert "generated" in text.splitlines()[2] and "make crossing" in text.splitlines()[2]
    assert "2026-01-01" in text
    assert "cg_flatness missed" in text and "One row of the specification is missed" in text
    assert "- power at ff_1v62_85C: did not run" in text
    assert "from the schematic" in text
    # 1.5 + 2 * tone reaches 1.95 V at 0.225 V
    assert "0.23 V peak" in text
    assert "10.0 CPU minutes" in text


def test_view_names_an_extracted_cell():
    cells = ["bias", "coil", "core"]
    assert "is from the schematic" in crossing.view_text({"Schematic of bias, coil, core"}, cells)
    words = crossing.view_text({"Schematic of bias, coil"}, cells)
    assert "extracted layout of core and the schematic of bias, coil" in words


def test_view_of_mixed_or_unknown_netlists_lists_them():
    cells = ["bias", "coil", "core"]
    for views in ({"Configured netlists"}, set(), {"Schematic of bias, coil", "Schematic of bias, coil, core"}):
        words = crossing.view_text(views, cells)
        assert "reported these netlists" in words and "is from" not in words


def test_brief_detail_keeps_the_reason():
    detail = ("1 of 1 runs gave no value: at ff_1v62_85C, no line 'iip3_dbm = number' was printed "
              "(only: trim_code, gm_on_ms and 41 more); see build/crossing/command.log")
    assert crossing.brief_detail(detail) == "no line 'iip3_dbm = number' was printed"
