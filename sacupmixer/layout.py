# Core layout

import argparse
import json
import re
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import gdstk

from sacupmixer.draw import (BAR_EXTRA, CHANNEL_SPACE, JOG, MAGIC_TECH, STRAP_INSET, STRAP_SPLIT, TAP_WIDTH, TRACK,
                             TRACK_PITCH, TRACK_SPACE, Block, boxes, centre, chain_along, channel, draw_picture, drop,
                             even_split, extraction_values, gate_bar, grow, guarded, height, kit_root, line, log, mim,
                             moved, mos, overlap, parameter, rect, resistor, ring_body, ring_tab, rise, series, snap,
                             strap, terminals, union, width, wire_mos, write_gds)
from sacupmixer.spice import instances, size_values

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
GDS = ROOT / "build" / "core" / "core.gds"
DEVICES = GDS.parent / "devices"
PICTURE = ROOT / "doc" / "core_layout.png"

# Quad
QUAD_DEVICES = ("XM1", "XM2", "XM3", "XM4")
QUAD_UNITS, QUAD_FINGER_MAX = 4, 4.0
# Pair B above pair A, drains facing the middle. Each row reads M1 M2 M2 M1 M2 M1 M1 M2 in its own pair, so both
# devices of a pair have their centroid at the centre and the row mirrors into itself with d_p and d_n exchanged.
# Both units of a column share one drain net.
QUAD_ROWS = (("XM4", "XM3", "XM3", "XM4", "XM3", "XM4", "XM4", "XM3"),
             ("XM1", "XM2", "XM2", "XM1", "XM2", "XM1", "XM1", "XM2"))
GATES = ("g_p", "g_n")
QUAD_DIFF_GAP, QUAD_MIN_PITCH = 0.6, 5.6
TRUNK, TRUNK_SPACE = 0.8, 0.3
MIDDLE = 3 * TRUNK_SPACE + 2 * TRUNK
SOURCE_SHARE, STRAP_GAP, ISLAND, RAIL_BAND = 0.45, 0.3, 0.4, 1.2
JOG_OFFSET = 1.2
RING_GAP, RISER, RISER_GAP = 1.0, 0.8, 0.5
DRAIN_RISER, DRAIN_TRACK, DRAIN_GAP = 1.6, 1.4, 1.4
TWIST_LINK, TWIST_SPACE, TWIST_HALF = 1.0, 0.5, 4.4

# Cascodes, spines and routes
CASCODES = ("XK1", "XK2")
CASCODE_GAP, PLATE_INSET = 1.0, 0.15
SPINES = ("vss", "vdd", "en")
SPINE, SPINE_SPACE = 0.8, 0.6
ROUTE, ARM = 2.0, 0.6

# LO chain
CHAIN_SWITCH, CHAIN_SEGMENTS = "XMSN", 4
# Devices in the gaps between the switch segments, from the left
CHAIN_GAPS = (("XMEN", "XMEP", "XMDA", "XMDB"), ("XMDD", "XMSP"), ("XMDC",))
CHAIN_CS = ("XMSN", "XMSP")
CHANNEL = (("vss", 2.0), ("vdd", 1.5), ("drive", 0.6), ("en_b", 0.6), ("stack", 0.6), ("lo", 0.6), ("en", 0.6))
CHAIN_GAP, CHANNEL_GAP, DEVICE_GAP = 0.7, 0.8, 1.4
SWITCH_SHARE, PATCH_WIDEN = 0.7, 1.0

# Trim bank
BANK_COLUMNS = ("2A", "1A", "2B", "0A", "2C", "1B", "2D")
BANK_CHANNEL = (("vss", 0.8), ("trim0", 0.5), ("trim1", 0.5), ("trim2", 0.5), ("level0", 0.5), ("level1", 0.5),
                ("level2", 0.5))
# The divider and the selectors reach a channel of their own from below, joined to the bank's between its columns,
# so that no track from below meets one from above.
SERVICE_CHANNEL = (("foot", 0.5), ("low", 0.5), ("mid", 0.5), *BANK_CHANNEL[1:])
JOIN_OFFSET = 4.4
SERVICE = ("XRL1", "XRL2", "XRL3", "XMLE", "XMI0N", "XMI0P", "XMI1N", "XMI1P", "XMI2N", "XMI2P")
# The divider's two long strips take segments of up to 10 um, so that each fits the corner above a cascode
SEGMENT_LONGEST = {"XRL1": 10.0, "XRL2": 10.0}
PLATE_GAP, COLUMN_GAP, NODE_OFFSET = 0.4, 1.3, 1.4
ROW_GAP, MIM_GAP = 0.8, 0.6
STRIP, STRIP_GAP, TAB = 2.0, 1.6, 2.0

# Resistance
FINGER_STEPS = 10
QUAD_GM, RG_GM_MAX = 22e-3, 0.2
RAIL_MAX = 0.3


def shape_of(models, names, sizes):
    shapes = {(models[name][1], parameter(models[name], "w", sizes), parameter(models[name], "l", sizes),
               parameter(models[name], "nf", sizes, 1)) for name in names}
    if len(shapes) != 1:
        raise ValueError(f"quad: {', '.join(names)} differ: {sorted(shapes)}")
    return shapes.pop()


