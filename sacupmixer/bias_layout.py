# Bias block layout

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import gdstk

from sacupmixer.draw import (GRID, LAYERS, PICTURE_LAYERS, RESISTOR_CELLS, STACK, TRACK, TRACK_PITCH, Block, Device,
                             boxes, centre, draw_picture, generate, height, log, mim, mos, overlap, parameter, rect,
                             ring_body, series, terminals, width, wire_mos, write_gds)
from sacupmixer.spice import instances, size_values

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
GDS = ROOT / "build" / "bias" / "bias.gds"
DEVICES = GDS.parent / "devices"
PICTURE = ROOT / "doc" / "bias_layout.png"
CAP2M = (97, 44)

# Coupling bank, one half of the block: 2 columns of 4 stacked units
# The pitch keeps 1.2 um between plates that hold a MIM, and the island that joins a unit's outer plates
# keeps 1.4 um from both capacitors, above Magic's 1.34 um from a MIM to metal of another net.
BANK_COLUMNS = 2
BANK_ROWS = 4
UNIT_PITCH = (29.8, 29.5)
PLATE_CLEAR = 1.4
ISLAND = 1.6
BRIDGE = 2.0
BANK_BOTTOM = 2.0
BANK_CLEAR = 1.0
CENTRE_GAP = 4.0

# Resistors as equal segments in series, an even count so both ends land at one side
# R_ref and R_low stay one segment each, because the kit's model gives every segment a head of about 220 ohm
# at 1.41 um, which would move the bias away from their fits.
SEGMENTS = {"XRGP": 20, "XRDL": 20, "XRR": 1, "XRLOW": 1}

# Row, channels and passives
DEVICE_GAP = 1.4
ROW_CLEAR = 2.0
CHANNEL_GAP = 0.8
CHANNEL_SPACE = 0.4
CHANNEL_JOIN = 1.0
UPPER = (("vss", 0.8), ("vdd", 0.8), ("g", 0.5), ("vb", 0.5), ("pulse", 0.5), ("pulse_b", 0.5), ("en", 0.5),
         ("en_b", 0.5), ("rtop", 0.5), ("rmid", 0.5), ("lp", 0.5), ("rs", 0.5), ("en_late", 0.5), ("late_b", 0.5),
         ("nand_mid", 0.5), ("off", 0.5), ("nor_mid", 0.5))
LOWER = (("vb", 0.5), ("rtop", 0.5), ("rmid", 0.5), ("en", 0.5), ("en_late", 0.5), ("vss", 0.8))
LOWER_GAP = 2.0
HALF_NETS = ("g", "vb", "pulse", "pulse_b", "vss", "vdd")
RISE = 0.6

# Devices of each place, the row groups from the centre outward
GATES = ("XMBPN", "XMBPP")
MIRRORED = {"XMBPN": "XMBNN", "XMBPP": "XMBNP", "XRGP": "XRGN"}
LEFT_ROW = ("XMRS", "XMRB", "XMRA", "XMPD", "XMR", "XMLOW", "XMEP", "XMEN")
RIGHT_ROW = ("XMDL", "XMLN", "XMLP", "XMAN1", "XMAN2", "XMAP1", "XMAP2", "XMPN", "XMPP", "XMON2", "XMON1", "XMOP1",
             "XMOP2")
PASSIVES = ("XRR", "XRLOW", "XCD", "XRDL", "XCDL1", "XCDL2")


# Geometry helpers
def mirror(box):
    """A box reflected about the block's centre line, x = 0."""
    return rect(-box[2], box[1], -box[0], box[3])


def mirrored(cell):
    """A reference that places a cell as its mirror image about x = 0."""
    return gdstk.Reference(cell, (0, 0), rotation=math.pi, x_reflection=True)


def trunk_spans(order, start):
    """y spans of channel trunks stacked downward from start, and the far edge of the last space."""
    spans, y = {}, start
    for net, size in order:
        if net in spans:
            raise ValueError(f"net {net} appears twice in the channel")
        if not size > 0:
            raise ValueError(f"trunk {net} of {size} um")
        spans[net] = (round(y - size, 4), round(y, 4))
        y -= size + CHANNEL_SPACE
    return spans, round(y, 4)


