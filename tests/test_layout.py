# Tests of the layout helpers

import pytest

from sacupmixer import layout
from sacupmixer.layout import (CELLS, chain_along, check_units, cut_grid, drop, even_split, extraction_values,
                               instances, line, parameter, solve)


# resistor networks
def test_series_resistors_add():
    edges = [("ground", "middle", 1.0), ("middle", "load", 2.0)]
    assert drop(edges, ["load"], "ground") == pytest.approx((3.0, 3.0))


def test_parallel_resistors_halve():
    edges = [("ground", "load", 2.0), ("load", "ground", 2.0)]
    assert drop(edges, ["load"], "ground")[0] == pytest.approx(1.0)


@pytest.mark.parametrize("loads", [["near", "far"], ["far", "near"]])
def test_ladder_gives_mean_and_worst_in_either_order(loads):
    edges = [("ground", "near", 1.0), ("near", "far", 1.0)]
    mean, worst = drop(edges, loads, "ground")
    assert mean == pytest.approx(1.25)
    assert worst == pytest.approx(1.5)


def test_voltages_follow_the_current_direction():
    voltages = solve([("ground", "node", 10.0)], {"node": 0.1}, "ground")
    assert voltages["node"] == pytest.approx(1.0)
    assert voltages["ground"] == 0.0


def test_a_floating_node_fails():
    with pytest.raises(ValueError, match="no path to ground"):
        solve([("ground", "a", 1.0), ("b", "c", 1.0)], {"b": 1.0}, "ground")


@pytest.mark.parametrize("value", [0.0, -1.0])
def test_a_resistor_that_is_not_positive_fails(value):
    with pytest.raises(ValueError, match="resistor"):
        solve([("ground", "a", value)], {"a": 1.0}, "ground")


def test_a_missing_ground_fails():
    with pytest.raises(ValueError, match="ground"):
        solve([("a", "b", 1.0)], {"a": 1.0}, "ground")


def test_a_line_grounded_at_one_end_averages_near_a_third():
    edges = []
    inner = line(edges, "ground", "open", 12.0, 40, "x")
    edges.append(("open", "ground_far", 1e12))
    edges.append(("ground_far", "ground", 1e12))
    mean, worst = drop(edges, inner, "ground")
    assert mean == pytest.approx(12.0 / 3, rel=0.05)
    assert worst == pytest.approx(12.0 / 2, rel=0.05)


def test_a_line_fed_from_both_ends_averages_near_a_twelfth():
    edges = []
    inner = line(edges, "ground", "end", 12.0, 40, "x")
    edges.append(("end", "ground", 1e-9))
    mean, _ = drop(edges, inner, "ground")
    assert mean == pytest.approx(12.0 / 12, rel=0.1)


def test_nodes_along_a_wire_take_its_sheet_resistance():
    edges = []
    nodes = chain_along(edges, [4.0, 0.0, 10.0, 4.0], 0.05, 2.0, "w")
    assert sorted(nodes) == [0.0, 4.0, 10.0]
    values = {(first, second): value for first, second, value in edges}
    assert values[(nodes[0.0], nodes[4.0])] == pytest.approx(0.05 * 4 / 2)
    assert values[(nodes[4.0], nodes[10.0])] == pytest.approx(0.05 * 6 / 2)


# cut arrays
def test_cuts_fill_a_region_on_the_grid():
    cuts = cut_grid((0.0, 0.0, 1.0, 0.5), 0.15, 0.17)
    assert len(cuts) == 6
    for x0, y0, x1, y1 in cuts:
        assert x1 - x0 == pytest.approx(0.15) and y1 - y0 == pytest.approx(0.15)
        assert 0.0 <= x0 and x1 <= 1.0 and 0.0 <= y0 and y1 <= 0.5
        for value in (x0, y0):
            assert round(value / layout.GRID, 6) == round(value / layout.GRID)
    xs = sorted({cut[0] for cut in cuts})
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 0.15 + 0.17 - 1e-9


def test_a_region_smaller_than_a_cut_fails():
    with pytest.raises(ValueError, match="too small"):
        cut_grid((0.0, 0.0, 0.1, 1.0), 0.15, 0.17)


@pytest.mark.parametrize("sign", [1, -1])
def test_channel_trunks_stack_away_from_the_start(sign):
    block = layout.Block("channel_test")
    trunks, edge = layout.channel(block, (("first", 0.5), ("second", 0.8)), 1.0, sign, 0.0, 10.0)
    spans = [(trunks[net][1], trunks[net][3]) for net in ("first", "second")]
    expected = [(1.0, 1.5), (1.9, 2.7)] if sign > 0 else [(0.5, 1.0), (-0.7, 0.1)]
    assert spans == [pytest.approx(span) for span in expected]
    assert edge == pytest.approx(1.0 + sign * (0.5 + 0.8 + 2 * layout.CHANNEL_SPACE))


