# Tests of the bias layout helpers

import gdstk
import pytest

from sacupmixer.bias_layout import (CELLS, GATES, LEFT_ROW, RIGHT_ROW, UPPER, bank_centres, check_bias, mirror,
                                    mirrored, resistor_ends, shapes, trunk_spans)
from sacupmixer.draw import LAYERS, Block, Device, centre, overlap
from sacupmixer.spice import instances


# mirror about the centre line
def test_mirror_reflects_about_the_centre_line():
    assert mirror((1.0, 2.0, 3.5, 4.0)) == (-3.5, 2.0, -1.0, 4.0)


def test_mirror_twice_returns_the_box():
    box = (-7.25, -1.0, 2.5, 3.0)
    assert mirror(mirror(box)) == box


@pytest.mark.parametrize("box", [(2.0, -3.0, 9.5, 1.0), (-9.5, 0.0, -2.0, 4.0), (-1.0, 0.0, 4.0, 2.0)])
def test_the_mirrored_reference_lands_on_the_mirror_box(box):
    cell = gdstk.Cell("half")
    cell.add(gdstk.rectangle(box[:2], box[2:]))
    (x0, y0), (x1, y1) = mirrored(cell).bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx(mirror(box), abs=1e-9)


# channel trunks
def test_trunks_stack_downward_with_their_spaces():
    spans, end = trunk_spans((("vss", 0.8), ("vb", 0.5)), 0.0)
    assert spans["vss"] == pytest.approx((-0.8, 0.0))
    assert spans["vb"] == pytest.approx((-1.7, -1.2))
    assert end == pytest.approx(-2.1)


@pytest.mark.parametrize("order", [(("wide", 1.0), ("narrow", 0.5)), (("narrow", 0.5), ("wide", 1.0))])
def test_unequal_trunks_keep_their_widths_in_either_order(order):
    spans, end = trunk_spans(order, 5.0)
    assert spans["wide"][1] - spans["wide"][0] == pytest.approx(1.0)
    assert spans["narrow"][1] - spans["narrow"][0] == pytest.approx(0.5)
    assert end == pytest.approx(5.0 - 1.5 - 0.8)
    first, second = (spans[net] for net, _ in order)
    assert second[1] == pytest.approx(first[0] - 0.4)


def test_a_net_twice_in_the_channel_fails():
    with pytest.raises(ValueError, match="twice"):
        trunk_spans((("vb", 0.5), ("en", 0.5), ("vb", 0.5)), 0.0)


@pytest.mark.parametrize("size", [0.0, -0.5])
def test_a_trunk_with_no_width_fails(size):
    with pytest.raises(ValueError, match="trunk"):
        trunk_spans((("vb", size),), 0.0)


# bank
def test_bank_columns_step_left_and_rows_step_up():
    centres = bank_centres(10.0, 5.0, 2, 3, (30.0, 20.0))
    assert len(centres) == 6
    assert centres[(0, 0)] == (10.0, 5.0)
    assert centres[(1, 2)] == (-20.0, 45.0)


def test_an_empty_bank_fails():
    with pytest.raises(ValueError, match="bank"):
        bank_centres(0.0, 0.0, 0, 4, (30.0, 30.0))


# schematic against the floorplan
@pytest.fixture
def models():
    return instances(CELLS / "bias.spice")


def test_the_bias_schematic_fits_the_floorplan(models):
    check_bias(models)


def test_a_unit_with_its_plates_swapped_fails(models):
    nodes, model, values = models["XCP3"]
    models["XCP3"] = (nodes[::-1], model, values)
    with pytest.raises(ValueError, match="XCP3"):
        check_bias(models)


def test_a_stacked_unit_of_the_wrong_kind_fails(models):
    nodes, _, values = models["XCN12"]
    models["XCN12"] = (nodes, "sky130_fd_pr__cap_mim_m3_1", values)
    with pytest.raises(ValueError, match="XCN12"):
        check_bias(models)


def test_unequal_gate_resistors_fail(models):
    nodes, model, values = models["XRGN"]
    models["XRGN"] = (nodes, model, {**values, "l": "1400"})
    with pytest.raises(ValueError, match="XRGN"):
        check_bias(models)


def test_a_missing_unit_fails(models):
    del models["XCN16"]
    with pytest.raises(ValueError, match="XCN16"):
        check_bias(models)


@pytest.mark.parametrize("name", ["XMLOW", "XRLOW"])
def test_a_missing_low_current_device_fails(models, name):
    del models[name]
    with pytest.raises(ValueError, match=name):
        check_bias(models)


@pytest.mark.parametrize("name", ["XMDL", "XMOP2", "XMON2"])
def test_a_missing_re_arm_device_fails(models, name):
    del models[name]
    with pytest.raises(ValueError, match=name):
        check_bias(models)


def test_every_row_terminal_has_a_trunk(models):
    channel = {net for net, _ in UPPER}
    for name in GATES + LEFT_ROW + RIGHT_ROW:
        nets = {"g" if net == "g_p" else net for net in models[name][0]}
        assert nets <= channel, f"{name}: {sorted(nets - channel)} have no trunk"


def test_an_instance_outside_the_floorplan_fails(models):
    models["XMEXTRA"] = models["XMEN"]
    with pytest.raises(ValueError, match="XMEXTRA"):
        check_bias(models)


# ends of a one-segment resistor
@pytest.mark.parametrize("mirror_y", [False, True])
def test_a_single_segment_brings_its_far_end_beside_the_resistor(mirror_y):
    cell = gdstk.Cell(f"strip_{mirror_y}")
    near, far = (-0.6, -9.5, 0.6, -7.5), (-0.6, 7.5, 0.6, 9.5)
    device = Device("strip", cell, (-1.5, -10.0, 1.5, 10.0))
    device.segments = [(near, far)]
    block = Block(f"top_{mirror_y}")
    placed = block.place(device, 20.0, 5.0, mirror_y)
    stack, end = resistor_ends(block, placed)
    assert end[2] < placed.box[0]
    assert overlap(stack, placed.map(near)) and not overlap(stack, placed.map(far))
    assert placed.map(far)[1] <= centre(end)[1] <= placed.map(far)[3]
    jogs = [box for box in shapes(block.cell, LAYERS["m2"]) if overlap(box, end)]
    assert jogs and any(overlap(jog, placed.map(far)) for jog in jogs)
