# Tests of the low-current mode bench

from pathlib import Path

import numpy as np
import pytest

from sacupmixer import conversion, low_current, model

ROOT = Path(__file__).resolve().parents[1]

F_LO = 2.44e9


def uneven_time(stop, points, seed=3):
    # Steps of uneven length, as ngspice takes them
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * stop])


# window average
def test_a_tone_over_whole_cycles_averages_to_its_offset():
    time = uneven_time(20e-9, 40000)
    power = 16.5 + 5.0 * np.sin(2 * np.pi * F_LO * time) + 2.0 * np.cos(4 * np.pi * F_LO * time)
    average = low_current.window_average(time, power, 10e-9, 20, F_LO)
    assert average == pytest.approx(16.5, abs=2e-3)


def test_a_ramp_averages_to_its_value_at_the_window_centre():
    time = uneven_time(20e-9, 5000)
    start, stop = 10e-9, 10e-9 + 20 / F_LO
    average = low_current.window_average(time, 2e9 * time, start, 20, F_LO)
    assert average == pytest.approx(1e9 * (start + stop), rel=1e-9)


def test_a_window_past_the_record_fails():
    time = np.linspace(0, 15e-9, 3001)
    with pytest.raises(ValueError, match="outside the record"):
        low_current.window_average(time, np.ones_like(time), 10e-9, 20, F_LO)


@pytest.mark.parametrize("cycles, frequency", [(0, F_LO), (20, 0.0), (-1, F_LO)])
def test_a_window_of_no_cycles_fails(cycles, frequency):
    time = np.linspace(0, 20e-9, 101)
    with pytest.raises(ValueError, match="positive"):
        low_current.window_average(time, np.ones_like(time), 10e-9, cycles, frequency)


def test_unequal_columns_fail():
    with pytest.raises(ValueError, match="same length"):
        low_current.window_average(np.linspace(0, 20e-9, 11), np.ones(10), 10e-9, 20, F_LO)


# quad on-current
def test_the_quad_current_is_read_from_its_file(tmp_path):
    path = tmp_path / "quad.txt"
    path.write_text("1.488431e+00\n")
    assert low_current.read_quad(path) == pytest.approx(1.488431)


@pytest.mark.parametrize("text", ["", "1.49 2.98\n", "1.4x9\n", "-1.49\n", "nan\n"])
def test_a_garbled_quad_file_fails(tmp_path, text):
    path = tmp_path / "quad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="quad.txt"):
        low_current.read_quad(path)


def test_a_missing_quad_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        low_current.read_quad(tmp_path / "quad.txt")


# decks
@pytest.fixture
def netlist(tmp_path):
    # the leaf cells' schematics, which the tank deck walks to find the quad's drains
    path = tmp_path / "cells.spice"
    cells = ROOT / "cells"
    path.write_text("".join((cells / f"{name}.spice").read_text() for name in ("quad", "lo_chain", "trim_bank", "bias", "coil")))
    return path


def test_the_power_deck_raises_lp_before_the_operating_point(tmp_path, netlist):
    lines = low_current.power_deck(tmp_path / "header.spice", netlist).splitlines()
    assert lines.index("alterparam low=1") < lines.index("reset") < lines.index("op")
    assert lines.index("op") < lines.index("tran 5e-12 2e-08 0 5e-12")


def test_the_conversion_decks_raise_lp_only_in_the_low_current_mode(tmp_path, netlist):
    header = tmp_path / "header.spice"
    low = conversion.tone_deck(header, netlist, 4, 10e6, 120e-9, low=True).splitlines()
    assert low.index("alterparam low=1") < low.index("reset")
    search = conversion.search_deck(header, netlist, low=True).splitlines()
    assert search.index("alterparam low=1") < search.index("reset")
    for deck in (conversion.tone_deck(header, netlist, 4, 10e6, 120e-9), conversion.search_deck(header, netlist)):
        assert "alterparam low=1" not in deck.splitlines()


def test_the_model_decks_raise_lp_only_in_the_low_current_mode(tmp_path, netlist):
    header = tmp_path / "header.spice"
    rails = model.waveform_deck(header, netlist, 4, low=True).splitlines()
    assert rails.index("alterparam low=1") < rails.index("reset")
    assert "alterparam low=1" not in model.waveform_deck(header, netlist, 4).splitlines()
    for tank in (False, True):
        low, _, _ = model.frozen_deck(header, netlist, "a", 4, {"1m": 1e6}, tank, low=True)
        normal, _, _ = model.frozen_deck(header, netlist, "a", 4, {"1m": 1e6}, tank)
        assert "VLOW lp 0 {vdd}" in low.splitlines() and "VLOW lp 0 0" in normal.splitlines()
