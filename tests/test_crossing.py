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
    "ff_1v62_85C": {"name": "ff_1v62_85C", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
}

STRESS_ROWS = {
    "swing_max_v": {"name": "stress_swing", "figure": "stress.swing_max_v", "unit": "V", "max": 1.98,
                    "corners": ["ff_1v98_n40C"]},
    "other_max_v": {"name": "stress_other", "figure": "stress.other_max_v", "unit": "V", "max": 2.08,
                    "corners": ["ff_1v98_n40C"]},
}

STRESS_LOG = """\
stress: 512 MOS on 47 nets, 262 of them on the output swing
stress: 0.1 V peak at code 5
trim_code = 5
tone_v = 0.1
stress swing: 2.303 V gate-source on xdut.xc.x23 nfet_01v8 1.5/0.15 d=xc.net_96_795_9_22 g=trim1 s=xc.net_96_795_n11_38
stress swing: 2.302 V drain-source on xdut.xc.x14 nfet_01v8_lvt 3.5/0.6 d=core_n g=g_n s=xc.cs_a
swing_max_v = 2.3031
stress other: 2.033 V drain-source on xdut.xc.x108 pfet_01v8 0.84/0.15 d=xc.xla_en_b g=en s=vdd
stress other: 1.980 V gate-source on xdut.xb.x19 nfet_01v8 2.5/0.15 d=xb.rs g=vdd s=0
other_max_v = 2.0333
stress junction: 0.092 V forward on xdut.xc.x46 nfet_01v8 1.5/0.15 d=xc.net_86_185_9_22 g=trim2 s=xc.net_86_185_n11_38
junction_forward_v = 0.0922
"""

STRESS_OUTPUT = """\
stress ff_1v62_85C: trim_code=5, tone_v=0.1, swing_max_v=2.3031, other_max_v=2.0333, junction_forward_v=0.0922
Not a sign-off. Schematic of coil; runs in build/crossing/ff_1v62_85C/stress/spec
"""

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
    text = ("stress ff_1v98_n40C stress_tone=0.1: tone_v=0.1, swing_max_v=2.3031\n"
            "stress ff_1v98_n40C stress_tone=0.2: tone_v=0.2, swing_max_v=2.6704\n")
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

def test_crossing_config_holds_only_crossing_corners():
    settings = crossing.read_toml(crossing.ROOT / crossing.CONFIG)
    limits = crossing.read_toml(crossing.ROOT / crossing.LIMITS)
    own, locked = crossing.corners_of(settings), crossing.corners_of(limits)
    assert own and not set(own) & set(locked)


def test_crossing_stress_bench_is_the_project_command():
    settings = crossing.read_toml(crossing.ROOT / crossing.CONFIG)
    project = crossing.read_toml(crossing.ROOT / crossing.PROJECT)
    (own,) = [bench for bench in settings["bench"] if bench["name"] == crossing.STRESS_BENCH]
    (theirs,) = [bench for bench in project["bench"] if bench["name"] == crossing.STRESS_BENCH]
    assert own == theirs and own["cell"] == ["core", "bias", "coil"]
    assert set(crossing.BENCHES) <= {bench["name"] for bench in settings["bench"]}


def test_repeated_corner_fails():
    with pytest.raises(ValueError, match="repeats"):
        crossing.corners_of({"corner": [{"name": "ff_1v62_85C"}, {"name": "ff_1v62_85C"}]})


# device voltages

def test_stress_rows_come_from_the_project():
    rows = crossing.stress_rows(crossing.read_toml(crossing.ROOT / crossing.PROJECT))
    assert rows["swing_max_v"]["max"] == 1.98 and rows["other_max_v"]["max"] == 2.08


def test_stress_rows_without_a_max_fail():
    with pytest.raises(ValueError, match="other_max_v"):
        crossing.stress_rows({"spec": [STRESS_ROWS["swing_max_v"]]})
    without = dict(STRESS_ROWS["swing_max_v"])
    del without["max"]
    with pytest.raises(ValueError, match="swing_max_v"):
        crossing.stress_rows({"spec": [without, STRESS_ROWS["other_max_v"]]})