# Quad
def draw_quad(block, sizes, models, cascode):
    model, total, length, fingers = shape_of(models, QUAD_DEVICES, sizes)
    unit_fingers = even_split(int(fingers), QUAD_UNITS, "quad")
    finger = total / fingers
    if finger > QUAD_FINGER_MAX:
        raise ValueError(f"quad: {finger:g} um fingers are wider than the {QUAD_FINGER_MAX:g} um that r_g allows")
    log(f"quad: {model} units of {unit_fingers} x {finger:g}/{length:g} um, {QUAD_UNITS} a device, dummies of 2")
    unit = mos("quad_unit", model, finger, length, unit_fingers, False, DEVICES)
    dummy = mos("quad_dummy", model, finger, length, 2, False, DEVICES)

    # place pair B as drawn above and pair A mirrored below, each row under one implant
    pitch = max(width(unit.diff) + QUAD_DIFF_GAP, QUAD_MIN_PITCH)
    xs = [snap((index - 3.5) * pitch) for index in range(len(QUAD_ROWS[0]))]
    pad_top = max(box[3] for box in unit.top_pads)
    row_y = pad_top + BAR_EXTRA + MIDDLE / 2
    dummy_x = xs[-1] + width(unit.diff) / 2 + QUAD_DIFF_GAP + width(dummy.diff) / 2
    units, rows = [], ([], [])
    for row, names in enumerate(QUAD_ROWS):
        y, mirror = (row_y, False) if row == 0 else (-row_y, True)
        for x, name in zip(xs, names):
            units.append((block.place(unit, x, y, mirror), name, row, models[name][0]))
            rows[row].append(units[-1][0])
        rows[row].extend(block.place(dummy, x, y, mirror) for x in (-dummy_x, dummy_x))
        for layer in ("nsdm", "lvtn"):
            block.box(layer, union(placed.map(box) for placed in rows[row] for box in boxes(placed.device.cell, layer)))
    span = union(placed.diff for row in rows for placed in row)

    # strap the drains on the inner side, and give each source strip an island on the outer side
    half = height(unit.diff) / 2
    sources, drains, rails = {}, {}, {}
    for placed, name, row, nodes in units:
        sign = 1 if row == 0 else -1
        source = sorted(placed.y + sign * value for value in (half - STRAP_INSET - RAIL_BAND, half - STRAP_INSET))
        drain = sorted(placed.y + sign * value for value in (-half + STRAP_INSET, -SOURCE_SHARE * half - STRAP_GAP))
        sources.setdefault(nodes[2], {})[placed.x] = strap(block, placed, 0, *source, island=ISLAND)
        drains[(row, placed.x)] = strap(block, placed, 1, *drain)[0]

    # join each row's source islands on an m3 rail
    for net, found in sources.items():
        rail = block.box("m3", union(box for islands, _ in found.values() for box in islands))
        rails[net] = SimpleNamespace(box=rail, units={x: (via1, sum(block.cuts("m2", box, rail) for box in islands))
                                                      for x, (islands, via1) in found.items()})

    # run gate trunks in the middle and outside both rows, g_p from a riser on the left and g_n on the right
    bars = {(row, placed.x, side): gate_bar(block, placed, side, BAR_EXTRA)
            for row, placed_row in enumerate(rows) for placed in placed_row for side in ("upper", "lower")}
    reach = row_y + pad_top + BAR_EXTRA
    ring_half = reach + 2 * TRUNK_SPACE + 2 * TRUNK + RING_GAP
    ring = grow(rect(span[0] - RING_GAP, -ring_half, span[2] + RING_GAP, ring_half), TAP_WIDTH)
    riser_x = {"g_p": (ring[0] - RISER_GAP - RISER, ring[0] - RISER_GAP),
               "g_n": (ring[2] + RISER_GAP, ring[2] + RISER_GAP + RISER)}
    trunks = {net: [] for net in GATES}
    for edge, sign in ((MIDDLE / 2, -1), (reach, 1), (-reach, -1)):
        for index, net in enumerate(GATES):
            y0 = edge + sign * (TRUNK_SPACE + index * (TRUNK + TRUNK_SPACE))
            x0, x1 = (riser_x[net][0], span[2]) if net == "g_p" else (span[0], riser_x[net][1])
            trunks[net].append(block.box("m2", (x0, min(y0, y0 + sign * TRUNK), x1, max(y0, y0 + sign * TRUNK))))
    gates = {net: block.box("m3", (riser_x[net][0], union(trunks[net])[1], riser_x[net][1], union(trunks[net])[3]))
             for net in GATES}
    gate_vias = {trunk: block.cuts("m2", trunk, gates[net]) for net in GATES for trunk in trunks[net]}

    # jog each bar to the nearest trunk of its net, the two rows at opposite offsets
    jogs = []
    for placed, name, row, nodes in units:
        for side in ("upper", "lower"):
            bar = bars[(row, placed.x, side)]
            trunk = min(trunks[nodes[1]], key=lambda box: abs(centre(box)[1] - centre(bar)[1]))
            offset = -JOG_OFFSET if row == 0 else JOG_OFFSET
            x = placed.x + offset
            jog = block.box("m1", (x - JOG / 2, min(trunk[1], bar[1]), x + JOG / 2, max(trunk[3], bar[3])))
            jogs.append({"device": name, "x": x, "side": side, "trunk": trunk,
                         "via1": block.cuts("m1", overlap(jog, trunk), trunk)})

    # tie the dummies to vss through the ring
    block.ring(grow(ring, -TAP_WIDTH))
    for row, placed_row in enumerate(rows):
        for placed in placed_row[-2:]:
            plate = rect(placed.strips[0][0] - 0.16, placed.diff[1] + STRAP_INSET, placed.strips[-1][2] + 0.16,
                         placed.diff[3] - STRAP_INSET)
            for parity in (0, 1):
                strap(block, placed, parity, plate[1], plate[3])
            for side in ("upper", "lower"):
                landing = block.box("m2", bars[(row, placed.x, side)])
                block.cuts("m1", landing, landing)
                block.box("m2", (placed.x - 0.2, min(landing[1], plate[1]), placed.x + 0.2, max(landing[3], plate[3])))
            side = rect(ring[0], plate[1], ring[0] + TAP_WIDTH, plate[3]) if placed.x < 0 else \
                rect(ring[2] - TAP_WIDTH, plate[1], ring[2], plate[3])
            block.box("m2", union([plate, side]))
            block.cuts("m1", side, side)

    # join each column's drains on an m3 riser, and the risers on the drain tracks
    cascode_x = riser_x["g_n"][1] + CASCODE_GAP + cascode.box[2]
    tracks = draw_drains(block, cascode_x + cascode.diff[2], xs[-1] + pitch / 2)
    columns = []
    for x in xs:
        column = [(row, nodes[0]) for placed, _, row, nodes in units if placed.x == x]
        if len({net for _, net in column}) != 1:
            raise ValueError(f"quad: the column at {x:g} um mixes drains")
        net, straps = column[0][1], [drains[(row, x)] for row, _ in column]
        riser = block.box("m3", (x - DRAIN_RISER / 2, union(straps)[1], x + DRAIN_RISER / 2, union(straps)[3]))
        track = next(box for box in tracks[net] if box[0] < riser[0] and riser[2] < box[2])
        columns.append({"x": x, "net": net, "straps": straps, "track": track, "via3": block.cuts("m3", riser, track),
                        "via2": [block.cuts("m2", box, riser) for box in straps]})

    # tie the rings together between the lower dummies' plates and the middle gate trunks
    tie_y = (-row_y + half - STRAP_INSET + MIDDLE / 2 - 2 * TRUNK - 2 * TRUNK_SPACE) / 2
    return SimpleNamespace(box=union([ring, *gates.values()]), ring=ring, unit=unit, units=units, rails=rails,
                           gates=gates, trunks=trunks, gate_vias=gate_vias, jogs=jogs, columns=columns, tracks=tracks,
                           pitch=pitch, cascode_x=cascode_x, tie_y=tie_y)


