# Tests of the conversion bench's deck text

from sacupmixer import conversion


def test_tone_deck_writes_every_digit_of_time(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt core a b\n.ends core\n")
    lines = conversion.tone_deck(tmp_path / "header.spice", netlist, 4, 1e6, 1e-6).splitlines()
    assert lines.index("set numdgt=16") < lines.index("wrdata tone.txt v(out_p) v(out_n) v(bb_p) v(bb_n)")
    assert "alterparam f_bb=1e+06" in lines
