# Tests of the conversion bench's deck text and its half-cycle runs

from pathlib import Path

import numpy as np
import pytest

from sacupmixer import conversion


def test_tone_deck_writes_every_digit_of_time(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt core a b\n.ends core\n")
    lines = conversion.tone_deck(tmp_path / "header.spice", netlist, 4, 1e6, 1e-6).splitlines()
    assert lines.index("set numdgt=16") < lines.index("wrdata tone.txt v(out_p) v(out_n) v(bb_p) v(bb_n)")
    assert "alterparam f_bb=1e+06" in lines


# The half-cycle runs, on records written in place of ngspice's

F_LO = 2.44e9
F_BB = 10e6
WINDOW = 1 / F_BB


def mixer_record(time, peak, gain=2.0):
    """A differential tone at the bb pins and its double-sideband product at the outputs, with some LO leak."""
    baseband = peak / 2 * np.sin(2 * np.pi * F_BB * time)
    product = gain * baseband * np.cos(2 * np.pi * F_LO * time) + 0.01 * np.sin(2 * np.pi * F_LO * time + 0.4)
    return [time, 0.9 + product, 0.9 - product, baseband, -baseband]


def fake_run(deck, folder, name="deck", limits=None):
    """Write the record that the tone deck asks for: its tone level and its stop time."""
    (peak,) = (float(line.split("=")[1]) for line in deck.splitlines() if line.startswith("alterparam tone="))
    (stop,) = (float(line.split()[2]) for line in deck.splitlines() if line.startswith("tran "))
    time = np.linspace(0, stop, int(stop / 5e-12) + 1)
    rows = np.column_stack(mixer_record(time, peak))
    header = "time v(out_p) v(out_n) v(bb_p) v(bb_n)"
    lines = [header] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (Path(folder) / "tone.txt").write_text("\n".join(lines) + "\n")


def test_half_cycles_read_the_gain_of_one_whole_record(tmp_path, monkeypatch):
    monkeypatch.setattr(conversion, "run", fake_run)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt core a b\n.ends core\n")
    gain = conversion.half_cycle_gain(tmp_path / "tone", tmp_path / "header.spice", netlist, 4, F_BB, WINDOW)
    time = np.linspace(0, conversion.SETTLE + WINDOW, int((conversion.SETTLE + WINDOW) / 5e-12) + 1)
    whole = conversion.sideband.conversion_gain_db(*mixer_record(time, conversion.TONE_PEAK), F_LO, F_BB,
                                                   conversion.SETTLE, WINDOW)
    assert gain == pytest.approx(whole, abs=1e-3)
    assert whole == pytest.approx(20 * np.log10(2.0 / 2), abs=0.01)


def test_half_cycles_need_whole_lo_cycles(tmp_path, monkeypatch):
    monkeypatch.setattr(conversion, "run", fake_run)
    with pytest.raises(ValueError, match="not a whole number"):
        conversion.half_cycle_gain(tmp_path / "tone", tmp_path / "header.spice", tmp_path / "cells.spice", 4, 7e6,
                                   1 / 7e6)