def draw_drains(block, outer, inner):
    """m4 tracks for d_p and d_n from the cascodes at outer to the rows' ends at inner, swapping sides at the centre.

    d_p runs above the axis on the left and below it on the right, d_n the other way, so that the two are mirror
    images and each pair's source couples to both alike. d_p crosses on an m5 jumper, d_n on an m4 link.
    """
    upper = (DRAIN_GAP / 2, DRAIN_GAP / 2 + DRAIN_TRACK)
    lower = (-upper[1], -upper[0])
    link, gap = TWIST_LINK / 2, TWIST_LINK / 2 + TWIST_SPACE
    tracks = {"d_p": [block.box("m4", (-outer, upper[0], -gap, upper[1])),
                      block.box("m4", (gap, lower[0], inner, lower[1]))],
              "d_n": [block.box("m4", (-inner, lower[0], link, lower[1])),
                      block.box("m4", (-link, upper[0], outer, upper[1]))],
              "link": block.box("m4", (-link, lower[0], link, upper[1])),
              "jumper": block.box("m5", (-TWIST_HALF, lower[0], TWIST_HALF, upper[1])),
              "landings": [rect(-TWIST_HALF, upper[0], -gap, upper[1]), rect(gap, lower[0], TWIST_HALF, lower[1])]}
    tracks["via4"] = [block.cuts("m4", landing, tracks["jumper"]) for landing in tracks["landings"]]
    return tracks


