# Tests of the layout helpers

import gdstk
import pytest

from sacupmixer import draw
from sacupmixer.draw import (Block, Device, chain_along, channel, cut_grid, drop, even_split, extraction_values, line,
                             moved, parameter, solve)
from sacupmixer.layout import CELLS, QUAD_ROWS, check_bank
from sacupmixer.spice import instances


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
            assert round(value / draw.GRID, 6) == round(value / draw.GRID)
    xs = sorted({cut[0] for cut in cuts})
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 0.15 + 0.17 - 1e-9


def test_a_region_smaller_than_a_cut_fails():
    with pytest.raises(ValueError, match="too small"):
        cut_grid((0.0, 0.0, 0.1, 1.0), 0.15, 0.17)


@pytest.mark.parametrize("sign", [1, -1])
def test_channel_trunks_stack_away_from_the_start(sign):
    block = Block("channel_test")
    trunks, edge = channel(block, (("first", 0.5), ("second", 0.8)), 1.0, sign, 0.0, 10.0)
    spans = [(trunks[net][1], trunks[net][3]) for net in ("first", "second")]
    expected = [(1.0, 1.5), (1.9, 2.7)] if sign > 0 else [(0.5, 1.0), (-0.7, 0.1)]
    assert spans == [pytest.approx(span) for span in expected]
    assert edge == pytest.approx(1.0 + sign * (0.5 + 0.8 + 2 * draw.CHANNEL_SPACE))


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
    values = extraction_values(draw.kit_root() / draw.MAGIC_TECH)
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


def test_a_garbled_instance_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("* garbled\n.subckt garbled a\nXM1 sky130_fd_pr__nfet_01v8\n.ends garbled\n")
    with pytest.raises(ValueError, match="unparsed instance"):
        instances(path)


def test_continued_cards_are_joined(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt cell a b\nXR1 a b vss\n+ sky130_fd_pr__res_high_po w=0.35 l=5\n.ends cell\n")
    assert instances(path)["XR1"] == (["a", "b", "vss"], "sky130_fd_pr__res_high_po", {"w": "0.35", "l": "5"})


# placement
@pytest.mark.parametrize("mirror, flip, expected", [
    (False, False, (11.0, 22.0, 13.0, 25.0)),
    (True, False, (11.0, 15.0, 13.0, 18.0)),
    (False, True, (7.0, 22.0, 9.0, 25.0)),
    (True, True, (7.0, 15.0, 9.0, 18.0)),
])
def test_placed_boxes_follow_the_reference(mirror, flip, expected):
    cell = gdstk.Cell(f"box_{mirror}_{flip}")
    cell.add(gdstk.rectangle((1.0, 2.0), (3.0, 5.0)))
    block = Block(f"top_{mirror}_{flip}")
    placed = block.place(Device("box", cell, (1.0, 2.0, 3.0, 5.0)), 10.0, 20.0, mirror, flip)
    assert placed.box == pytest.approx(expected)
    (x0, y0), (x1, y1) = block.cell.references[0].bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx(expected)


def test_flipping_twice_returns_the_box():
    box = (-2.5, 1.0, 4.0, 3.5)
    assert moved(0, 0, False, moved(0, 0, False, box, True), True) == box


def test_flipped_strips_read_left_to_right():
    cell = gdstk.Cell("strips")
    device = Device("strips", cell, (0.0, 0.0, 5.0, 2.0), strips=[(0.0, 0.0, 0.5, 2.0), (2.0, 0.0, 2.5, 2.0),
                                                                  (4.5, 0.0, 5.0, 2.0)])
    placed = Block("strips_top").place(device, 0.0, 0.0, flip=True)
    assert [box[0] for box in placed.strips] == [-5.0, -2.5, -0.5]


# quad floorplan
@pytest.mark.parametrize("row", [0, 1])
def test_each_row_centres_both_devices_and_mirrors_into_itself(row):
    drains = {name: nodes[0] for name, (nodes, _, _) in instances(CELLS / "quad.spice").items()}
    names = QUAD_ROWS[row]
    for name in set(names):
        positions = [index for index, other in enumerate(names) if other == name]
        assert sum(positions) / len(positions) == pytest.approx((len(names) - 1) / 2)
    for name, mirrored in zip(names, reversed(names)):
        assert {drains[name], drains[mirrored]} == {"d_p", "d_n"}


def test_every_column_shares_its_drain_and_splits_its_gates():
    nodes = {name: nodes for name, (nodes, _, _) in instances(CELLS / "quad.spice").items()}
    for upper, lower in zip(*QUAD_ROWS):
        assert nodes[upper][0] == nodes[lower][0]
        assert nodes[upper][1] != nodes[lower][1]
        assert {nodes[upper][2], nodes[lower][2]} == {"cs_a", "cs_b"}


# trim bank schematic
def bank_with(tmp_path, old, new):
    text = (CELLS / "trim_bank.spice").read_text()
    assert old in text
    path = tmp_path / "trim_bank.spice"
    path.write_text(text.replace(old, new))
    return instances(path)


def test_the_project_bank_fits_the_floorplan():
    check_bank(instances(CELLS / "trim_bank.spice"))


@pytest.mark.parametrize("old, new", [
    ("XC1bN out_n b1b", "XC1bN b1b out_n"),
    ("XC2cP out_p a2c", "XC2cP a2c out_p"),
    ("XC0aN out_n b0a", "XC0aN out_p b0a"),
])
def test_a_capacitor_with_the_wrong_plates_fails(tmp_path, old, new):
    with pytest.raises(ValueError, match="top plate"):
        check_bank(bank_with(tmp_path, old, new))


def test_a_fixed_capacitor_fails(tmp_path):
    fixed = "XCF1 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n"
    with pytest.raises(ValueError, match="XCF1"):
        check_bank(bank_with(tmp_path, "* Bias levels", fixed + "* Bias levels"))


def test_a_unit_of_another_size_fails(tmp_path):
    with pytest.raises(ValueError, match="XRB2D is not sized"):
        check_bank(bank_with(tmp_path, "XRB2d b2d level2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}",
                             "XRB2d b2d level2 vss sky130_fd_pr__res_high_po w=0.35 l=40"))


def test_a_resistor_on_another_level_fails(tmp_path):
    with pytest.raises(ValueError, match="not to level1"):
        check_bank(bank_with(tmp_path, "XRA1b a1b level1 vss", "XRA1b a1b level2 vss"))


@pytest.mark.parametrize("old, new", [("XS2d a2d trim2 b2d vss", "XT2d a2d trim2 b2d vss"),
                                      ("XMLE foot en vss vss", "XMLF foot en vss vss")])
def test_a_missing_instance_fails(tmp_path, old, new):
    with pytest.raises(ValueError, match="floorplan"):
        check_bank(bank_with(tmp_path, old, new))
