# Datasheet tests

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sacupmixer import crossing, datasheet, two_tone

CORNERS = ["tt_1v80_27C", "ss_1v62_85C", "ff_1v98_n40C"]
GAIN = {"name": "cg_10m_corners", "figure": "conversion.cg_10m_db", "unit": "dB", "min": 2}
FLATNESS = {"name": "cg_flatness", "figure": "conversion.flatness_db", "unit": "dB", "max": 1}
IIP3 = {"name": "iip3", "figure": "model.iip3_dbm", "unit": "dBm", "min": 5}
FEEDTHROUGH = {"name": "lo_feedthrough", "figure": "feedthrough.lo_feedthrough_dbc", "unit": "dBc", "max": -15,
               "samples": 3, "corners": ["tt_1v80_27C"]}

VALUES = """\
row,where,value,unit,netlist
cg_10m_corners,tt_1v80_27C,10.009,dB,schematic
cg_10m_corners,ss_1v62_85C,1.5,dB,schematic
cg_10m_corners,ff_1v98_n40C,12.702,dB,schematic
cg_flatness,tt_1v80_27C,0.25,dB,schematic
cg_flatness,ss_1v62_85C,0.75,dB,schematic
cg_flatness,ff_1v98_n40C,0.5,dB,schematic
lo_feedthrough,tt_1v80_27C sample 1,-39.2,dBc,schematic
lo_feedthrough,tt_1v80_27C sample 2,-34.3,dBc,schematic
lo_feedthrough,tt_1v80_27C sample 3,-46.1,dBc,schematic
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def table(tmp_path, text=VALUES):
    return datasheet.read_values(write(tmp_path, "values.csv", text))


# values.csv and the margins

def test_values_are_read_by_row(tmp_path):
    values = table(tmp_path)
    assert values["cg_10m_corners"][1] == ("ss_1v62_85C", 1.5, "dB")
    assert len(values["lo_feedthrough"]) == 3


def test_margin_of_a_min_row_has_both_signs():
    assert datasheet.margin(GAIN, 10.009) == pytest.approx(8.009)
    assert datasheet.margin(GAIN, 1.5) == pytest.approx(-0.5)


def test_margin_of_a_max_row_has_both_signs():
    assert datasheet.margin(FLATNESS, 0.25) == pytest.approx(0.75)
    assert datasheet.margin(FLATNESS, 1.5) == pytest.approx(-0.5)
    assert datasheet.margin(FEEDTHROUGH, -34.3) == pytest.approx(19.3)


def test_worst_is_the_smallest_margin_in_either_order():
    assert datasheet.worst(GAIN, [10.0, 1.5, 12.7]) == 1.5
    assert datasheet.worst(GAIN, [12.7, 1.5, 10.0]) == 1.5
    assert datasheet.worst(FLATNESS, [0.25, 0.75]) == 0.75
    assert datasheet.worst(FLATNESS, [0.75, 0.25]) == 0.75


def test_rows_give_worst_margin_and_status(tmp_path):
    lines = datasheet.result_rows([GAIN, FLATNESS, FEEDTHROUGH], table(tmp_path), CORNERS)
    gain, flatness, feedthrough = lines
    assert gain["worst"] == 1.5 and gain["margin"] == pytest.approx(-0.5) and gain["status"] == "missed"
    assert flatness["worst"] == 0.75 and flatness["margin"] == pytest.approx(0.25) and flatness["status"] == "met"
    assert feedthrough["at"]["tt_1v80_27C"] == -34.3 and feedthrough["taken"] == ["tt_1v80_27C"]


def test_a_row_with_no_value_is_never_a_pass(tmp_path):
    (line,) = datasheet.result_rows([IIP3], table(tmp_path), CORNERS)
    assert line["worst"] is None and line["margin"] is None
    assert line["status"] == "no value in this run"


def test_a_missing_sample_fails(tmp_path):
    text = VALUES.replace("lo_feedthrough,tt_1v80_27C sample 3,-46.1,dBc,schematic\n", "")
    with pytest.raises(datasheet.InputError, match="expected 3"):
        datasheet.result_rows([FEEDTHROUGH], table(tmp_path, text), CORNERS)


@pytest.mark.parametrize("line", [
    "cg_flatness,tt_1v80_27C,0.2x5,dB,schematic",
    "cg_flatness,tt_1v80_27C,0.25,dB",
    "cg_flatness,tt_1v80_27C,nan,dB,schematic",
])
def test_a_garbled_values_line_fails(tmp_path, line):
    with pytest.raises(datasheet.InputError, match="values.csv:5"):
        table(tmp_path, VALUES.replace("cg_flatness,tt_1v80_27C,0.25,dB,schematic", line))


def test_a_missing_values_file_or_header_fails(tmp_path):
    with pytest.raises(datasheet.InputError, match="no such file"):
        datasheet.read_values(tmp_path / "absent.csv")
    with pytest.raises(datasheet.InputError, match="header"):
        table(tmp_path, VALUES.replace("row,where", "row,place"))


def test_a_unit_against_the_limits_fails(tmp_path):
    with pytest.raises(datasheet.InputError, match="unit"):
        datasheet.result_rows([GAIN], table(tmp_path, VALUES.replace("1.5,dB", "1.5,dBm")), CORNERS)


# bench logs

def test_log_reader_keeps_figures_and_skips_messages(tmp_path):
    path = write(tmp_path, "command.log", "model: trim search at 1.8 V and 27 C\ntrim_code = 4\nnf_1m_db = 12.459\n")
    assert datasheet.read_figures(path) == {"trim_code": 4.0, "nf_1m_db": 12.459}


@pytest.mark.parametrize("line", ["nf_1m_db = 12.4.5", "nf_1m_db = ", "nf_1m_db = nan", "nf_1m_db = 3 dB"])
def test_log_reader_fails_on_a_garbled_line(tmp_path, line):
    path = write(tmp_path, "command.log", f"trim_code = 4\n{line}\n")
    with pytest.raises(datasheet.InputError, match="command.log:2"):
        datasheet.read_figures(path)


def test_log_reader_fails_on_a_repeat_or_no_figure(tmp_path):
    with pytest.raises(datasheet.InputError, match="twice"):
        datasheet.read_figures(write(tmp_path, "twice.log", "c = 0.6\nc = 0.7\n"))
    with pytest.raises(datasheet.InputError, match="no 'name = value'"):
        datasheet.read_figures(write(tmp_path, "empty.log", "model: FAILED\n"))
    with pytest.raises(datasheet.InputError, match="no such log"):
        datasheet.read_figures(tmp_path / "absent.log")


# supply ramps

RAMPS = {0.2e-6: 310.0, 0.5e-6: 420.0, 1e-6: 4100.0, 2e-6: 5600.0, 5e-6: None}


@pytest.mark.parametrize("order", [sorted(RAMPS), sorted(RAMPS, reverse=True)])
def test_longest_ramp_in_either_order(order):
    assert datasheet.longest_ramp({ramp: RAMPS[ramp] for ramp in order}, 5000) == 1e-6


def test_a_ramp_after_a_failing_one_does_not_count():
    settles = {0.2e-6: 310.0, 0.5e-6: 6000.0, 1e-6: 300.0}
    assert datasheet.longest_ramp(settles, 5000) == 0.2e-6
    assert datasheet.longest_ramp({0.2e-6: None, 0.5e-6: 300.0}, 5000) is None


def test_settle_time_of_a_known_ramp_and_decay():
    time = np.linspace(0, 20e-6, 20001)
    supply = 1.8 * np.minimum(time / 2e-6, 1)
    reference = np.full_like(time, 0.8)
    # the gate is 10 % off at 3 us and decays with 1 us, so it enters 1 % at 3 us + ln(10) us
    gate = reference * (1 - 0.1 * np.exp(-(time - 3e-6) / 1e-6))
    t_share, settle = datasheet.settle_time(time, supply, [gate, reference], [reference, reference])
    assert t_share == pytest.approx(1.8e-6, abs=1e-9)
    assert settle == pytest.approx(3e-6 + math.log(10) * 1e-6 - 1.8e-6, abs=5e-9)


def test_settle_time_is_none_while_a_gate_is_outside_at_the_end():
    time = np.linspace(0, 10e-6, 1001)
    supply = 1.8 * np.minimum(time / 1e-6, 1)
    reference = np.full_like(time, 0.8)
    _, settle = datasheet.settle_time(time, supply, [reference, 0.5 * reference], [reference, reference])
    assert settle is None


def test_ramp_deck_takes_the_run_netlist_and_its_ramp(tmp_path):
    write(tmp_path, "cells.spice", "* cells\n.subckt core a b\n.ends core\n")
    deck = datasheet.ramp_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 2e-6)
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert f".include {tmp_path / 'header.spice'}" in lines and f".include {tmp_path / 'cells.spice'}" in lines
    assert not any("../cells" in line or "core.spice" in line for line in lines)
    assert ".param ramp=2e-06" in lines and ".param ramp=1u" not in lines


def test_a_bench_with_an_unknown_include_fails(tmp_path):
    deck = write(tmp_path, "odd.sp", "* odd\n.include other.spice\n.end\n")
    with pytest.raises(ValueError, match="unexpected include"):
        datasheet.bench_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice")


# extracted capacitance and the model's products

def test_core_capacitance_sums_the_cards_to_vss(tmp_path):
    path = write(tmp_path, "core.spice", ".subckt core out_p out_n vss\nC1 out_p vss 1e-14\nC2 vss out_p 2.5e-15\n"
                 "C3 out_n vss 1.1e-14\nC4 out_p cs_a 3e-14\nX1 out_p g vss vss nfet\n.ends core\n")
    found = datasheet.core_capacitance(path, ("out_p", "out_n"))
    assert found["out_p"]["vss_ff"] == pytest.approx(12.5)
    assert found["out_p"]["all_ff"] == pytest.approx(42.5)
    assert found["out_n"]["vss_ff"] == pytest.approx(11.0)


def test_core_capacitance_fails_on_a_port_with_no_card(tmp_path):
    with pytest.raises(datasheet.InputError, match="out_n to vss"):
        datasheet.core_capacitance(write(tmp_path, "core.spice", "C1 out_p vss 1e-14\n"), ("out_p", "out_n"))


def test_core_capacitance_fails_on_a_garbled_card(tmp_path):
    with pytest.raises(datasheet.InputError, match="core.spice:2"):
        datasheet.core_capacitance(write(tmp_path, "core.spice", "* core\nC1 out_p vss 1e-14x\n"), ("out_p",))


def test_predicted_products_follow_the_gain_and_intercept():
    pin = -20.0
    figures = {"pin_low_dbm": pin, "pin_high_dbm": pin - 1}
    products = datasheet.predicted_products(figures, gain_db=10.0, iip3_dbm=10.0)
    tone = two_tone.dbv(two_tone.peak_volts(pin)) + 10.0
    assert products[9.5e6] == pytest.approx(tone)
    assert products[8.5e6] == pytest.approx(tone - 60.0)
    assert products[11.5e6] == pytest.approx(tone - 1.0 - 62.0)


# views

def test_signoff_view_from_its_netlists(tmp_path):
    write(tmp_path, "core.spice", "* core, extracted by Magic\n")
    write(tmp_path, "bias.schematic.spice", "* bias\n")
    write(tmp_path, "coil.schematic.spice", "* coil\n")
    views = datasheet.signoff_view(tmp_path)
    assert views == {"extracted": ["core"], "schematic": ["bias", "coil"]}
    assert datasheet.view_words(views) == "the core as extracted, the bias block and the coil as schematics"


def test_signoff_view_fails_on_an_unknown_netlist_or_none(tmp_path):
    with pytest.raises(datasheet.InputError, match="no netlists"):
        datasheet.signoff_view(tmp_path)
    write(tmp_path, "core.spice", "* core\n")
    with pytest.raises(datasheet.InputError, match="neither"):
        datasheet.signoff_view(tmp_path)


def test_reported_view_names_the_extracted_rest():
    cells = ["coil", "core", "bias"]
    assert datasheet.reported_view({"Schematic of coil"}, cells) == "the core and the bias block as extracted, " \
                                                                    "the coil as a schematic"
    with pytest.raises(datasheet.InputError):
        datasheet.reported_view({"Schematic of coil", "Schematic of bias, coil"}, cells)
    with pytest.raises(datasheet.InputError):
        datasheet.reported_view({"Schematic of trim"}, cells)


# low-current mode

LOW_POWER = {"name": "low_power", "figure": "low.power_mw", "unit": "mW", "max": 18, "corners": ["tt_1v80_27C"]}
LOW_GAIN = {"name": "low_gain", "figure": "low.cg_10m_db", "unit": "dB", "min": 5, "corners": ["tt_1v80_27C"]}
LOW_GAIN_CORNERS = {"name": "low_gain_corners", "figure": "low.cg_10m_db", "unit": "dB", "min": 2}
LOW_MODEL = [{"name": name, "figure": f"low.{figure}", "unit": unit, limit: value}
             for name, figure, unit, limit, value in (("low_iip3", "iip3_dbm", "dBm", "min", 5),
                                                     ("low_nf_ssb", "nf_ssb_db", "dB", "max", 15),
                                                     ("low_model_agreement", "cg_error_db", "dB", "max", 1))]
POWER = {"name": "power", "figure": "power.power_mw", "unit": "mW", "max": 25, "corners": ["tt_1v80_27C"]}
LOW_VALUES = VALUES + "low_power,tt_1v80_27C,19.25,mW,schematic\nlow_gain,tt_1v80_27C,7.125,dB,schematic\n" \
                      "power,tt_1v80_27C,22.28,mW,schematic\n"
LOW_LOG = "model: trim search at 1.8 V and 27 C, lp high\ntrim_code = 4\niip3_dbm = 11.511\ncg_model_10m_db = 7.104\n" \
          "nf_ssb_db = 13.364\ncg_10m_db = 7.125\ncg_error_db = 0.021\npower_mw = 19.250\nquad_on_ma = 1.4884\n"


def test_low_rows_come_in_their_order_from_the_configuration():
    settings = {"spec": [*LOW_MODEL[::-1], LOW_GAIN_CORNERS, LOW_GAIN, GAIN, LOW_POWER]}
    assert datasheet.low_rows(settings) == [LOW_POWER, LOW_GAIN, LOW_GAIN_CORNERS, *LOW_MODEL]
    with pytest.raises(datasheet.InputError, match="low_gain_corners"):
        datasheet.low_rows({"spec": [LOW_POWER, LOW_GAIN, GAIN, *LOW_MODEL]})


def test_low_figures_are_read_from_the_bench_log(tmp_path):
    figures = datasheet.low_figures(write(tmp_path, "command.log", LOW_LOG))
    assert figures["quad_on_ma"] == pytest.approx(1.4884) and figures["power_mw"] == pytest.approx(19.25)


def test_a_low_log_without_a_figure_fails(tmp_path):
    path = write(tmp_path, "command.log", LOW_LOG.replace("power_mw = 19.250\n", ""))
    with pytest.raises(datasheet.InputError, match="no power_mw"):
        datasheet.low_figures(path)


def low_part(tmp_path, values, normal_rows):
    values = table(tmp_path, values)
    data = {
        "low": datasheet.low_figures(write(tmp_path, "command.log", LOW_LOG)),
        "low_lines": datasheet.result_rows([LOW_POWER, LOW_GAIN, LOW_MODEL[0]], values, CORNERS),
        "corners": CORNERS,
        "result_lines": datasheet.result_rows(normal_rows, values, CORNERS),
    }
    return "\n".join(datasheet.low_section(data, {"signoff": "the signoff run", "view": "the extracted core"}))


def test_the_low_current_part_gives_each_row_its_figure_and_verdict(tmp_path):
    text = low_part(tmp_path, LOW_VALUES, [GAIN, POWER])
    assert ("| low_power | at most 18 mW | 19.25 mW | not taken | not taken | 19.25 mW | -1.25 mW | missed | "
            "extracted core |") in text
    assert ("| low_gain | at least 5 dB | 7.125 dB | not taken | not taken | 7.125 dB | +2.125 dB | met | "
            "extracted core |") in text
    assert ("| low_iip3 | at least 5 dBm | no value | no value | no value |  |  | no value in this run | "
            "model, extracted core |") in text
    assert "1.488 mA a device" in text
    assert "an IIP3 of +11.5 dBm and an NF estimate of 13.4 dB" in text
    assert "lp low" not in text


def test_the_low_current_part_names_the_normal_mode_where_the_run_has_it(tmp_path):
    typical = {"name": "cg_10m_typical", "figure": "conversion.cg_10m_db", "unit": "dB", "min": 5,
               "corners": ["tt_1v80_27C"]}
    text = low_part(tmp_path, LOW_VALUES + "cg_10m_typical,tt_1v80_27C,10.009,dB,schematic\n", [typical, POWER])
    assert "With lp low the same run gave 22.28 mW and 10.01 dB there." in text


def test_parallel_runs_must_be_positive():
    assert datasheet.parse_arguments(["--parallel", "6"]).parallel == 6
    with pytest.raises(SystemExit):
        datasheet.parse_arguments(["--parallel", "0"])


# device voltages

STRESS_ROWS = {
    "swing_max_v": {"name": "stress_swing", "figure": "stress.swing_max_v", "unit": "V", "max": 1.98,
                    "corners": ["ff_1v98_n40C"]},
    "other_max_v": {"name": "stress_other", "figure": "stress.other_max_v", "unit": "V", "max": 2.08,
                    "corners": ["ff_1v98_n40C"]},
}
STRESS_CELLS = ["coil", "core", "bias"]
STRESS_PEAKS = {0.1: 1.8, 0.2: 2.3, 0.3: 2.6}


def stress_log(swing):
    return ("trim_code = 5\n"
            f"stress swing: {swing:.3f} V drain-source on xdut.xc.x14 nfet_01v8_lvt 3.5/0.6 d=core_n g=g_n s=xc.cs_a\n"
            "stress swing: 1.500 V gate-drain on xdut.xc.x73 nfet_01v8 1.5/0.15 d=xc.n1 g=trim1 s=xc.n2\n"
            "stress other: 2.033 V drain-source on xdut.xc.x108 pfet_01v8 0.84/0.15 d=xc.xla_en_b g=en s=vdd\n"
            "stress junction: 0.092 V forward on xdut.xc.x46 nfet_01v8 1.5/0.15 d=xc.n3 g=trim2 s=xc.n4\n")


def stress_stdout(tone, swing, view="Schematic of coil"):
    return (f"stress ff_1v98_n40C stress_tone={tone:g}: trim_code=5, tone_v={tone:g}, swing_max_v={swing:.4f}, "
            "other_max_v=2.0333, junction_forward_v=0.0922\n"
            f"row stress_swing, missed on the schematic: {swing:.4f} V (at most 1.98) at ff_1v98_n40C\n"
            f"Not a sign-off. {view}; runs in build/datasheet/ff_1v98_n40C/stress_{tone:g}/spec\n")


def stress_result(tmp_path, tone, swing, **options):
    log = write(tmp_path, f"command_{tone:g}.log", stress_log(swing))
    return {"stdout": stress_stdout(tone, swing, **options), "devices": crossing.read_stress_log(log), "cpu": 1.0}


def stress_inputs(tmp_path, peaks=STRESS_PEAKS):
    return {("stress", tone): stress_result(tmp_path, tone, swing) for tone, swing in peaks.items()}


@pytest.mark.parametrize("order", [sorted(STRESS_PEAKS), sorted(STRESS_PEAKS, reverse=True)])
def test_tone_within_interpolates_the_bracket_in_either_order(order):
    # 1.8 V at 0.1 and 2.3 V at 0.2 cross 1.98 V at 0.136 V
    kind, tone, bracket = datasheet.tone_within({tone: STRESS_PEAKS[tone] for tone in order}, 1.98)
    assert kind == "at" and bracket == (0.1, 0.2)
    assert tone == pytest.approx(0.136)


def test_tone_within_takes_the_first_crossing():
    kind, tone, bracket = datasheet.tone_within({0.1: 1.9, 0.2: 2.0, 0.3: 1.9}, 1.98)
    assert kind == "at" and bracket == (0.1, 0.2) and tone == pytest.approx(0.18)


def test_tone_within_already_exceeded_or_not_reached():
    assert datasheet.tone_within({0.1: 2.3, 0.2: 2.7}, 1.98) == ("exceeded", 0.1, None)
    assert datasheet.tone_within({0.2: 1.7, 0.1: 1.5}, 1.98) == ("not reached", 0.2, None)
    assert datasheet.tone_within({0.1: 1.98}, 1.98) == ("not reached", 0.1, None)
    with pytest.raises(ValueError):
        datasheet.tone_within({}, 1.98)


def test_stress_results_read_every_tone(tmp_path):
    levels, view, problems = datasheet.stress_results(stress_inputs(tmp_path), "ff_1v98_n40C", STRESS_CELLS)
    assert problems == []
    assert sorted(levels) == [0.1, 0.2, 0.3]
    assert levels[0.2]["figures"]["swing_max_v"] == pytest.approx(2.3)
    assert view == "the core and the bias block as extracted, the coil as a schematic"


def test_stress_results_of_a_missing_run_are_a_problem(tmp_path):
    results = stress_inputs(tmp_path)
    del results[("stress", 0.3)]
    levels, _, problems = datasheet.stress_results(results, "ff_1v98_n40C", STRESS_CELLS)
    assert sorted(levels) == [0.1, 0.2]
    assert problems == ["stress at ff_1v98_n40C: device voltages at 2 of 3 tones"]


def test_stress_results_refuse_a_missing_figure_or_a_default_tone(tmp_path):
    results = stress_inputs(tmp_path)
    results[("stress", 0.1)]["stdout"] = results[("stress", 0.1)]["stdout"].replace(", junction_forward_v=0.0922", "")
    results[("stress", 0.3)]["stdout"] = results[("stress", 0.3)]["stdout"].replace("tone_v=0.3", "tone_v=0.1")
    levels, _, problems = datasheet.stress_results(results, "ff_1v98_n40C", STRESS_CELLS)
    assert list(levels) == [0.2]
    assert any("0.1 V peak: no junction_forward_v" in problem for problem in problems)
    assert any("0.3 V peak: the bench ran 0.1 V peak" in problem for problem in problems)


def test_stress_results_with_disagreeing_views_are_a_problem(tmp_path):
    results = stress_inputs(tmp_path)
    results[("stress", 0.2)] = stress_result(tmp_path, 0.2, 2.2, view="Schematic of bias, coil")
    _, view, problems = datasheet.stress_results(results, "ff_1v98_n40C", STRESS_CELLS)
    assert view is None and any("views" in problem for problem in problems)


def stress_page(tmp_path, peaks):
    levels, view, _ = datasheet.stress_results(stress_inputs(tmp_path, peaks), "ff_1v98_n40C", STRESS_CELLS)
    data = {"stress_corner": "ff_1v98_n40C", "stress": levels, "stress_view": view, "stress_rows": STRESS_ROWS}
    return "\n".join(datasheet.stress_section(data, {}))


def test_stress_section_gives_each_tone_and_the_largest_tone(tmp_path):
    text = stress_page(tmp_path, STRESS_PEAKS)
    assert "| 0.2 V peak | 2.300 V drain-source, xc.x14 (nfet_01v8_lvt 3.5/0.6) | 2.033 V drain-source, xc.x108 " \
           "(pfet_01v8 0.84/0.15) | 0.092 V, xc.x46 (nfet_01v8 1.5/0.15) |" in text
    assert "--at stress_tone=V" in text and "the coil as a schematic" in text and "trim code 5" in text
    assert "is 0.14 V peak, by linear interpolation between 0.1 and 0.2 V peak" in text
    assert "2.08 V" in text and "stress_other" in text and "1.95 V" in text


def test_stress_section_says_when_the_limit_is_never_met_or_never_reached(tmp_path):
    assert "already exceeds 1.98 V at 0.1 V peak" in stress_page(tmp_path, {0.1: 2.3, 0.2: 2.7, 0.3: 3.0})
    assert "reaches 1.98 V up to 0.3 V peak" in stress_page(tmp_path, {0.1: 1.2, 0.2: 1.4, 0.3: 1.6})


def test_stress_section_without_runs_says_so():
    data = {"stress_corner": "ff_1v98_n40C", "stress": {}}
    assert "did not finish" in "\n".join(datasheet.stress_section(data, {}))


def test_stress_job_reads_the_log_of_its_tone(tmp_path, monkeypatch):
    def fake_signoff(command, **options):
        folder = Path(command[command.index("--out") + 1]) / "spec" / "stress" / "ff_1v98_n40C_stress_tone_0.2"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(stress_log(2.2))
        return subprocess.CompletedProcess(command, 1, stress_stdout(0.2, 2.2), "")

    monkeypatch.setattr(datasheet.subprocess, "run", fake_signoff)
    result = datasheet.job_stress(tmp_path / "stress_0.2", "ff_1v98_n40C", 0.2)
    assert crossing.worst_device(result["devices"]["swing"])["volts"] == 2.2
    assert "stress_tone=0.2" in (tmp_path / "stress_0.2.log").read_text()


def test_stress_job_without_a_bench_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 0, "", ""))
    with pytest.raises(RuntimeError, match="0 bench logs"):
        datasheet.job_stress(tmp_path / "stress_0.1", "ff_1v98_n40C", 0.1)


@pytest.mark.parametrize("bench", [datasheet.STARTUP_DECK, datasheet.STARTUP_LP_DECK])
def test_startup_record_writes_only_vectors_that_the_bench_saves(tmp_path, bench):
    write(tmp_path, "cells.spice", "* cells\n.subckt core a b\n.ends core\n")
    deck = datasheet.startup_deck(tmp_path / "header.spice", tmp_path / "cells.spice", bench)
    assert ".include startup.spice" not in deck
    assert [line for line in deck.splitlines() if line.startswith("tran ")] == ["tran 2n 30u 0 20n"]
    saved = set()
    for line in deck.splitlines():
        if line.lower().startswith(".save"):
            saved.update(line.split()[1:])
    (record,) = [line for line in deck.splitlines() if line.startswith("wrdata ")]
    assert record.split()[2:] == list(datasheet.STARTUP_VECTORS)
    assert set(datasheet.STARTUP_VECTORS) <= saved


def test_a_page_without_two_tone_records_says_so():
    text = "\n".join(datasheet.two_tone_section({"two_tone": {}, "model": {}}, {"signoff": "the signoff run"}))
    assert "were not run for this page" in text
    assert "datasheet_two_tone.png" not in text