# Cascodes
def draw_cascodes(block, device, models, quad, spines, route_x):
    """XK1 beyond g_p's riser under d_p's track and XK2 as its mirror image, drains out on m5 to the routes."""
    ends = {}
    for name, sign in zip(CASCODES, (-1, 1)):
        out, _, net, _ = models[name][0]
        placed = block.place(device, sign * quad.cascode_x, quad.tracks["d_p"][0][3] - device.box[3], mirror=True,
                             flip=sign > 0)
        diff, middle = placed.diff, centre(placed.diff)[1]
        spine = dict(zip(SPINES, spines[sign]))

        # strap the source on the upper half, under its drain track
        source, via1 = strap(block, placed, 0, middle + STRAP_SPLIT, diff[3] - STRAP_INSET)
        patch = block.box("m3", grow(source, 0, -PLATE_INSET))
        track = next(box for box in quad.tracks[net] if box[0] <= placed.x <= box[2])
        landing = block.box("m4", (patch[0], patch[1], patch[2], track[3]))
        source_vias = {"via1": via1, "via2": block.cuts("m2", source, patch), "via3": block.cuts("m3", patch, landing)}

        # stack the drain on the lower half up to m5 and carry it out over the spines
        drain, via1 = strap(block, placed, 1, diff[1] + STRAP_INSET, middle - STRAP_SPLIT)
        stack = grow(drain, 0, -PLATE_INSET)
        drain_vias = {"via1": via1, "via2": block.cuts("m2", drain, stack), **block.stack(stack, "m3", "m5")}
        arm = block.box("m5", (min(stack[0], sign * route_x), stack[1], max(stack[2], sign * route_x), stack[3]))

        # tie the gate bars to vdd, the ring's outer side to vss and its inner side to the quad's ring
        for side in ("upper", "lower"):
            bar = gate_bar(block, placed, side, BAR_EXTRA)
            wire = block.box("m2", union([bar, (spine["vdd"][0], bar[1], spine["vdd"][2], bar[3])]))
            block.cuts("m1", bar, wire)
            block.cuts("m2", wire, spine["vdd"])
        y0, y1 = quad.tie_y - ARM / 2, quad.tie_y + ARM / 2
        ring_x = quad.ring[0] if sign < 0 else quad.ring[2] - TAP_WIDTH
        for left, target in ((sign < 0, spine["vss"]), (sign > 0, rect(ring_x, y0, ring_x + TAP_WIDTH, y1))):
            tab = ring_tab(block, placed, left, y0, y1)
            wire = block.box("m2", union([tab, (target[0], y0, target[2], y1)]))
            block.cuts("m1", tab, wire)
            block.cuts(*(("m2", wire, target) if target is spine["vss"] else ("m1", target, wire)))
        ends[out] = SimpleNamespace(net=net, x=placed.x, source=source_vias, drain=drain_vias, stack=stack, arm=arm)
    return ends


# LO chain
def draw_chain(sizes, models, segment_x, reach):
    """One LO chain, its row on top and its channel below, with cs patches reaching up to reach above the row."""
    block = Block("lo_chain")
    fingers = even_split(int(parameter(models[CHAIN_SWITCH], "nf", sizes, 1)), CHAIN_SEGMENTS, "sw_n")
    switch = guarded("chain_xmsn", models[CHAIN_SWITCH], sizes, DEVICES, fingers)
    log(f"lo_chain: {CHAIN_SWITCH} in {CHAIN_SEGMENTS} segments of {fingers} fingers under the quad's quarters")

    # place the switch segments, then the other devices centred in the gaps between them
    placed = {f"{CHAIN_SWITCH}_{index}": block.place(switch, x, -switch.box[3]) for index, x in enumerate(segment_x)}
    for index, names in enumerate(CHAIN_GAPS):
        devices = [guarded(f"chain_{name.lower()}", models[name], sizes, DEVICES) for name in names]
        left, right = placed[f"{CHAIN_SWITCH}_{index}"].box[2], placed[f"{CHAIN_SWITCH}_{index + 1}"].box[0]
        need = sum(width(device.box) for device in devices) + DEVICE_GAP * (len(devices) + 1)
        if need > right - left:
            raise ValueError(f"lo_chain: {', '.join(names)} need {need:.2f} um, the gap is {right - left:.2f} um")
        x = (left + right - need) / 2 + DEVICE_GAP
        for name, device in zip(names, devices):
            placed[name] = block.place(device, x + width(device.box) / 2, -device.box[3])
            x += width(device.box) + DEVICE_GAP
    row = union(item.box for item in placed.values())
    trunks, _ = channel(block, CHANNEL, row[1] - CHANNEL_GAP, -1, row[0] - 1.0, row[2] + 1.0)

    # wire every device, the cs drains on patches either side of the gate track
    patches = []
    for name, item in placed.items():
        kind, cx = name.split("_")[0], centre(item.box)[0]
        nets = terminals(models[kind])
        if kind not in CHAIN_CS:
            step = max(TRACK_PITCH, width(item.box) / 4)
            wire_mos(block, item, nets, {"gate": cx, "source": cx - step, "drain": cx + step}, trunks)
            continue
        straps, counts = wire_mos(block, item, nets, {"gate": cx, "source": cx, "drain": cx}, trunks,
                                  skip=("source", "drain"), share=SWITCH_SHARE)
        clear = TRACK / 2 + TRACK_SPACE
        for x0, x1 in ((straps["drain"][0], cx - clear), (cx + clear, straps["drain"][2])):
            plate = block.box("m3", (x0, trunks[nets["source"]][1], x1, straps["source"][3] - 0.15))
            block.cuts("m2", straps["source"], plate)
            block.cuts("m2", trunks[nets["source"]], plate)

            # lift the drain from the outer half alone, widened outward, as the strap joins both halves
            if (x0 < cx) == (cx < 0):
                patch = block.box("m3", (x0 - PATCH_WIDEN * (cx < 0), straps["drain"][1] + 0.15,
                                         x1 + PATCH_WIDEN * (cx > 0), reach))
                path = {"via1": 1 / counts["drain"], "m2": width(straps["drain"]) / 4 / height(straps["drain"]),
                        "via2": 1 / block.cuts("m2", straps["drain"], patch), "m3": height(patch) / width(patch)}
                patches.append({"device": kind, "x": centre(patch)[0], "path": path})
    return SimpleNamespace(block=block, row=row, trunks=trunks, patches=patches)