def bank_centres(right, bottom, columns, rows, pitch):
    """Unit centres of a bank whose rightmost column is at x = right and lowest row at y = bottom."""
    if columns < 1 or rows < 1:
        raise ValueError(f"a bank of {columns} x {rows} units")
    return {(column, row): (round(right - column * pitch[0], 4), round(bottom + row * pitch[1], 4))
            for column in range(columns) for row in range(rows)}


def shapes(cell, key):
    return [rect(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.polygons
            if (p.layer, p.datatype) == key]


# Schematic checks
def check_bias(models):
    """The bias schematic against the floorplan: its two banks, their plates and the mirrored pairs."""
    for side, gate, bb in (("P", "g_p", "bb_p"), ("N", "g_n", "bb_n")):
        for index in range(1, 17):
            name = f"XC{side}{index}"
            if name not in models:
                raise ValueError(f"bias: no {name}")
            nodes, model, values = models[name]
            kind = "sky130_fd_pr__cap_mim_m3_1" if index <= 8 else "sky130_fd_pr__cap_mim_m3_2"
            plates = [gate, bb] if index <= 8 else [bb, gate]
            if model != kind or nodes != plates:
                raise ValueError(f"bias: {name} is {model} on {nodes}, the stacked bank needs {kind} on {plates}")
            if models[name][2] != models["XCP1"][2]:
                raise ValueError(f"bias: {name} is not sized as XCP1")
    for first, second in MIRRORED.items():
        if models[first][1:] != models[second][1:]:
            raise ValueError(f"bias: {second} is not drawn as the mirror of {first}, and they differ")
    names = set(GATES + LEFT_ROW + RIGHT_ROW + PASSIVES + tuple(MIRRORED.values())) | {"XRGP"}
    names |= {f"XC{side}{index}" for side in "PN" for index in range(1, 17)}
    if set(models) != names:
        raise ValueError(f"bias: instances {sorted(set(models) ^ names)} are not in the floorplan")


# Devices
@dataclass
class Unit:
    cell: gdstk.Cell
    box: tuple
    plate: tuple
    top: tuple
    island: tuple


def transistor(name, instance, sizes):
    total = parameter(instance, "w", sizes)
    fingers = int(parameter(instance, "nf", sizes, 1))
    return mos(f"bias_{name.lower()}", instance[1], total / fingers, parameter(instance, "l", sizes), fingers,
               guard=True, folder=DEVICES)


def resistor(name, instance, sizes):
    """A res_high_po in SEGMENTS[name] equal segments side by side, for series to join."""
    strip = parameter(instance, "w", sizes)
    count = SEGMENTS[name]
    segment = parameter(instance, "l", sizes) / count
    key = next((value for value in RESISTOR_CELLS if abs(value - strip) < 1e-6), None)
    if key is None or (count > 1 and count % 2) or abs(segment / GRID - round(segment / GRID)) > 1e-6:
        raise ValueError(f"{name}: {strip} um strips in {count} segments of {segment:g} um cannot be drawn")
    model = f"sky130_fd_pr__res_high_po_{RESISTOR_CELLS[key]}"
    cell = generate(f"bias_{name.lower()}", model,
                    {"w": strip, "l": segment, "nx": count, "guard": 1, "viagl": 100, "viagr": 100}, DEVICES)
    device = Device(name, cell, rect(*cell.bounding_box()[0], *cell.bounding_box()[1]))
    pads = [box for box in boxes(cell, "m1") if height(box) < height(device.box) / 4]
    device.top_pads = sorted(box for box in pads if box[1] > 0)
    device.bottom_pads = sorted(box for box in pads if box[3] < 0)
    if len(device.top_pads) != count or len(device.bottom_pads) != count:
        raise RuntimeError(f"{name}: {len(device.top_pads)} and {len(device.bottom_pads)} pads for {count} segments")
    device.segments = list(zip(device.bottom_pads, device.top_pads))
    log(f"{name}: {strip:g} um strip in {count} x {segment:g} um, {width(device.box):.1f} x "
        f"{height(device.box):.1f} um")
    return device


def coupling_unit(lower, upper_instance):
    """An m3_2 capacitor on an m3_1, centred on each other, with both outer plates joined below them."""
    upper = generate("bias_mim2", upper_instance[1], {"w": parameter(upper_instance, "w", {}),
                                                      "l": parameter(upper_instance, "l", {})}, DEVICES)
    cap2m = shapes(upper, CAP2M)
    if len(cap2m) != 1:
        raise RuntimeError(f"bias_mim2: {len(cap2m)} cap2m shapes")
    cap2m = cap2m[0]
    if abs(width(cap2m) - width(lower.capm)) > 1e-6 or abs(height(cap2m) - height(lower.capm)) > 1e-6:
        raise RuntimeError(f"bias: the stacked capacitors differ, capm {lower.capm} and cap2m {cap2m}")
    block = Block("bias_coupling")

    # drop each generator's bottom-plate contact, which the plate stacked above would short
    top_plate = max(boxes(upper, "m5"), key=lambda b: width(b) * height(b))
    keep = ((lower.cell, LAYERS["m4"], lower.top_plate, LAYERS["via3"], lower.capm),
            (upper, LAYERS["m5"], top_plate, LAYERS["via4"], cap2m))
    for cell, metal, plate, cut, inside in keep:
        offset = centre(inside)
        for polygon in cell.polygons:
            key, box = (polygon.layer, polygon.datatype), rect(*polygon.bounding_box()[0], *polygon.bounding_box()[1])
            if (key == metal and box != plate) or (key == cut and overlap(box, inside) != box):
                continue
            block.cell.add(polygon.copy().translate(-offset[0], -offset[1]))

    # join the m3 and m5 plates through an island clear of both capacitors
    half = height(lower.capm) / 2
    island = rect(-ISLAND / 2, -half - PLATE_CLEAR - ISLAND, ISLAND / 2, -half - PLATE_CLEAR)
    block.stack(island, "m3", "m5")
    block.box("m3", (island[0], island[1], island[2], -half + 0.5))
    block.box("m5", (island[0], island[1], island[2], -half + 0.5))
    x, y = centre(cap2m)
    plate = max(boxes(upper, "m4"), key=lambda b: width(b) * height(b))
    plate = rect(plate[0] - x, plate[1] - y, plate[2] - x, plate[3] - y)
    top = rect(top_plate[0] - x, top_plate[1] - y, top_plate[2] - x, top_plate[3] - y)
    box = rect(*block.cell.bounding_box()[0], *block.cell.bounding_box()[1])
    return Unit(block.cell, box, plate, top, island)


def resistor_ends(block, placed):
    """m3 terminals of a resistor: both at its local bottom, or for one segment the far one beside its left side."""
    device = placed.device
    if len(device.segments) > 1:
        return series(block, placed)
    near, far = device.segments[0]
    x = centre(near)[0]
    stack = placed.map(rect(x - STACK[0] / 2, near[1], x + STACK[0] / 2, near[1] + STACK[1]))
    block.stack(stack, "m1", "m3")
    landing = placed.map(rect(x - STACK[0] / 2, far[3] - STACK[1], x + STACK[0] / 2, far[3]))
    block.stack(landing, "m1", "m2")
    side = placed.box[0] - 0.6
    jog = block.box("m2", (side - TRACK / 2, landing[1], landing[2], landing[3]))
    end = block.box("m3", (side - TRACK / 2, jog[1], side + TRACK / 2, jog[3]))
    block.cuts("m2", jog, end)
    return stack, end


def rise(block, terminal, layer, trunk, x):
    """A vertical m3 or m4 track from a terminal to its trunk at x, with the cuts onto the trunk's m2."""
    half = (TRACK if layer == "m3" else RISE) / 2
    track = block.box(layer, (x - half, min(terminal[1], trunk[1]), x + half, max(terminal[3], trunk[3])))
    if layer == "m3":
        block.cuts("m2", trunk, track)
    else:
        patch = block.box("m3", (x - half, trunk[1], x + half, trunk[3]))
        block.cuts("m3", patch, track)
        block.cuts("m2", trunk, patch)
    return track


# Rows
def place_row(block, devices, models, names, edge, sign, trunks, rename=None):
    """Guarded devices in a row with their tops at y = 0, from edge outward (sign -1: leftward)."""
    for name in names:
        device = devices[name]
        x = edge + sign * width(device.box) / 2
        placed = block.place(device, x - centre(device.box)[0], -device.box[3])
        nets = {role: (rename or {}).get(net, net) for role, net in terminals(models[name]).items()}
        cx = centre(placed.box)[0]
        step = max(TRACK_PITCH, width(placed.box) / 4)
        wire_mos(block, placed, nets, {"gate": cx, "source": cx - step, "drain": cx + step}, trunks)
        edge = (placed.box[0] if sign < 0 else placed.box[2]) + sign * DEVICE_GAP


# Halves
@dataclass
class Half:
    cell: gdstk.Cell
    box: tuple
    gate: tuple
    plate: tuple
    trunk_left: float


def draw_half(devices, unit, models, spans):
    """Bank, gate resistor and bypass gate of the bb_p side, which the block repeats mirrored for bb_n."""
    block = Block("bias_half")

    # place the resistor beside the centre line, its foot level with the lowest plate
    res = devices["XRGP"]
    plate_bottom = BANK_BOTTOM - unit.box[1] + unit.plate[1]
    placed_res = block.place(res, -CENTRE_GAP / 2 - res.box[2], plate_bottom - res.box[1])
    res_box = placed_res.box
    gate_stack, vb_stack = series(block, placed_res)

    # place the bank beyond it
    right = res_box[0] - BANK_CLEAR - unit.box[2]
    centres = bank_centres(right, BANK_BOTTOM - unit.box[1], BANK_COLUMNS, BANK_ROWS, UNIT_PITCH)
    for x, y in centres.values():
        block.cell.add(gdstk.Reference(unit.cell, (x, y)))

    # join the gate plates on m4 and the bb plates on m5
    for (column, row), (x, y) in centres.items():
        if column + 1 < BANK_COLUMNS:
            left = x - UNIT_PITCH[0]
            block.box("m4", (left + unit.plate[2] - 0.5, y - BRIDGE / 2, x + unit.plate[0] + 0.5, y + BRIDGE / 2))
            block.box("m5", (left + unit.top[2] - 0.5, y - BRIDGE / 2, x + unit.top[0] + 0.5, y + BRIDGE / 2))
        if row + 1 < BANK_ROWS:
            above = y + UNIT_PITCH[1]
            block.box("m4", (x + unit.plate[0], y + unit.plate[3] - 0.5, x + unit.plate[0] + BRIDGE / 2,
                             above + unit.plate[1] + 0.5))
            block.box("m5", (x + unit.island[0], y + unit.top[3] - 0.5, x + unit.island[2],
                             above + unit.island[1] + 0.5))

    # take the lowest right plate to the resistor's gate end
    x, y = centres[(0, 0)]
    strap = block.box("m4", (x + unit.plate[2] - 0.5, gate_stack[1], gate_stack[2], gate_stack[3]))
    block.cuts("m3", gate_stack, strap)

    # lay the half's share of the channel
    trunks = {net: block.box("m2", (res_box[0] - 1.0, spans[net][0], res_box[2], spans[net][1]))
              for net in HALF_NETS}

    # place the bypass gate under the resistor, NMOS then PMOS
    total = sum(width(devices[name].box) for name in GATES) + DEVICE_GAP
    place_row(block, devices, models, GATES, centre(res_box)[0] - total / 2, 1, trunks, {"g_p": "g"})

    # run the resistor's ends and body down to the channel
    rise(block, gate_stack, "m3", trunks["g"], centre(gate_stack)[0])
    rise(block, vb_stack, "m3", trunks["vb"], centre(vb_stack)[0])
    ring_body(block, placed_res, trunks["vss"])

    # mark the outer top plate for bb's label
    x, y = centres[(BANK_COLUMNS - 1, BANK_ROWS - 1)]
    plate = rect(unit.top[0] + x, unit.top[1] + y, unit.top[2] + x, unit.top[3] + y)
    box = rect(*block.cell.bounding_box()[0], *block.cell.bounding_box()[1])
    return Half(block.cell, box, strap, plate, res_box[0] - 1.0)


# Block
@dataclass
class Bias:
    block: Block
    box: tuple


def draw_bias(sizes, models):
    check_bias(models)
    block = Block("bias")

    # generate the devices
    devices = {name: transistor(name, models[name], sizes) for name in GATES + LEFT_ROW + RIGHT_ROW}
    devices.update({name: resistor(name, models[name], sizes) for name in ("XRGP", "XRDL", "XRR", "XRLOW")})
    capacitor = mim("bias_mim", models["XCD"], sizes, DEVICES)
    if [models[name][1:] for name in ("XCD", "XCDL1", "XCDL2")] != [models["XCP1"][1:]] * 3:
        raise ValueError("bias: XCD, XCDL1 and XCDL2 are not the bank's m3_1 unit")
    unit = coupling_unit(capacitor, models["XCP9"])
    log(f"coupling unit: {width(unit.box):.1f} x {height(unit.box):.1f} um, {BANK_COLUMNS} x {BANK_ROWS} a side")

    # set the channels under the row
    row_bottom = -max(height(device.box) for name, device in devices.items() if name.startswith("XM"))
    upper, upper_end = trunk_spans(UPPER, row_bottom - CHANNEL_GAP)
    lower, lower_end = trunk_spans(LOWER, upper_end - CHANNEL_JOIN)

    # place both halves, bb_n's as the mirror image of bb_p's
    half = draw_half(devices, unit, models, upper)
    block.cell.add(gdstk.Reference(half.cell, (0, 0)))
    block.cell.add(mirrored(half.cell))
    left = half.box[0]
    trunks = {net: block.box("m2", (left, y0, -left, y1)) for net, (y0, y1) in upper.items() if net != "g"}

    # place the logic under the banks, the replica nearest the centre
    place_row(block, devices, models, LEFT_ROW, half.trunk_left - ROW_CLEAR, -1, trunks)
    place_row(block, devices, models, RIGHT_ROW, -half.trunk_left + ROW_CLEAR, 1, trunks)

    # join the lower channel to the upper one at the left end
    joins = left + 0.5
    lower_trunks = {}
    for index, (net, _) in enumerate(LOWER):
        x = joins + index * CHANNEL_JOIN
        lower_trunks[net] = block.box("m2", (left, lower[net][0], -left, lower[net][1]))
        track = block.box("m3", (x - TRACK / 2, lower[net][0], x + TRACK / 2, upper[net][1]))
        block.cuts("m2", trunks[net], track)
        block.cuts("m2", lower_trunks[net], track)

    # place the passives below, resistors turned so their ends face the channel
    top = lower_end - LOWER_GAP
    edge = joins + len(LOWER) * CHANNEL_JOIN + ROW_CLEAR
    for name in PASSIVES:
        nets = models[name][0]
        if name.startswith("XR"):
            device = devices[name]
            placed = block.place(device, edge - device.box[0], top + device.box[1], mirror=True)
            for stack, net in zip(resistor_ends(block, placed), nets[:2]):
                rise(block, stack, "m3", lower_trunks[net], centre(stack)[0])
            ring_body(block, placed, lower_trunks["vss"])
        else:
            placed = block.place(capacitor, edge - capacitor.box[0], top - capacitor.box[3])
            plate, top_plate = placed.map(capacitor.plate), placed.map(capacitor.top_plate)
            rise(block, top_plate, "m4", lower_trunks[nets[0]], centre(top_plate)[0])
            rise(block, plate, "m3", lower_trunks[nets[1]], plate[2] - 1.0)
        edge = placed.box[2] + ROW_CLEAR

    # label the ports
    labels = [("vdd", "m2", trunks["vdd"]), ("vss", "m2", trunks["vss"]), ("en", "m2", trunks["en"]),
              ("lp", "m2", trunks["lp"]),
              ("g_p", "m4", half.gate), ("g_n", "m4", mirror(half.gate)),
              ("bb_p", "m5", half.plate), ("bb_n", "m5", mirror(half.plate))]
    for text, layer, box in labels:
        block.label(text, layer, box)
    box = rect(*block.cell.bounding_box()[0], *block.cell.bounding_box()[1])
    return Bias(block, box)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the bias block")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--picture", type=Path, default=PICTURE)
    parser.add_argument("--cells", type=Path, default=CELLS, help="folder of bias.spice and sizes.spice")
    arguments = parser.parse_args(argv)
    start = time.time()
    sizes = size_values(arguments.cells / "sizes.spice")
    bias = draw_bias(sizes, instances(arguments.cells / "bias.spice"))
    write_gds(bias.block, arguments.gds)
    log(f"bias: {width(bias.box):.1f} x {height(bias.box):.1f} um, written to {arguments.gds}")
    draw_picture(bias, arguments.picture, "sacupmixer bias block",
                 "sacupmixer/bias_layout.py (make bias) from build/bias/bias.gds")
    log(f"picture written to {arguments.picture} ({arguments.picture.stat().st_size / 1000:.0f} kB)")
    log(f"layout drawn in {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
