# Tests of the sizing helpers

import pytest

from sacupmixer.size import add_missing, bisect, finger_round, format_sizes, read_sizes
from sacupmixer.tables import junction


# junction areas
def test_junction_of_even_fingers_shares_inner_diffusions():
    geometry = junction(112, 32)
    finger_area = 3.5 * 0.29
    assert geometry["ad"] == pytest.approx(16 * finger_area)
    assert geometry["as"] == pytest.approx(17 * finger_area)
    assert geometry["pd"] == pytest.approx(16 * 2 * (3.5 + 0.29))
    assert geometry["ps"] == pytest.approx(17 * 2 * (3.5 + 0.29))


def test_junction_of_one_finger_has_one_drain_and_one_source():
    geometry = junction(2.0, 1)
    assert geometry["ad"] == pytest.approx(geometry["as"]) == pytest.approx(2.0 * 0.29)


@pytest.mark.parametrize("width, fingers", [(0, 2), (-1, 2), (10, 3), (10, 0)])
def test_junction_refuses_a_bad_device(width, fingers):
    with pytest.raises(ValueError):
        junction(width, fingers)


# finger rounding
def test_finger_round_snaps_each_finger_to_the_grid():
    assert finger_round(111.0, 32) == pytest.approx(32 * 3.5)
    assert finger_round(0.01, 8) == pytest.approx(8 * 0.25)


# bisection
def test_bisect_finds_a_rising_target():
    point, value, history = bisect(lambda x: x * x, 0.0, 10.0, 9.0, 0.001, 60)
    assert point == pytest.approx(3.0, rel=1e-3)
    assert len(history) <= 60


def test_bisect_finds_a_falling_target():
    point, _, _ = bisect(lambda x: 10.0 - x, 0.0, 10.0, 2.5, 0.001, 60)
    assert point == pytest.approx(7.5, rel=1e-2)


def test_bisect_fails_without_a_bracket():
    with pytest.raises(RuntimeError, match="not bracketed"):
        bisect(lambda x: x, 1.0, 2.0, 5.0, 0.01, 20)


def test_bisect_fails_after_its_step_count():
    with pytest.raises(RuntimeError, match="after 3 evaluations"):
        bisect(lambda x: x, 0.0, 100.0, 33.3333, 1e-9, 3)


def test_bisect_fails_when_the_grid_closes_the_interval():
    with pytest.raises(RuntimeError, match="closed"):
        bisect(lambda x: x, 0.0, 1.0, 0.5004, 1e-6, 50, snap=lambda x: round(x, 1))


# sizes file
def write(tmp_path, text):
    path = tmp_path / "sizes.spice"
    path.write_text(text)
    return path


def test_read_sizes_round_trips(tmp_path):
    path = write(tmp_path, "* Device sizes\n.param a_w=1.5 a_l=0.15\n.param b_w=2\n")
    groups = read_sizes(path)
    assert groups == [[("a_w", "1.5"), ("a_l", "0.15")], [("b_w", "2")]]
    text = format_sizes(groups, {"a_w": 3.0, "a_l": 0.15, "b_w": 4.0})
    assert read_sizes(write(tmp_path, text)) == [[("a_w", "3"), ("a_l", "0.15")], [("b_w", "4")]]


@pytest.mark.parametrize(
    "text, message",
    [
        ("* only a title\n", "no .param cards"),
        (".param a_w=1\nR1 a b 10\n", "not a .param card"),
        (".param a_w=1 junk\n", "unparsed"),
        (".param a_w=\n", "unparsed"),
        (".param a_w=1\n.param a_w=2\n", "defined twice"),
    ],
)
def test_read_sizes_fails_on_a_garbled_file(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_sizes(write(tmp_path, text))


def test_read_sizes_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_sizes(tmp_path / "absent.spice")


# fitted parameters
def test_a_missing_fit_gets_a_card_of_its_own(tmp_path):
    groups = read_sizes(write(tmp_path, ".param a_w=1.5 a_l=0.15\n.param rref_w=1.41 rref_l=33.36\n"))
    assert add_missing(groups, ["rlow_w", "rlow_l"]) == ["rlow_w", "rlow_l"]
    text = format_sizes(groups, {"a_w": 1.5, "a_l": 0.15, "rref_w": 1.41, "rref_l": 33.36, "rlow_w": 1.41,
                                 "rlow_l": 46.56})
    assert text.splitlines()[2:] == [".param a_w=1.5 a_l=0.15", ".param rref_w=1.41 rref_l=33.36",
                                     ".param rlow_w=1.41 rlow_l=46.56"]


def test_a_fit_already_in_the_file_keeps_its_card(tmp_path):
    groups = read_sizes(write(tmp_path, ".param rlow_w=1.41 rlow_l=46.56 rref_l=33.36\n"))
    assert add_missing(groups, ["rref_l"]) == []
    assert groups == [[("rlow_w", "1.41"), ("rlow_l", "46.56"), ("rref_l", "33.36")]]


def test_level_lengths_set_the_divider_ratios():
    from sacupmixer import size
    lengths = size.size_levels()
    total = sum(lengths.values())
    assert total == pytest.approx(size.LEVEL_TOTAL_KOHM / size.LEVEL_KOHM_PER_UM, rel=1e-3)
    assert (lengths["trim_div_mid"] + lengths["trim_div_low"]) / total == pytest.approx(size.LEVEL_MID, abs=1e-3)
    assert lengths["trim_div_low"] / total == pytest.approx(size.LEVEL_LOW, abs=1e-3)


def test_the_trim_deck_holds_one_unit_a_candidate_on_the_low_level():
    from sacupmixer import size
    deck = size.trim_deck([(4, 7.5), (8, 8.0)]).splitlines()
    vdd = size.CORNERS[size.SLOW_HOT][1]
    assert f"VL level 0 {size.LEVEL_LOW * vdd:g}" in deck
    assert sum(line.startswith("XS") for line in deck) == 2
    assert any(line.startswith("XCP1 p1 a1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8") for line in deck)
    assert deck.count('echo "$&q1" >> q.txt') == 1