# Trim bank
def check_bank(models):
    """The bank's schematic against the floorplan: its instances, their sizes and every unit's nets."""
    units = sorted({name[2:] for name in models if re.fullmatch(r"XS\d[A-Z]", name)})
    if units != sorted(BANK_COLUMNS):
        raise ValueError(f"trim_bank: units {units} differ from the floorplan's {BANK_COLUMNS}")
    names = {f"{kind}{unit}" for unit in units for kind in ("XS", "XRA", "XRB", "XC")}
    names = {name if name[:2] != "XC" else name + side for name in names for side in "PN"} | set(SERVICE)
    if set(models) != names:
        raise ValueError(f"trim_bank: instances {sorted(set(models) ^ names)} are not in the floorplan")
    for name in names - set(SERVICE):
        reference = {"XC": "XC0AP", "XS": "XS0A", "XR": "XRA0A"}[name[:2]]
        if models[name][1:] != models[reference][1:]:
            raise ValueError(f"trim_bank: {name} is not sized as {reference}")
    for unit in units:
        nets = terminals(models[f"XS{unit}"])
        for side, net, role in (("P", "out_p", "drain"), ("N", "out_n", "source")):
            plates = models[f"XC{unit}{side}"][0]
            if plates != [net, nets[role]]:
                raise ValueError(f"trim_bank: XC{unit}{side} has {plates[0]} on its top plate and {plates[1]} on "
                                 f"its bottom plate, the floorplan needs {net} and {nets[role]}")
            ends = models[f"XR{'A' if side == 'P' else 'B'}{unit}"][0][:2]
            if ends != [nets[role], f"level{unit[0]}"]:
                raise ValueError(f"trim_bank: the resistor on {nets[role]} runs to {ends}, not to level{unit[0]}")


def draw_bank(block, sizes, models, bottom, route_outer, service_half):
    """The channels, then a column for each unit (switch, a resistor and a MIM each side), then the out strips."""
    check_bank(models)
    cap = mim("trim_mim", models["XC0AP"], sizes, DEVICES)
    res, count, segment = resistor("trim_res", models["XRA0A"], sizes, DEVICES)
    switch = guarded("trim_xs0a", models["XS0A"], sizes, DEVICES)
    log(f"trim_bank: switch {width(switch.box):.1f} um wide, res_high_po of {count} segments of {segment:g} um")
    pitch = 2 * (PLATE_GAP / 2 + width(cap.plate)) + COLUMN_GAP
    centres = {unit: (index - (len(BANK_COLUMNS) - 1) / 2) * pitch for index, unit in enumerate(BANK_COLUMNS)}
    half = max(route_outer - ROUTE, max(centres.values()) + pitch / 2)

    # join the service channel to the bank's on tracks beside the middle columns' gates
    service, top = channel(block, SERVICE_CHANNEL, bottom, 1, -service_half, service_half)
    trunks, _ = channel(block, BANK_CHANNEL, top + CHANNEL_GAP - CHANNEL_SPACE, 1, -half, half)
    joins = [column + sign * JOIN_OFFSET for column in (-pitch, 0, pitch) for sign in (-1, 1)]
    for (net, _), x in zip(BANK_CHANNEL[1:], joins):
        track = block.box("m3", (x - TRACK / 2, service[net][1], x + TRACK / 2, trunks[net][3]))
        block.cuts("m2", service[net], track)
        block.cuts("m2", trunks[net], track)

    # stack each column: the switch, a resistor each side with its node track, and the MIMs
    switch_y = union(trunks.values())[3] + ROW_GAP - switch.box[1]
    res_y = switch_y + switch.box[3] + ROW_GAP - res.box[1]
    cap_y = res_y + res.box[3] + MIM_GAP - cap.plate[1]
    near = centre(res.segments[-1][0])[0]
    plates = {"out_p": [], "out_n": []}
    for unit, cx in centres.items():
        placed = block.place(switch, cx, switch_y)
        straps, _ = wire_mos(block, placed, terminals(models[f"XS{unit}"]),
                             {"gate": cx, "drain": cx - NODE_OFFSET, "source": cx + NODE_OFFSET}, trunks,
                             skip=("source", "drain"))
        for sign, role, net in ((-1, "drain", "out_p"), (1, "source", "out_n")):
            x = cx + sign * NODE_OFFSET
            placed = block.place(res, x + sign * near, res_y, flip=sign > 0)
            rise(block, series(block, placed)[0], trunks[f"level{unit[0]}"])
            ring_body(block, placed, trunks["vss"])
            placed = block.place(cap, cx + sign * (PLATE_GAP / 2 + cap.plate[2]), cap_y, flip=sign > 0)
            node = block.box("m3", (x - TRACK / 2, straps[role][1], x + TRACK / 2, placed.map(cap.plate)[1] + 1.0))
            block.cuts("m2", straps[role], node)
            plates[net].append(placed.map(cap.top_plate))

    # gather out_p's plates on an m5 strip below the row and out_n's on one above it, each plate tabbed on m4
    row = (cap_y + cap.plate[1], cap_y + cap.plate[3])
    inner, outer = route_outer - ROUTE - STRIP_GAP, max(route_outer, half)
    strips = {"out_p": block.box("m5", (-outer, row[0] - MIM_GAP - STRIP, inner, row[0] - MIM_GAP)),
              "out_n": block.box("m5", (-inner, row[1] + MIM_GAP, outer, row[1] + MIM_GAP + STRIP))}
    tabs = {net: [] for net in plates}
    for net, boxes_of_net in plates.items():
        for plate in boxes_of_net:
            x, span = centre(plate)[0], union([plate, strips[net]])
            tabs[net].append(block.box("m4", (x - TAB / 2, span[1], x + TAB / 2, span[3])))
            block.cuts("m4", tabs[net][-1], strips[net])

    return SimpleNamespace(trunks=trunks, service=service, top=strips["out_n"][3])