# kit values
TECH = """tech
end
extract
 style ngspice variants (),(hrhc)
variants (),(orig)
 resist (allm1)/metal1 125
 resist (allpolynonres)/active 48200
 contact pc,xpc 152000
 contact mcon 9300
variants (hrhc)
 resist (allm1)/metal1 145
 resist (allpolynonres)/active 55800
 contact pc,xpc 200000
 contact mcon 12000
variants *
end
"""


def write_tech(tmp_path, text):
    path = tmp_path / "test.tech"
    path.write_text(text)
    return path


def test_extraction_values_take_the_nominal_variant(tmp_path):
    full = TECH.replace(" resist (allm1)/metal1 125\n", " resist (allm1)/metal1 125\n" + "".join(
        f" resist (all{name})/x 1\n" for name in ("li", "m2", "m3", "m4", "m5")) + " contact m2c,m3c,via3,via4 1\n")
    values = extraction_values(write_tech(tmp_path, full))
    assert values["m1"] == pytest.approx(0.125)
    assert values["poly"] == pytest.approx(48.2)
    assert values["licon_poly"] == pytest.approx(152.0)
    assert values["mcon"] == pytest.approx(9.3)


def test_extraction_values_fail_on_a_missing_layer(tmp_path):
    with pytest.raises(ValueError, match="no resistance"):
        extraction_values(write_tech(tmp_path, TECH))


def test_extraction_values_fail_without_an_extract_section(tmp_path):
    with pytest.raises(ValueError, match="no extract section"):
        extraction_values(write_tech(tmp_path, "tech\nend\n"))


def test_the_kits_tech_file_gives_its_metal_values():
    values = extraction_values(layout.kit_root() / layout.MAGIC_TECH)
    assert values["m1"] == pytest.approx(0.125)
    assert values["m3"] == pytest.approx(0.047)
    assert values["via1"] == pytest.approx(4.5)


# cell files
def test_instances_and_sizes_are_read_from_a_cell(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt cell a b\nXM1 a g b vss sky130_fd_pr__nfet_01v8 w={sw_w} l=0.15 nf=4 $ note\n"
                    "XR1 a b vss sky130_fd_pr__res_high_po w=0.35 l={res_l}\n.ends cell\n")
    found = instances(path)
    assert found["XM1"][0] == ["a", "g", "b", "vss"]
    assert found["XM1"][1] == "sky130_fd_pr__nfet_01v8"
    assert parameter(found["XM1"], "w", {"sw_w": 12.5}) == pytest.approx(12.5)
    assert parameter(found["XM1"], "nf", {}) == 4
    assert parameter(found["XR1"], "nf", {}, 1) == 1
    with pytest.raises(ValueError, match="neither a number"):
        parameter(found["XR1"], "l", {"other": 1.0})
    with pytest.raises(ValueError, match="has no"):
        parameter(found["XR1"], "nf", {})


def test_a_cell_without_instances_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* empty\n.subckt empty a\n.ends empty\n")
    with pytest.raises(ValueError, match="no instances"):
        instances(path)


@pytest.mark.parametrize("fingers, parts, expected", [(32, 4, 8), (16, 2, 8)])
def test_fingers_split_into_even_parts(fingers, parts, expected):
    assert even_split(fingers, parts, "test") == expected


@pytest.mark.parametrize("fingers, parts", [(30, 4), (36, 4), (10, 4)])
def test_fingers_that_do_not_split_evenly_fail(fingers, parts):
    with pytest.raises(ValueError):
        even_split(fingers, parts, "test")


# trim bank schematic
def bank_with(tmp_path, old, new):
    text = (CELLS / "trim_bank.spice").read_text()
    assert old in text
    path = tmp_path / "trim_bank.spice"
    path.write_text(text.replace(old, new))
    return instances(path)


def test_the_project_bank_fits_the_floorplan():
    check_units(instances(CELLS / "trim_bank.spice"))


@pytest.mark.parametrize("old, new", [
    ("XC1bN out_n b1b", "XC1bN b1b out_n"),
    ("XC2cP out_p a2c", "XC2cP a2c out_p"),
    ("XC0aN out_n b0a", "XC0aN out_p b0a"),
])
def test_a_capacitor_with_the_wrong_plates_fails(tmp_path, old, new):
    with pytest.raises(ValueError, match="top plate"):
        check_units(bank_with(tmp_path, old, new))


def test_a_fixed_capacitor_fails(tmp_path):
    fixed = "XCF out_p out_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8\n"
    with pytest.raises(ValueError, match="XCF is not sized"):
        check_units(bank_with(tmp_path, "* Bit 0 level shift\n", fixed + "* Bit 0 level shift\n"))


def test_a_unit_of_another_size_fails(tmp_path):
    with pytest.raises(ValueError, match="XRB2D is not sized"):
        check_units(bank_with(tmp_path, "XRB2d b2d off2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}",
                              "XRB2d b2d off2 vss sky130_fd_pr__res_high_po w=0.35 l=40"))


def test_a_missing_unit_fails(tmp_path):
    with pytest.raises(ValueError, match="differ from the floorplan"):
        check_units(bank_with(tmp_path, "XS2d a2d trim2 b2d vss", "XT2d a2d trim2 b2d vss"))