def test_stress_log_gives_each_class_with_its_devices(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(STRESS_LOG)
    devices = crossing.read_stress_log(path)
    assert [device["name"] for device in devices["swing"]] == ["xc.x23", "xc.x14"]
    first = devices["swing"][0]
    assert (first["volts"], first["pair"], first["model"], first["size"]) == (2.303, "gate-source", "nfet_01v8",
                                                                             "1.5/0.15")
    assert first["text"].startswith("2.303 V gate-source on xdut.xc.x23")
    assert devices["junction"][0]["pair"] == "forward"
    assert len(devices["other"]) == 2


def test_worst_device_in_either_order():
    low = {"volts": 2.302, "name": "xc.x14"}
    high = {"volts": 2.303, "name": "xc.x23"}
    assert crossing.worst_device([low, high]) is high
    assert crossing.worst_device([high, low]) is high
    with pytest.raises(ValueError):
        crossing.worst_device([])


def test_missing_stress_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no such log"):
        crossing.read_stress_log(tmp_path / "command.log")


def test_stress_log_without_a_class_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("\n".join(line for line in STRESS_LOG.splitlines() if not line.startswith("stress junction")))
    with pytest.raises(ValueError, match="stress junction"):
        crossing.read_stress_log(path)


@pytest.mark.parametrize("old, new", [
    ("2.303 V gate-source", "2.3x3 V gate-source"),
    ("2.303 V gate-source", "2.303 V source-gate"),
    ("0.092 V forward", "0.092 V drain-source"),
    (" s=xc.cs_a", ""),
])
def test_garbled_stress_line_fails(tmp_path, old, new):
    path = tmp_path / "command.log"
    path.write_text(STRESS_LOG.replace(old, new))
    with pytest.raises(ValueError, match="unparsed device line"):
        crossing.read_stress_log(path)


def test_stress_run_reads_the_bench_log(tmp_path, monkeypatch):
    monkeypatch.setattr(crossing, "ROOT", tmp_path)
    monkeypatch.setattr(crossing, "signoff_sim", lambda bench, corner: STRESS_OUTPUT)
    folder = tmp_path / crossing.output_folder("ff_1v62_85C", "stress") / "spec" / "stress" / "ff_1v62_85C"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(STRESS_LOG)
    (run,) = crossing.run_stress("stress", "ff_1v62_85C", ROWS)
    assert run.figures["swing_max_v"] == pytest.approx(2.3031) and run.problems == []
    assert crossing.worst_device(run.devices["other"])["name"] == "xc.x108"


def test_stress_run_without_its_log_lists_a_problem(tmp_path, monkeypatch):
    monkeypatch.setattr(crossing, "ROOT", tmp_path)
    monkeypatch.setattr(crossing, "signoff_sim", lambda bench, corner: STRESS_OUTPUT)
    (run,) = crossing.run_stress("stress", "ff_1v62_85C", ROWS)
    assert run.devices == {} and any("no such log" in problem for problem in run.problems)


# page

def test_page_says_it_is_generated_and_marks_misses(tmp_path):
    path = tmp_path / "crossing.md"
    log = tmp_path / "command.log"
    log.write_text(STRESS_LOG)
    view = "Schematic of bias, coil, lo_chain, quad, trim_bank"
    run = crossing.Run("conversion", "ff_1v62_85C", figures={"trim_code": 4, "cg_10m_db": 12.75812},
                       rows={"cg_10m_corners": ("met", ""), "cg_flatness": ("missed", "")}, view=view)
    stress = crossing.Run("stress", "ff_1v62_85C", figures={"trim_code": 5, "tone_v": 0.1, "swing_max_v": 2.3031,
                                                            "other_max_v": 2.0333, "junction_forward_v": 0.0922},
                          view=view, devices=crossing.read_stress_log(log))
    runs = {("conversion", "ff_1v62_85C"): run, ("stress", "ff_1v62_85C"): stress}
    crossing.write_page(path, CORNERS, ["ff_1v62_85C"], runs, ROWS, STRESS_ROWS,
                        ["power at ff_1v62_85C: did not run"], 600.0, 300.0, "2026-01-01", {view},
                        ["lo_chain", "quad", "trim_bank", "bias", "coil"])
    text = path.read_text()
    assert "generated" in text.splitlines()[2] and "make crossing" in text.splitlines()[2]
    assert "2026-01-01" in text
    assert "cg_flatness missed" in text and "One row of the specification is missed" in text
    assert "- power at ff_1v62_85C: did not run" in text
    assert "from the schematic" in text
    assert "## Device voltages" in text
    assert "| ff_1v62_85C | 5 | 0.1 | 2.303 | 2.033 | 0.0922 | none |" in text
    assert "| ff_1v62_85C | 2.303 V gate-source on xdut.xc.x23 nfet_01v8 1.5/0.15" in text
    assert "| 2.033 V drain-source on xdut.xc.x108 pfet_01v8 0.84/0.15" in text
    assert "1.98 V (stress_swing) and 2.08 V (stress_other) at ff_1v98_n40C only" in text
    assert "1.95 V" in text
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