def draw_service(block, sizes, models, groups):
    """The divider, its enable and the level selectors in rows hanging from y, wired up to their channels."""
    for names, x, y, sign, trunks in groups:
        for name in names:
            nets = models[name][0]
            if name.startswith("XR"):
                device, _, _ = resistor(f"trim_{name.lower()}", models[name], sizes, DEVICES,
                                        SEGMENT_LONGEST.get(name, 5.0))
                placed = block.place(device, x + sign * device.box[2], y + device.box[1], mirror=True)
                for stack, net in zip(series(block, placed), nets[:2]):
                    rise(block, stack, trunks[net])
                ring_body(block, placed, trunks[nets[2]])
            else:
                device = guarded(f"trim_{name.lower()}", models[name], sizes, DEVICES)
                placed = block.place(device, x + sign * device.box[2], y - device.box[3])
                cx, step = centre(placed.box)[0], max(TRACK_PITCH, width(placed.box) / 4)
                wire_mos(block, placed, terminals(models[name]), {"gate": cx, "source": cx - step, "drain": cx + step},
                         trunks)
            x += sign * (width(device.box) + DEVICE_GAP)


# Core
def draw_core(sizes, cells):
    block = Block("core")
    model, total, length, fingers = shape_of(cells["quad"], CASCODES, sizes)
    cascode = mos("cascode", model, total / fingers, length, int(fingers), True, DEVICES)
    quad = draw_quad(block, sizes, cells["quad"], cascode)
    chain_y = {"A": snap(quad.box[1] - CHAIN_GAP), "B": snap(quad.box[3] + CHAIN_GAP)}
    chain = draw_chain(sizes, cells["lo_chain"], [index * quad.pitch for index in (-3, -1, 1, 3)],
                       quad.rails["cs_a"].box[3] - chain_y["A"])

    # place chain A under pair A and chain B mirrored over pair B
    block.cell.add(gdstk.Reference(chain.block.cell, (0, chain_y["A"])))
    block.cell.add(gdstk.Reference(chain.block.cell, (0, chain_y["B"]), x_reflection=True))
    chains = {side: {net: moved(0, chain_y[side], side == "B", box) for net, box in chain.trunks.items()}
              for side in "AB"}

    # draw the bank above chain B, and on both sides spines from chain A's channel to the bank's vss trunk
    edge = quad.cascode_x + cascode.box[2]
    spine_x = [edge + CASCODE_GAP + index * (SPINE + SPINE_SPACE) for index in range(len(SPINES))]
    bank = draw_bank(block, sizes, cells["trim_bank"], union(chains["B"].values())[3] + CHANNEL_GAP,
                     spine_x[0] + ROUTE, edge)
    bottom, top = union(chains["A"].values())[1], bank.trunks["vss"][3]
    spines = {sign: [block.box("m3", (sign * x, bottom, sign * (x + SPINE), top)) for x in spine_x] for sign in (-1, 1)}
    extensions = {}
    for side in "AB":
        for index, net in enumerate(SPINES):
            trunk = chains[side][net]
            extensions[(side, net)] = block.box("m2", (-spine_x[-1] - SPINE, trunk[1], spine_x[-1] + SPINE, trunk[3]))
            for sign in (-1, 1):
                block.cuts("m2", extensions[(side, net)], spines[sign][index])
    for sign in (-1, 1):
        block.cuts("m2", bank.trunks["vss"], spines[sign][0])

    # draw the cascodes, and run their outputs on m5 over the spines to the bank's strips
    cascodes = draw_cascodes(block, cascode, cells["quad"], quad, spines, spine_x[0])
    routes = {out: block.box("m5", (sign * spine_x[0], cascodes[out].arm[1], sign * (spine_x[0] + ROUTE), bank.top))
              for out, sign in (("out_p", -1), ("out_n", 1))}

    # hang the divider over the cascodes and the level selectors at the ends of chain B's row
    trunks = {**bank.service, **{net: extensions[("B", net)] for net in SPINES}}
    row_top = chain_y["B"] + height(chain.row)
    draw_service(block, sizes, cells["trim_bank"], [
        (("XRL1", "XRL3"), -edge, row_top, 1, trunks), (("XRL2", "XMLE"), edge, row_top, -1, trunks),
        (("XMI1N", "XMI1P", "XMI0N", "XMI0P"), chain.row[0] - DEVICE_GAP, row_top, -1, trunks),
        (("XMI2N", "XMI2P"), chain.row[2] + DEVICE_GAP, row_top, 1, trunks)])

    # label the ports, and the inner nets that the benches probe
    labels = [("vss", "m3", spines[-1][0]), ("vdd", "m3", spines[-1][1]), ("en", "m3", spines[-1][2]),
              ("g_p", "m3", quad.gates["g_p"]), ("g_n", "m3", quad.gates["g_n"]),
              ("lo_p", "m2", chains["A"]["lo"]), ("lo_n", "m2", chains["B"]["lo"]),
              ("out_p", "m5", routes["out_p"]), ("out_n", "m5", routes["out_n"]),
              ("cs_a", "m3", quad.rails["cs_a"].box), ("cs_b", "m3", quad.rails["cs_b"].box),
              ("d_p", "m4", quad.tracks["d_p"][0]), ("d_n", "m4", quad.tracks["d_n"][1])]
    for text, layer, box in labels + [(net, "m2", bank.trunks[net]) for net in ("trim0", "trim1", "trim2")]:
        block.label(text, layer, box)
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    return SimpleNamespace(block=block, box=rect(x0, y0, x1, y1), quad=quad, chain=chain,
                           cascodes=cascodes, routes=routes)


# Resistance from the drawing
def gate_resistance(quad, values):
    """Each device's gate from the middle of its riser through trunks, jogs and heads, as the mean over its fingers."""
    unit = quad.unit
    poly = [box for box in boxes(unit.cell, "poly") if overlap(box, unit.diff)]
    heads = {}
    for side, pad in (("upper", unit.top_pads[0]), ("lower", unit.bottom_pads[0])):
        licons, mcons = ([box for box in boxes(unit.cell, layer) if overlap(box, grow(pad, 0.05))]
                         for layer in ("licon", "mcon"))
        extension = licons[0][1] - unit.diff[3] if side == "upper" else unit.diff[1] - licons[0][3]
        heads[side] = (values["poly"] * extension / width(poly[0]) + values["licon_poly"] / len(licons)
                       + values["mcon"] / len(mcons)) / len(poly)
    fingers = values["poly"] * height(unit.diff) / width(poly[0]) / len(poly)
    results = {}
    for device in QUAD_DEVICES:
        net = next(nodes[1] for _, name, _, nodes in quad.units if name == device)
        riser, edges, loads = quad.gates[net], [], []
        risen = chain_along(edges, [centre(box)[1] for box in quad.trunks[net] + [riser]], values["m3"], width(riser),
                            "riser")
        for trunk in quad.trunks[net]:
            jogs = [jog for jog in quad.jogs if jog["trunk"] == trunk]
            nodes = chain_along(edges, [centre(riser)[0]] + [jog["x"] for jog in jogs], values["m2"], height(trunk),
                                f"t{trunk[1]:.3f}_")
            edges.append((nodes[centre(riser)[0]], risen[centre(trunk)[1]], values["via2"] / quad.gate_vias[trunk]))
            edges += [(nodes[jog["x"]], (jog["x"], jog["side"]), values["via1"] / jog["via1"]) for jog in jogs
                      if jog["device"] == device]
        for x in {jog["x"] for jog in quad.jogs if jog["device"] == device}:
            loads += line(edges, (x, "upper head"), (x, "lower head"), fingers, FINGER_STEPS, f"{device}{x:.3f}_")
            edges += [((x, side), (x, f"{side} head"), heads[side]) for side in ("upper", "lower")]
        results[device] = drop(edges, loads, risen[centre(riser)[1]])[0]
    return results


def rail_resistance(core, values):
    """Each rail from its switch segments' drains up their patches and along the rail to every unit's islands."""
    results = {}
    for net, rail in core.quad.rails.items():
        patches, edges = [patch for patch in core.chain.patches if patch["device"] == CHAIN_SWITCH], []
        nodes = chain_along(edges, [patch["x"] for patch in patches] + list(rail.units), values["m3"],
                            height(rail.box), net)
        edges += [("switch", nodes[patch["x"]], sum(values[key] * share for key, share in patch["path"].items()))
                  for patch in patches]
        edges += [(nodes[x], x, values["via1"] / via1 + values["via2"] / via2)
                  for x, (via1, via2) in rail.units.items()]
        results[net] = drop(edges, list(rail.units), "switch")
    return results


def route_resistance(core, values):
    """Each output from the quad's drains along its drain track to the cascode, and from the cascode to the bank."""
    results, tracks = {}, core.quad.tracks
    for out, end in core.cascodes.items():
        # model the drain track as two lines joined at the centre, d_p's through the jumper, d_n's through the link
        if end.net == "d_p":
            joints = [centre(box)[0] for box in tracks["landings"]]
            cross = sum(values["via4"] / count for count in tracks["via4"]) + values["m5"] * (joints[1] - joints[0]) / \
                height(tracks["jumper"])
        else:
            joints, cross = [0.0, 0.0], values["m4"] * (height(tracks["link"]) - DRAIN_TRACK) / TWIST_LINK
        columns = [column for column in core.quad.columns if column["net"] == end.net]
        edges, loads, parts = [], [], []
        for joint, track in zip(joints, tracks[end.net]):
            points = [joint, *(column["x"] for column in columns if column["track"] == track)]
            parts.append(chain_along(edges, points + [end.x] * (track[0] <= end.x <= track[2]), values["m4"],
                                     DRAIN_TRACK, f"{end.net}{len(parts)}_"))
        edges.append((parts[0][joints[0]], parts[1][joints[1]], cross))
        edges.append((next(part for part in parts if end.x in part)[end.x], "cascode",
                      sum(values[name] / count for name, count in end.source.items())))
        for column in columns:
            part = parts[[column["track"] == track for track in tracks[end.net]].index(True)]
            for strap_box, via2 in zip(column["straps"], column["via2"]):
                run = abs(centre(strap_box)[1] - centre(column["track"])[1]) / DRAIN_RISER
                loads.append((column["x"], strap_box[1]))
                edges.append((part[column["x"]], loads[-1],
                              values["via3"] / column["via3"] + values["m3"] * run + values["via2"] / via2))

        # add the way from the cascode's drain over the spines and up to the bank's strip
        route = core.routes[out]
        run = abs(centre(end.stack)[0] - centre(route)[0]) / height(end.arm) + height(route) / width(route)
        outer = sum(values[name] / count for name, count in end.drain.items()) + values["m5"] * run
        results[out] = tuple(value + outer for value in drop(edges, loads, "cascode"))
    return results


def report(core):
    tech = kit_root() / MAGIC_TECH
    values = extraction_values(tech)
    log(f"resistance values from {tech}, nominal extract variant, ohm a square or a cut: "
        + ", ".join(f"{name} {value:g}" for name, value in values.items()))
    failures = []
    figures = {"r_gate_ohm": gate_resistance(core.quad, values), "rail_ohm": {}, "route_ohm": {}}
    for device, value in figures["r_gate_ohm"].items():
        log(f"r_g {device}: {value:.2f} ohm from its riser through trunks, jogs, heads and fingers; "
            f"r_g*gm {value * QUAD_GM:.3f} at {QUAD_GM * 1e3:g} mS (limit {RG_GM_MAX:g})")
        if value * QUAD_GM >= RG_GM_MAX:
            failures.append(f"r_g*gm of {device} is {value * QUAD_GM:.3f}")
    for key, results, path in (
            ("rail", rail_resistance(core, values), f"from the switch drains to the sources (limit {RAIL_MAX:g})"),
            ("route", route_resistance(core, values), "from the quad's drains to the cascode, and on to the bank")):
        for net, (mean, worst) in sorted(results.items()):
            figures[f"{key}_ohm"][net] = {"mean": mean, "worst": worst}
            log(f"{key} {net}: {mean:.3f} ohm mean, {worst:.3f} ohm worst, {path}")
    failures += [f"rail {net} is {value['worst']:.3f} ohm" for net, value in figures["rail_ohm"].items()
                 if value["worst"] >= RAIL_MAX]
    return failures, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the mixer core")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--picture", type=Path, default=PICTURE)
    parser.add_argument("--cells", type=Path, default=CELLS, help="folder of the cell files and sizes.spice")
    arguments = parser.parse_args(argv)
    start = time.time()
    cells = {name: instances(arguments.cells / f"{name}.spice") for name in ("quad", "lo_chain", "trim_bank")}
    core = draw_core(size_values(arguments.cells / "sizes.spice"), cells)
    write_gds(core.block, arguments.gds)
    log(f"core: {width(core.box):.1f} x {height(core.box):.1f} um, written to {arguments.gds}")
    draw_picture(core, arguments.picture, "sacupmixer core",
                 "sacupmixer/layout.py (make core) from build/core/core.gds")
    log(f"picture written to {arguments.picture} ({arguments.picture.stat().st_size / 1000:.0f} kB)")
    failures, figures = report(core)
    # The model takes the drawn gate resistance from this file, written beside the GDS.
    resistance = arguments.gds.with_name(arguments.gds.stem + "_resistance.json")
    resistance.write_text(json.dumps(figures, indent=1) + "\n")
    log(f"drawn resistances written to {resistance}")
    if failures:
        log("layout: " + "; ".join(failures))
        return 1
    log(f"layout drawn in {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
