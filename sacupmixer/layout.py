# Core layout

import argparse
import json
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

from sacupmixer.size import size_values

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "core"
DEVICES = BUILD / "devices"
GDS = BUILD / "core.gds"
PICTURE = ROOT / "doc" / "core_layout.png"
GRID = 0.005

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "nwell": (64, 20), "lvtn": (125, 44),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]

# Cut, size, spacing, enclosure by the lower and by the upper layer
# The enclosures are the larger of each rule pair, so a cut is legal on any side of its metal.
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "m1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "m2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "m3": ("via3", 0.20, 0.20, 0.09, 0.065),
    "m4": ("via4", 0.80, 0.80, 0.19, 0.31),
}
MARGIN = 0.005
BAR_EXTRA = 0.25
BAR_WIDTH = 0.4
PATCH = 0.17

# Tap ring drawn around the quad
TAP_WIDTH = 0.41
LICON = 0.17
LICON_SPACE = 0.17
TAP_IMPLANT = 0.125

MAGIC_RC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
MAGIC_TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"


def log(text):
    print(text, flush=True)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(x0, y0, x1, y1):
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return rect(box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def overlap(first, second):
    box = (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


def width(box):
    return box[2] - box[0]


def height(box):
    return box[3] - box[1]


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def union(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def cut_grid(region, size, space):
    """Cut positions filling a region, centred, with at least one cut or an error."""
    x0, y0, x1, y1 = region
    columns = int((x1 - x0 - size) // (size + space) + 1e-9) + 1
    rows = int((y1 - y0 - size) // (size + space) + 1e-9) + 1
    if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
        raise ValueError(f"region {region} is too small for a {size} um cut")
    pitch = size + space
    left = x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2
    bottom = y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2
    left, bottom = snap(left), snap(bottom)
    corners = [(round(left + i * pitch, 4), round(bottom + j * pitch, 4))
               for i in range(columns) for j in range(rows)]
    return [(x, y, round(x + size, 4), round(y + size, 4)) for x, y in corners]


# Kit values
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        raise RuntimeError("PDK_ROOT does not hold sky130A")
    return Path(root)


def extraction_values(tech_path):
    """Sheet resistance (ohm/sq) and contact resistance (ohm/cut) of the tech file's nominal extract variant."""
    text = Path(tech_path).read_text()
    section = re.search(r"(?ms)^extract\s*\n(.*?)^end\b", text)
    if not section:
        raise ValueError(f"{tech_path}: no extract section")
    parts = re.split(r"(?m)^\s*variants\s+(\S+)\s*$", section[1])
    nominal = [body for header, body in zip(parts[1::2], parts[2::2])
               if "()" in header.split(",") and re.search(r"(?m)^\s*resist\s", body)]
    if len(nominal) != 1:
        raise ValueError(f"{tech_path}: expected one nominal variant with resistances, found {len(nominal)}")
    sheets, contacts = {}, {}
    for names, layer, value in re.findall(r"(?m)^\s*resist\s+(\S+)/(\w+)\s+(\d+)", nominal[0]):
        for name in names.strip("()").split(","):
            sheets[name] = float(value) / 1000
    for names, value in re.findall(r"(?m)^\s*contact\s+(\S+)\s+(\d+)", nominal[0]):
        for name in names.split(","):
            contacts[name] = float(value) / 1000
    wanted_sheets = {"poly": "allpolynonres", "li": "allli", "m1": "allm1", "m2": "allm2", "m3": "allm3",
                     "m4": "allm4", "m5": "allm5"}
    wanted_contacts = {"licon_poly": "pc", "mcon": "mcon", "via1": "m2c", "via2": "m3c", "via3": "via3",
                       "via4": "via4"}
    values = {}
    for key, name in {**wanted_sheets, **wanted_contacts}.items():
        table = sheets if key in wanted_sheets else contacts
        if name not in table:
            raise ValueError(f"{tech_path}: no resistance for {name}")
        values[key] = table[name]
    return values


# Cell files
def instances(path):
    """Instance name to (nodes, model, parameters) for every X line of a cell file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        text = line.split("$")[0].strip()
        if not text or text[0] not in "Xx":
            continue
        words = text.split()
        plain = [word for word in words if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        found[plain[0].upper()] = (plain[1:-1], plain[-1], parameters)
    if not found:
        raise ValueError(f"{path}: no instances")
    return found


def parameter(instance, key, sizes, default=None):
    """A size of an instance, from its literal value or from the .param card it names."""
    text = instance[2].get(key)
    if text is None:
        if default is None:
            raise ValueError(f"instance of {instance[1]} has no {key}")
        return default
    text = text.strip("{}")
    if text in sizes:
        return sizes[text]
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{key}={text} is neither a number nor a size in the sizes file") from None



def terminals(instance):
    return dict(zip(("drain", "gate", "source", "body"), instance[0]))


def even_split(fingers, parts, name):
    if fingers % parts or (fingers // parts) % 2:
        raise ValueError(f"{name}: {fingers} fingers do not split into {parts} parts of an even count")
    return fingers // parts


# Device generator
@dataclass
class Device:
    name: str
    cell: gdstk.Cell
    box: tuple
    diff: tuple = None
    strips: list = field(default_factory=list)
    top_pads: list = field(default_factory=list)
    bottom_pads: list = field(default_factory=list)
    segments: list = field(default_factory=list)
    plate: tuple = None
    capm: tuple = None
    top_plate: tuple = None


def generate(name, device, parameters, folder=DEVICES):
    """Draw one device with Magic's generator and read its GDS back."""
    folder.mkdir(parents=True, exist_ok=True)
    gds_path = folder / f"{name}.gds"
    gds_path.unlink(missing_ok=True)
    settings = " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                        for key, value in parameters.items())
    script = "\n".join([
        "box 0 0 0 0",
        f"magic::gencell sky130::{device} {name} {settings}",
        "set made {}",
        "foreach cell [cellname list allcells] {if {[string match sky130_fd_pr__* $cell]} {lappend made $cell}}",
        "if {[llength $made] != 1} {puts \"generator made: $made\"; quit -noprompt}",
        "load [lindex $made 0]",
        f"gds write {gds_path.name}",
        "quit -noprompt",
    ]) + "\n"
    (folder / f"{name}.tcl").write_text(script)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit_root() / MAGIC_RC), f"{name}.tcl"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds_path.is_file():
        raise RuntimeError(f"magic wrote no {gds_path} for {device} {settings}; see {folder / (name + '.log')}")
    library = gdstk.read_gds(str(gds_path))
    tops = library.top_level()
    if len(tops) != 1 or tops[0].references:
        raise RuntimeError(f"{gds_path}: expected one flat cell")
    cell = tops[0]
    cell.name = name
    return cell


def boxes(cell, layer):
    key = LAYERS[layer]
    return [rect(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.polygons if (p.layer, p.datatype) == key]


def mos(name, model, finger, length, fingers, guard, folder=DEVICES):
    parameters = {"w": finger, "l": length, "nf": fingers, "guard": int(guard)}
    if guard:
        parameters.update({"viagl": 100, "viagr": 100})
    cell = generate(name, model, parameters, folder)
    diffs = boxes(cell, "diff")
    if len(diffs) != 1:
        raise RuntimeError(f"{name}: expected one diffusion, found {len(diffs)}")
    diff = diffs[0]
    strips, top, bottom = [], [], []
    for box in boxes(cell, "m1"):
        if box[1] >= diff[1] - 0.05 and box[3] <= diff[3] + 0.05 and height(box) > height(diff) / 2:
            strips.append(box)
        elif height(box) < 0.5 and box[1] >= diff[3]:
            top.append(box)
        elif height(box) < 0.5 and box[3] <= diff[1]:
            bottom.append(box)
    strips.sort()
    if len(strips) != fingers + 1 or len(top) + len(bottom) < fingers:
        raise RuntimeError(f"{name}: {len(strips)} strips and {len(top) + len(bottom)} gate pads "
                           f"for {fingers} fingers")
    device = Device(name, cell, rect(*cell.bounding_box()[0], *cell.bounding_box()[1]), diff, strips,
                    sorted(top), sorted(bottom))
    return device


# Drawing
class Block:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.labels = []

    def box(self, layer, box):
        box = rect(*box)
        if width(box) <= 0 or height(box) <= 0:
            raise ValueError(f"{self.cell.name}: empty {layer} box {box}")
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=kind))
        return box

    def cuts(self, lower, lower_box, upper_box):
        """Cuts from one metal to the next, inside both boxes with their enclosures."""
        name, size, space, below, above = CUTS[lower]
        region = overlap(grow(lower_box, -below - MARGIN), grow(upper_box, -above - MARGIN))
        if region is None:
            raise ValueError(f"{self.cell.name}: no room for {name} between {lower_box} and {upper_box}")
        for cut in cut_grid(region, size, space):
            self.box(name, cut)
        return len(cut_grid(region, size, space))

    def stack(self, box, low, high):
        """Metal on every layer from low to high over one box, with the cuts between them."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        counts = {}
        for layer in levels:
            self.box(layer, box)
        for lower in levels[:-1]:
            counts[CUTS[lower][0]] = self.cuts(lower, box, box)
        return counts

    def label(self, text, layer, box):
        self.labels.append((text, layer, centre(box)))

    def place(self, device, x, y, mirror=False):
        self.cell.add(gdstk.Reference(device.cell, (snap(x), snap(y)), x_reflection=mirror))
        return Placed(device, snap(x), snap(y), mirror)

    def ring(self, inner):
        """A p-tap ring outside a box, on tap, li and m1, with its implant."""
        outer = grow(inner, TAP_WIDTH)
        sides = [
            rect(outer[0], outer[1], outer[2], inner[1]), rect(outer[0], inner[3], outer[2], outer[3]),
            rect(outer[0], inner[1], inner[0], inner[3]), rect(inner[2], inner[1], outer[2], inner[3]),
        ]
        for side in sides:
            self.box("tap", side)
            self.box("psdm", grow(side, TAP_IMPLANT))
            self.box("li", side)
            self.box("m1", side)
        # keep the cuts of each side clear of the corners
        for index, side in enumerate(sides):
            along = rect(side[0] + 0.12, side[1] + 0.12, side[2] - 0.12, side[3] - 0.12)
            if index >= 2:
                along = rect(along[0], along[1] + TAP_WIDTH, along[2], along[3] - TAP_WIDTH)
            for cut in cut_grid(along, LICON, LICON_SPACE):
                self.box("licon", cut)
            for cut in cut_grid(along, 0.17, 0.19):
                self.box("mcon", cut)
        return outer


def moved(placed_x, placed_y, mirror, box):
    """A box placed at (placed_x, placed_y), reflected about its own x-axis first if mirror."""
    x0, y0, x1, y1 = box
    if mirror:
        y0, y1 = -y1, -y0
    return rect(x0 + placed_x, y0 + placed_y, x1 + placed_x, y1 + placed_y)


@dataclass
class Placed:
    device: Device
    x: float
    y: float
    mirror: bool

    def map(self, box):
        return moved(self.x, self.y, self.mirror, box)

    @property
    def box(self):
        return self.map(self.device.box)

    @property
    def diff(self):
        return self.map(self.device.diff)

    @property
    def strips(self):
        return [self.map(box) for box in self.device.strips]

    def pads(self, side):
        """Gate pads on the upper or the lower side, as placed."""
        local = self.device.top_pads if (side == "upper") != self.mirror else self.device.bottom_pads
        return [self.map(box) for box in local]


def strap(block, placed, parity, y0, y1, reach=None):
    """An m2 strap across the device, with via1 on every strip of one parity (0: even, 1: odd)."""
    strips = placed.strips[parity::2]
    if not strips:
        raise ValueError(f"{placed.device.name}: no strips of parity {parity}")
    count = 0
    first, last = placed.strips[0], placed.strips[-1]
    patches = []
    for strip in strips:
        middle = strip[0] + width(strip) / 2
        if strip == first:
            middle = strip[2] - PATCH
        elif strip == last:
            middle = strip[0] + PATCH
        patch = block.box("m1", (middle - PATCH, y0, middle + PATCH, y1))
        count += block.cuts("m1", patch, patch)
        patches.append(patch)
    x0, x1 = patches[0][0], patches[-1][2]
    if reach is not None:
        x0, x1 = min(x0, reach[0]), max(x1, reach[1])
    return block.box("m2", (x0, y0, x1, y1)), count


def gate_bar(block, placed, side, extra):
    """An m1 bar over every gate pad of one side, grown outward by extra."""
    pads = placed.pads(side)
    if not pads:
        return None
    box = union(pads)
    if width(box) < BAR_WIDTH:
        box = grow(box, (BAR_WIDTH - width(box)) / 2, 0)
    if side == "upper":
        box = rect(box[0], box[1], box[2], box[3] + extra)
    else:
        box = rect(box[0], box[1] - extra, box[2], box[3])
    return block.box("m1", box)


# Quad
QUAD_UNITS = 4
QUAD_FINGER_MAX = 4.0
# Two rows of units, pair A against pair B as A B B A / B A A B. Each device and each pair has its centroid
# at the array's centre, and the two units in a column share one drain net.
QUAD_ROWS = (("XM1", "XM3", "XM4", "XM2", "XM2", "XM4", "XM3", "XM1"),
             ("XM4", "XM2", "XM1", "XM3", "XM3", "XM1", "XM2", "XM4"))
QUAD_DIFF_GAP = 0.6
QUAD_MIN_PITCH = 5.6
TRUNK = 0.8
TRUNK_SPACE = 0.3
STRAP_INSET = 0.25
STRAP_SPLIT = 0.1
STRAP_GAP = 0.3
SOURCE_SHARE = 0.45
SWITCH_SHARE = 0.7
TRACK_SPACE = 0.4
DRAIN_TRACK = 1.0
OUT_WIDTH = 2.0
OUT_GAP = 2.0
TWIST_LINK = 1.0
TWIST_SPACE = 0.5
TWIST_HALF = 2.6
JOG = 0.36
JOG_OFFSET = 1.2
RING_GAP = 1.0
GATE_RISER = 0.8
BUS_CONTACT = 3.0
RAIL_REACH = 0.6


@dataclass
class Quad:
    block: Block
    box: tuple
    out: dict
    gates: dict
    rails: list
    buses: dict
    unit: Device
    units: list
    ring: tuple
    vss_tap: tuple
    wiring: dict
    twist: dict


def draw_outputs(block, left, right):
    """Output trunks on m4 along the middle of the quad, swapping sides at its centre.

    Each source rail runs nearer the trunk on its own side of the axis, so the trunks swap sides at the
    centre: every rail then couples to both outputs alike and the LO stays in common mode. out_p crosses
    on an m5 jumper, out_n on an m4 link; both end on the right on the sides they started on the left
    swapped, out_p below the axis.
    """
    upper = (OUT_GAP / 2, OUT_GAP / 2 + OUT_WIDTH)
    lower = (-upper[1], -upper[0])
    link = TWIST_LINK / 2
    gap = link + TWIST_SPACE
    out = {
        "out_p": [block.box("m4", (left, upper[0], -gap, upper[1])),
                  block.box("m4", (gap, lower[0], right, lower[1]))],
        "out_n": [block.box("m4", (left, lower[0], link, lower[1])),
                  block.box("m4", (-link, upper[0], right, upper[1]))],
    }
    connector = block.box("m4", (-link, lower[0], link, upper[1]))
    jumper = block.box("m5", (-TWIST_HALF, lower[0], TWIST_HALF, upper[1]))
    landings = [rect(-TWIST_HALF, upper[0], -gap, upper[1]), rect(gap, lower[0], TWIST_HALF, lower[1])]
    counts = [block.cuts("m4", landing, jumper) for landing in landings]
    twist = {"out_p": {"landings": landings, "via4": counts, "jumper": jumper},
             "out_n": {"connector": connector}}
    return out, twist


def draw_quad(sizes, models):
    block = Block("quad")
    shapes = {(models[name][1], parameter(models[name], "w", sizes), parameter(models[name], "l", sizes),
               parameter(models[name], "nf", sizes, 1)) for name in ("XM1", "XM2", "XM3", "XM4")}
    if len(shapes) != 1:
        raise ValueError(f"quad: the four devices differ: {sorted(shapes)}")
    model, total, length, fingers = shapes.pop()
    fingers = int(fingers)
    unit_fingers = even_split(fingers, QUAD_UNITS, "quad")
    finger = total / fingers
    if finger > QUAD_FINGER_MAX:
        raise ValueError(f"quad: {finger:g} um fingers are wider than the {QUAD_FINGER_MAX:g} um "
                         f"that the gate resistance allows")
    log(f"quad: {model} units of {unit_fingers} x {finger:g}/{length:g} um, {QUAD_UNITS} a device, "
        f"dummies of 2 fingers")
    unit = mos("quad_unit", model, finger, length, unit_fingers, guard=False)
    dummy = mos("quad_dummy", model, finger, length, 2, guard=False)

    # lay out the columns and rows
    pitch = max(width(unit.diff) + QUAD_DIFF_GAP, QUAD_MIN_PITCH)
    columns = len(QUAD_ROWS[0])
    xs = [(index - (columns - 1) / 2) * pitch for index in range(columns)]
    pad_top = max(box[3] for box in unit.top_pads)
    middle = 3 * TRUNK_SPACE + 2 * TRUNK
    row_y = pad_top + BAR_EXTRA + middle / 2
    dummy_x = xs[-1] + width(unit.diff) / 2 + QUAD_DIFF_GAP + width(dummy.diff) / 2

    # place units, upper row as drawn and lower row mirrored so drains face the middle
    units = []
    for row, names in enumerate(QUAD_ROWS):
        y, mirror = (row_y, False) if row == 0 else (-row_y, True)
        for x, name in zip(xs, names):
            nodes = models[name][0]
            units.append((block.place(unit, x, y, mirror), name, row, nodes))
        for x in (-dummy_x, dummy_x):
            units.append((block.place(dummy, x, y, mirror), "dummy", row, None))

    # cover each row with one implant, so that the gaps between units carry no notch
    for row in range(2):
        row_units = [placed for placed, _, r, _ in units if r == row]
        for layer in ("nsdm", "lvtn"):
            spans = [placed.map(box) for placed in row_units for box in boxes(placed.device.cell, layer)]
            block.box(layer, union(spans))
    row_span = union(placed.diff for placed, *_ in units)

    # strap the sources and drains
    rails, drains, sources = [], {}, {}
    diff_half = height(unit.diff) / 2
    for placed, name, row, nodes in units:
        inset = STRAP_INSET if diff_half > 1.5 else 0.0
        boundary = -SOURCE_SHARE * diff_half
        local_source = (boundary, diff_half - inset)
        local_drain = (-diff_half + inset, boundary - STRAP_GAP)
        sign = 1 if row == 0 else -1
        source_y = sorted((placed.y + sign * local_source[0], placed.y + sign * local_source[1]))
        drain_y = sorted((placed.y + sign * local_drain[0], placed.y + sign * local_drain[1]))
        if name == "dummy":
            plate = rect(placed.strips[0][0] - 0.16, placed.diff[1] + STRAP_INSET,
                         placed.strips[-1][2] + 0.16, placed.diff[3] - STRAP_INSET)
            for parity in (0, 1):
                strap(block, placed, parity, plate[1], plate[3])
            block.box("m2", plate)
            sources[(row, placed.x)] = plate
            continue
        sources[(row, placed.x)] = strap(block, placed, 0, *source_y)
        drains[(row, placed.x)], _ = strap(block, placed, 1, *drain_y)

    # draw the gate bars and trunks
    bars = {}
    for placed, name, row, nodes in units:
        for side in ("upper", "lower"):
            bars[(row, placed.x, side)] = gate_bar(block, placed, side, BAR_EXTRA)
    upper_bar_top = row_y + pad_top + BAR_EXTRA
    lower_bar_bottom = row_y - pad_top - BAR_EXTRA
    gate_nets = ("g_p", "g_n")
    trunk_sets = []
    middle_top = lower_bar_bottom - TRUNK_SPACE
    trunk_sets.append({net: (middle_top - i * (TRUNK + TRUNK_SPACE) - TRUNK, middle_top - i * (TRUNK + TRUNK_SPACE))
                       for i, net in enumerate(gate_nets)})
    for sign in (1, -1):
        start = upper_bar_top + TRUNK_SPACE
        spans = {}
        for i, net in enumerate(gate_nets):
            low = start + i * (TRUNK + TRUNK_SPACE)
            spans[net] = tuple(sorted((sign * low, sign * (low + TRUNK))))
        trunk_sets.append(spans)
    ring_half_height = upper_bar_top + TRUNK_SPACE + 2 * TRUNK + TRUNK_SPACE + RING_GAP
    ring_inner = rect(row_span[0] - RING_GAP, -ring_half_height, row_span[2] + RING_GAP, ring_half_height)
    ring_outer = grow(ring_inner, TAP_WIDTH)
    riser_x = {"g_n": (ring_outer[0] - 0.5 - GATE_RISER, ring_outer[0] - 0.5)}
    riser_x["g_p"] = (riser_x["g_n"][0] - TRACK_SPACE - GATE_RISER, riser_x["g_n"][0] - TRACK_SPACE)
    trunk_boxes = {net: [] for net in gate_nets}
    wiring = {"gate_vias": {}, "jogs": [], "columns": []}
    for spans in trunk_sets:
        for net, (y0, y1) in spans.items():
            trunk = block.box("m2", (riser_x[net][0], y0, row_span[2], y1))
            trunk_boxes[net].append(trunk)
            riser = rect(riser_x[net][0], y0, riser_x[net][1], y1)
            block.box("m3", riser)
            wiring["gate_vias"][trunk] = block.cuts("m2", trunk, riser)
    gates = {}
    for net in gate_nets:
        ys = [box[1] for box in trunk_boxes[net]] + [box[3] for box in trunk_boxes[net]]
        gates[net] = block.box("m3", (riser_x[net][0], min(ys), riser_x[net][1], max(ys)))

    # jog each bar to its trunk
    def trunk_for(net, bar):
        return min(trunk_boxes[net], key=lambda box: abs(centre(box)[1] - centre(bar)[1]))

    for placed, name, row, nodes in units:
        if name == "dummy":
            continue
        net = nodes[1]
        for side in ("upper", "lower"):
            bar = bars[(row, placed.x, side)]
            trunk = trunk_for(net, bar)
            offset = -JOG_OFFSET if row == 0 else JOG_OFFSET
            x = placed.x + offset
            if trunk[1] < bar[1]:
                jog = block.box("m1", (x - JOG / 2, trunk[1], x + JOG / 2, bar[3]))
            else:
                jog = block.box("m1", (x - JOG / 2, bar[1], x + JOG / 2, trunk[3]))
            count = block.cuts("m1", overlap(jog, trunk), trunk)
            wiring["jogs"].append({"device": name, "x": x, "jog": jog, "trunk": trunk, "via1": count})

    # tie the dummies to vss through the ring
    block.ring(ring_inner)
    for placed, name, row, nodes in units:
        if name != "dummy":
            continue
        plate = sources[(row, placed.x)]
        for side in ("upper", "lower"):
            bar = bars[(row, placed.x, side)]
            landing = rect(bar[0], bar[1], bar[2], bar[3])
            block.box("m2", landing)
            block.cuts("m1", landing, landing)
            block.box("m2", (placed.x - 0.2, min(landing[1], plate[1]), placed.x + 0.2, max(landing[3], plate[3])))
        toward = ring_inner[0] - TAP_WIDTH if placed.x < 0 else ring_inner[2]
        side_box = rect(toward, plate[1], toward + TAP_WIDTH, plate[3])
        extension = block.box("m2", (min(plate[0], side_box[0]), plate[1], max(plate[2], side_box[2]), plate[3]))
        block.cuts("m1", side_box, side_box)
        if placed.x < 0 and row == 0:
            vss_tap = extension

    # run a cs_a rail, a drain riser and a cs_b rail on m3 in every column
    rail_width = (pitch - TRACK_SPACE - DRAIN_TRACK - 2 * TRACK_SPACE) / 2
    if rail_width < 0.6:
        raise ValueError(f"quad: column pitch {pitch:g} um leaves {rail_width:g} um rails")
    out, twist = draw_outputs(block, xs[0] - pitch / 2, ring_outer[2] + 1.0)
    bus_y = {"cs_b": ring_outer[3] + 0.4, "cs_a": ring_outer[1] - 0.4}
    for column, x in enumerate(xs):
        half = pitch / 2 - TRACK_SPACE / 2
        track = {
            "cs_a": (x - half, x - half + rail_width),
            "drain": (x - DRAIN_TRACK / 2, x + DRAIN_TRACK / 2),
            "cs_b": (x + half - rail_width, x + half),
        }
        column_units = [(placed, name, row, nodes) for placed, name, row, nodes in units if placed.x == snap(x)]
        drain_nets = {nodes[0] for _, _, _, nodes in column_units}
        if len(drain_nets) != 1:
            raise ValueError(f"quad: column {column} mixes drains {sorted(drain_nets)}")
        drain_net = drain_nets.pop()
        strap_boxes = [drains[(row, placed.x)] for placed, _, row, _ in column_units]
        riser = block.box("m3", (track["drain"][0], min(b[1] for b in strap_boxes), track["drain"][1],
                                 max(b[3] for b in strap_boxes)))
        via2 = [block.cuts("m2", box, riser) for box in strap_boxes]
        trunk = next(box for box in out[drain_net] if box[0] < riser[0] and riser[2] < box[2])
        via3 = block.cuts("m3", riser, trunk)
        wiring["columns"].append({"x": x, "net": drain_net, "riser": riser, "straps": strap_boxes, "via2": via2,
                                  "via3": via3, "trunk": trunk})
        for placed, name, row, nodes in column_units:
            net = nodes[2]
            source, via1_count = sources[(row, placed.x)]
            end = bus_y[net]
            contact_end = end + BUS_CONTACT if net == "cs_b" else end - BUS_CONTACT
            # Cover only the bus-side part of the strap, so that no rail ends beside an output trunk.
            if net == "cs_b":
                y0, y1 = source[3] - RAIL_REACH * height(source), contact_end
            else:
                y0, y1 = contact_end, source[1] + RAIL_REACH * height(source)
            rail = block.box("m3", (track[net][0], y0, track[net][1], y1))
            via2_count = block.cuts("m2", source, rail)
            contact = rect(track[net][0], end, track[net][1], contact_end)
            block.box("m4", contact)
            via3_count = block.cuts("m3", contact, contact)
            rails.append({"net": net, "rail": rail, "source": source, "contact": contact, "device": name,
                          "via1": via1_count, "via2": via2_count, "via3": via3_count})

    # join the rails in buses along the top and the bottom
    buses = {}
    for net in ("cs_a", "cs_b"):
        contacts = [r["contact"] for r in rails if r["net"] == net]
        buses[net] = block.box("m4", (xs[0] - pitch / 2, union(contacts)[1], xs[-1] + pitch / 2, union(contacts)[3]))

    # label the block for a check of its own
    for net, boxes_of_net in out.items():
        block.label(net, "m4", boxes_of_net[-1])
    for net, box in gates.items():
        block.label(net, "m3", box)
    for net in ("cs_a", "cs_b"):
        block.label(net, "m4", buses[net])
    block.label("vss", "m1", rect(ring_outer[0], ring_outer[1], ring_outer[2], ring_outer[1] + TAP_WIDTH))
    box = union([ring_outer, gates["g_p"], *(b for boxes_of_net in out.values() for b in boxes_of_net),
                 *(r["contact"] for r in rails)])
    return Quad(block, box, out, gates, rails, buses, unit, units, ring_outer, vss_tap, wiring, twist)


# Output
def write_gds(top, path, labels=True):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cells = [top.cell] + list(top.cell.dependencies(True))
    for cell in cells:
        library.add(cell)
    if labels:
        for text, layer, (x, y) in top.labels:
            number, kind = LABELS[layer]
            top.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


# LO chain
CHAIN_LEFT = ("XMEN", "XMEP", "XMDA", "XMDB")
CHAIN_RIGHT = ("XMDD", "XMDC")
CHAIN_SWITCH = "XMSN"
CHAIN_PULL_UP = "XMSP"
SWITCH_SEGMENTS = 2
DEVICE_GAP = 1.4
TRACK = 0.4
TRACK_PITCH = 0.7
CHANNEL_GAP = 0.8
CHANNEL = (("vss", 2.0), ("vdd", 1.5), ("drive", 0.6), ("en_b", 0.6), ("stack", 0.6), ("lo", 0.6), ("en", 0.6))
CHANNEL_SPACE = 0.4


@dataclass
class Chain:
    block: Block
    box: tuple
    trunks: dict
    switches: list
    cs_bar: tuple
    stacks: list


def chain_device(instance_name, instance, sizes, fingers_override=None):
    nodes, model, _ = instance
    total = parameter(instance, "w", sizes)
    length = parameter(instance, "l", sizes)
    fingers = int(parameter(instance, "nf", sizes, 1))
    if fingers_override:
        total, fingers = total * fingers_override / fingers, fingers_override
    name = "chain_" + instance_name.lower()
    return mos(name, model, total / fingers, length, fingers, guard=True)


def wire_mos(block, placed, nets, tracks, trunks, skip=(), share=0.0):
    """Straps, gate bars and m3 tracks of one guarded device down to the channel trunks.

    nets maps 'drain', 'gate', 'source' and 'body' to nets; tracks maps 'drain', 'gate' and 'source' to x.
    """
    device = placed.device
    diff = placed.diff
    single = len(placed.strips) == 2
    half = height(diff) / 2
    centre_y = centre(diff)[1] - share
    inset = STRAP_INSET if half > 1.2 else 0.0
    if single:
        spans = {"source": (diff[1], diff[3]), "drain": (diff[1], diff[3])}
    else:
        spans = {"drain": (centre_y + STRAP_SPLIT, diff[3] - inset),
                 "source": (diff[1] + inset, centre_y - STRAP_SPLIT)}
    straps, counts = {}, {}
    for role, parity in (("source", 0), ("drain", 1)):
        reach = (tracks[role] - TRACK / 2, tracks[role] + TRACK / 2) if role in tracks else None
        straps[role], counts[role] = strap(block, placed, parity, *spans[role], reach=reach)

    # land the gate bars on m2 and join them on the gate track
    bars = [gate_bar(block, placed, side, BAR_EXTRA) for side in ("upper", "lower")]
    bars = [bar for bar in bars if bar]
    gate_x = tracks["gate"]
    trunk = trunks[nets["gate"]]
    span = union([trunk, *bars])
    track = block.box("m3", (gate_x - TRACK / 2, span[1], gate_x + TRACK / 2, span[3]))
    for bar in bars:
        landing = block.box("m2", union([bar, (gate_x - TRACK / 2, bar[1], gate_x + TRACK / 2, bar[3])]))
        block.cuts("m1", bar, landing)
        block.cuts("m2", landing, track)
    block.cuts("m2", trunk, track)

    # run the source and drain tracks
    for role in ("source", "drain"):
        if role in skip:
            continue
        trunk = trunks[nets[role]]
        x = tracks[role]
        span = union([trunk, straps[role]])
        track = block.box("m3", (x - TRACK / 2, span[1], x + TRACK / 2, span[3]))
        block.cuts("m2", straps[role], track)
        block.cuts("m2", trunk, track)

    # tie the body through the ring's left side
    ring_body(block, placed, trunks[nets["body"]])
    return straps, counts


def ring_body(block, placed, trunk):
    """Extend the left side of a device's ring on m1 to a trunk, with via1 there."""
    device = placed.device
    ring_side = [box for box in boxes(device.cell, "m1") if box not in device.strips
                 and box not in device.top_pads and box not in device.bottom_pads]
    left = placed.map(min(ring_side))
    span = union([left, (left[0], trunk[1], left[2], trunk[3])])
    extension = block.box("m1", (min(left[0], left[2] - JOG), span[1], left[2], span[3]))
    block.cuts("m1", overlap(extension, trunk), trunk)


def channel(block, layout, start, sign, x0, x1):
    """m2 trunks stacked from start, upward for a sign of 1, and the far edge of the last space."""
    trunks, y = {}, start
    for net, size in layout:
        trunks[net] = block.box("m2", (x0, y, x1, y + sign * size))
        y += sign * (size + CHANNEL_SPACE)
    return trunks, y


def draw_chain(sizes, models, quarter):
    block = Block("lo_chain")
    devices = {name: chain_device(name, models[name], sizes) for name in CHAIN_LEFT + CHAIN_RIGHT + (CHAIN_PULL_UP,)}
    switch_fingers = int(parameter(models[CHAIN_SWITCH], "nf", sizes, 1))
    segment_fingers = even_split(switch_fingers, SWITCH_SEGMENTS, "sw_n")
    switch = chain_device(CHAIN_SWITCH, models[CHAIN_SWITCH], sizes, segment_fingers)
    log(f"lo_chain: {CHAIN_SWITCH} in {SWITCH_SEGMENTS} segments of {segment_fingers} fingers")

    # place the switch segments a quarter of the quad from its centre, the pull-up between them
    pull_up = devices[CHAIN_PULL_UP]
    offset = max(quarter, width(pull_up.box) / 2 + DEVICE_GAP + width(switch.box) / 2)
    top = 0.0
    placed = {}

    def put(name, device, x):
        placed[name] = block.place(device, x - centre(device.box)[0], top - device.box[3])
        return placed[name]

    put(CHAIN_PULL_UP, pull_up, 0.0)
    segments = [put(f"{CHAIN_SWITCH}_{index}", switch, x) for index, x in enumerate((-offset, offset))]
    edge = segments[0].box[0]
    for name in reversed(CHAIN_LEFT):
        device = devices[name]
        x = edge - DEVICE_GAP - width(device.box) / 2
        edge = put(name, device, x).box[0]
    edge = segments[-1].box[2]
    for name in CHAIN_RIGHT:
        device = devices[name]
        x = edge + DEVICE_GAP + width(device.box) / 2
        edge = put(name, device, x).box[2]
    row = union(item.box for item in placed.values())

    # run the channel trunks below the row
    trunks, _ = channel(block, CHANNEL, row[1] - CHANNEL_GAP, -1, row[0] - 1.0, row[2] + 1.0)

    # wire every device
    cs_patches, stacks = [], []
    for name, item in placed.items():
        nets = terminals(models[name.split("_")[0]])
        cx = centre(item.box)[0]
        if name.startswith(CHAIN_SWITCH) or name == CHAIN_PULL_UP:
            straps, counts = wire_mos(block, item, nets, {"gate": cx, "source": cx, "drain": cx}, trunks,
                                      skip=("source", "drain"), share=SWITCH_SHARE)
            stack = {"name": name, "x": cx, "width": width(straps["drain"]), "strap": straps["drain"],
                     "via1": counts["drain"], "via2": 0, "via3": 0}
            stacks.append(stack)
            left = (straps["drain"][0], cx - TRACK / 2 - TRACK_SPACE)
            right = (cx + TRACK / 2 + TRACK_SPACE, straps["drain"][2])
            for x0, x1 in (left, right):
                patch = block.box("m3", (x0, straps["drain"][1] + 0.15, x1, straps["drain"][3]))
                stack["via2"] += block.cuts("m2", straps["drain"], patch)
                block.box("m4", patch)
                stack["via3"] += block.cuts("m3", patch, patch)
                cs_patches.append(patch)
                trunk = trunks[nets["source"]]
                plate = block.box("m3", (x0, trunk[1], x1, straps["source"][3] - 0.15))
                block.cuts("m2", straps["source"], plate)
                block.cuts("m2", trunk, plate)
        else:
            step = max(TRACK_PITCH, width(item.box) / 4)
            wire_mos(block, item, nets, {"gate": cx, "source": cx - step, "drain": cx + step}, trunks)

    # join the switch drains along the top
    span = union(cs_patches)
    cs_bar = block.box("m4", span)
    for net in ("lo", "en", "vss", "vdd"):
        block.label(net, "m2", trunks[net])
    block.label("cs", "m4", cs_bar)
    box = union([row, *trunks.values()])
    return Chain(block, box, trunks, segments, cs_bar, stacks)


# Trim bank
RESISTOR_CELLS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
SEGMENT_MAX = 5.0
BANK_ORDER = ("2A", "2B", "2C", "2D", "1A", "1B", "0A")
# Capacitor suffix, top-plate net, side of the band, switch terminal and body trunk of each row
BANK_SIDES = (("P", "out_p", 1, "drain", "vss"), ("N", "out_n", -1, "source", "vss_low"))
SLOT_GAP = 0.6
CAPM_CLEAR = 1.45
PLATE_CLEAR = 1.4
STACK = (0.4, 0.5)
BANK_CHANNEL_GAP = 0.8
UPPER_CHANNEL = (("off2", 0.5), ("off1", 0.5), ("off0", 0.5), ("vss", 0.8))
LOWER_CHANNEL = (("trim0", 0.5), ("trim1", 0.5), ("trim2", 0.5), ("vdd", 0.8), ("vss_low", 0.8))
PLANE_GAP = 2.0
STRIP_MARGIN = 0.4
LEG = 2.0
ENTRY = 2.4
TAB = 1.4


@dataclass
class Bank:
    block: Block
    box: tuple
    entries: dict
    planes: dict
    spines: dict
    trunks: dict
    entry_vias: dict


def mim(name, instance, sizes, folder=DEVICES):
    parameters = {"w": parameter(instance, "w", sizes), "l": parameter(instance, "l", sizes)}
    cell = generate(name, instance[1], parameters, folder)
    device = Device(name, cell, rect(*cell.bounding_box()[0], *cell.bounding_box()[1]))
    device.plate = max(boxes(cell, "m3"), key=lambda box: width(box) * height(box))
    device.capm = boxes(cell, "capm")[0]
    device.top_plate = max(boxes(cell, "m4"), key=lambda box: width(box) * height(box))
    return device


def resistor(name, instance, sizes):
    """A res_high_po drawn as an even number of equal segments side by side, joined in series by m1."""
    strip = parameter(instance, "w", sizes)
    total = parameter(instance, "l", sizes)
    key = next((value for value in RESISTOR_CELLS if abs(value - strip) < 1e-6), None)
    if key is None:
        raise ValueError(f"{name}: no generator cell for a {strip} um res_high_po")
    on_grid = lambda length: abs(length / GRID - round(length / GRID)) < 1e-6
    count = next((n for n in range(2, 200, 2) if total / n <= SEGMENT_MAX and on_grid(total / n)), None)
    if count is None:
        raise ValueError(f"{name}: {total} um does not split into even segments on the grid")
    segment = total / count
    model = f"sky130_fd_pr__res_high_po_{RESISTOR_CELLS[key]}"
    cell = generate(name, model, {"w": strip, "l": segment, "nx": count, "guard": 1, "viagl": 100, "viagr": 100})
    device = Device(name, cell, rect(*cell.bounding_box()[0], *cell.bounding_box()[1]))
    pads = [box for box in boxes(cell, "m1") if width(box) < 0.5]
    device.top_pads = sorted(box for box in pads if box[1] > 0)
    device.bottom_pads = sorted(box for box in pads if box[3] < 0)
    if len(device.top_pads) != count or len(device.bottom_pads) != count:
        raise RuntimeError(f"{name}: {len(device.top_pads)} and {len(device.bottom_pads)} pads for {count} segments")
    device.segments = list(zip(device.bottom_pads, device.top_pads))
    return device, count, segment


def series(block, placed):
    """Join a resistor's segments in series; return the two terminal stacks on m3, both at its local bottom."""
    device = placed.device
    for index in range(len(device.segments) - 1):
        side = 1 if index % 2 == 0 else 0
        first, second = device.segments[index][side], device.segments[index + 1][side]
        if side == 1:
            jumper = (first[0], first[3] - STACK[1], second[2], first[3])
        else:
            jumper = (first[0], first[1], second[2], first[1] + STACK[1])
        block.box("m1", placed.map(rect(*jumper)))
    stacks = []
    for pad in (device.segments[0][0], device.segments[-1][0]):
        x = centre(pad)[0]
        local = rect(x - STACK[0] / 2, pad[1], x + STACK[0] / 2, pad[1] + STACK[1])
        box = placed.map(local)
        block.stack(box, "m1", "m3")
        stacks.append(box)
    return stacks


def top_tab(plate):
    """An m4 tab above a capacitor's top plate, and its via4 landing clear of the plate's via3."""
    return (rect(plate[0], plate[3] - 0.3, plate[2], plate[3] + TAB),
            rect(plate[0], plate[3], plate[2], plate[3] + TAB))


def check_units(models):
    """The bank's schematic against the floorplan: its units, their sizes and each capacitor's plates."""
    units = sorted({name[2:] for name in models if re.fullmatch(r"XS\d[A-Z]", name)})
    if units != sorted(BANK_ORDER):
        raise ValueError(f"trim_bank: units {units} differ from the floorplan's {BANK_ORDER}")
    for name in models:
        if name.startswith(("XC", "XS", "XR")):
            reference = {"XC": "XC0AP", "XS": "XS0A", "XR": "XRA0A"}[name[:2]]
            if models[name][1:] != models[reference][1:]:
                raise ValueError(f"trim_bank: {name} is not sized as {reference}")
    for unit in units:
        nets = terminals(models[f"XS{unit}"])
        for side, net, _, role, _ in BANK_SIDES:
            plates = models[f"XC{unit}{side}"][0]
            if plates != [net, nets[role]]:
                raise ValueError(f"trim_bank: XC{unit}{side} has {plates[0]} on its top plate and {plates[1]} on "
                                 f"its bottom plate, the floorplan needs {net} and {nets[role]}")


def draw_bank(sizes, models):
    block = Block("trim_bank")
    check_units(models)
    unit_cap = mim("trim_mim", models["XC0AP"], sizes)
    res, count, segment = resistor("trim_res", models["XRA0A"], sizes)
    log(f"trim_bank: res_high_po of {count} segments of {segment:g} um in series")
    switch = chain_device("XS0A", models["XS0A"], sizes)
    switch.name = switch.cell.name = "trim_switch"
    inverters = {name: chain_device(name, models[name], sizes) for name in
                 ("XMI0N", "XMI0P", "XMI1N", "XMI1P", "XMI2N", "XMI2P")}
    for name, device in inverters.items():
        device.cell.name = device.name = "trim_" + name.lower()

    # set the columns
    plate, capm = unit_cap.plate, unit_cap.capm
    pitch = max(width(plate) + SLOT_GAP, width(res.box) + SLOT_GAP, plate[2] - capm[0] + CAPM_CLEAR,
                capm[2] - plate[0] + CAPM_CLEAR)
    columns = {unit: pitch * (index + 0.5) for index, unit in enumerate(BANK_ORDER)}

    # lay the band: switch row on the axis, channels above and below
    switch_half = height(switch.box) / 2
    inverter_row = sum(max(width(inverters[f"XMI{bit}N"].box), width(inverters[f"XMI{bit}P"].box)) + DEVICE_GAP
                       for bit in "012")
    right = pitch * len(BANK_ORDER) + DEVICE_GAP + inverter_row + 2.4
    trunks, upper = channel(block, UPPER_CHANNEL, switch_half + BANK_CHANNEL_GAP, 1, 0, right)
    lower_trunks, lower = channel(block, LOWER_CHANNEL, -switch_half - BANK_CHANNEL_GAP, -1, 0, right)
    trunks.update(lower_trunks)
    slot_edge = max(upper, -lower) + BANK_CHANNEL_GAP

    # place a capacitor over a resistor in each slot, out_p above the band and out_n mirrored below it
    res_y = slot_edge - res.box[1]
    stack_top = res.segments[0][0][1] + STACK[1]
    capm_bottom = stack_top + PLATE_CLEAR
    mim_x = -centre(unit_cap.capm)[0]
    mim_y = capm_bottom - unit_cap.capm[1]
    tab, landing = top_tab(unit_cap.top_plate)
    via_boxes = {"out_p": [], "out_n": []}
    for unit in BANK_ORDER:
        x = columns[unit]
        placed = block.place(switch, x - centre(switch.box)[0], 0.0)
        nets = terminals(models[f"XS{unit}"])
        node_x = x + centre(res.segments[0][0])[0]
        straps, _ = wire_mos(block, placed, nets, {"gate": x, "drain": node_x, "source": node_x}, trunks,
                             skip=("source", "drain"))
        for side, net, sign, role, body in BANK_SIDES:
            resistor_placed = block.place(res, x, sign * res_y, sign < 0)
            cap = block.place(unit_cap, x + mim_x, sign * (res_y + mim_y), sign < 0)
            stacks = series(block, resistor_placed)
            ring_body(block, resistor_placed, trunks[body])

            # join the bottom plate, the near end of the resistor and the switch
            near_plate = cap.map(unit_cap.plate)[1 if sign > 0 else 3] + sign * 0.5
            near_strap = straps[role][1 if sign > 0 else 3] + sign * TRACK_SPACE / 2
            track = block.box("m3", (node_x - TRACK / 2, near_strap, node_x + TRACK / 2, near_plate))
            block.cuts("m2", straps[role], track)

            # take the far end of the resistor to the bit's off trunk
            off_trunk = trunks[f"off{unit[0]}"]
            span = union([stacks[1], off_trunk])
            track = block.box("m3", (stacks[1][0], span[1], stacks[1][2], span[3]))
            block.cuts("m2", off_trunk, track)

            # tab the top plate out to the strip
            block.box("m4", cap.map(tab))
            via_boxes[net].append(cap.map(landing))

    # gather the outputs on m5 strips along the far edges, each fed by a leg from the quad's trunk
    # The strips stay off the capacitors and the band, which keeps the outputs' coupling to a, b and off low.
    entry_x = -ENTRY
    planes, entries, entry_vias = {}, {}, {}
    spans = {"out_p": (OUT_GAP / 2, OUT_GAP / 2 + OUT_WIDTH), "out_n": (-OUT_GAP / 2 - OUT_WIDTH, -OUT_GAP / 2)}
    for net, sign in (("out_p", 1), ("out_n", -1)):
        row = union(via_boxes[net])
        strip = block.box("m5", (entry_x, row[1] - STRIP_MARGIN, right, row[3] + STRIP_MARGIN))
        near = strip[1] if sign > 0 else strip[3]
        leg = block.box("m5", (entry_x, sign * PLANE_GAP / 2, entry_x + LEG, near))
        for box in via_boxes[net]:
            block.cuts("m4", box, strip)
        planes[net] = strip
        entries[net] = block.box("m4", (entry_x, spans[net][0], entry_x + LEG, spans[net][1]))
        entry_vias[net] = (overlap(entries[net], leg), block.cuts("m4", entries[net], leg))

    # place the inverters at the right end: NMOS above the band, PMOS below it, one column a bit
    x = pitch * len(BANK_ORDER) + DEVICE_GAP
    for bit in "012":
        step = max(width(inverters[f"XMI{bit}{kind}"].box) for kind in "NP")
        for kind, sign in (("N", 1), ("P", -1)):
            device = inverters[f"XMI{bit}{kind}"]
            y = sign * (slot_edge + height(device.box) / 2)
            placed = block.place(device, x + step / 2 - centre(device.box)[0], y - centre(device.box)[1])
            nets = terminals(models[f"XMI{bit}{kind}"])
            cx = centre(placed.box)[0]
            wire_mos(block, placed, nets, {"gate": cx, "source": cx - TRACK_PITCH, "drain": cx + TRACK_PITCH},
                     trunks)
        x += step + DEVICE_GAP

    # join the supplies in spines at the right end
    spines = {}
    spine_x = right - 1.0
    spines["vss"] = block.box("m3", (spine_x - 0.5, trunks["vss_low"][1], spine_x + 0.5, trunks["vss"][3]))
    block.cuts("m2", trunks["vss"], spines["vss"])
    block.cuts("m2", trunks["vss_low"], spines["vss"])
    spine_x -= 1.4
    spines["vdd"] = block.box("m3", (spine_x - 0.5, trunks["vdd"][1], spine_x + 0.5, trunks["vdd"][3]))
    block.cuts("m2", trunks["vdd"], spines["vdd"])

    for net in ("trim0", "trim1", "trim2"):
        block.label(net, "m2", rect(trunks[net][2] - 0.5, trunks[net][1], trunks[net][2], trunks[net][3]))
    for net, box in planes.items():
        block.label(net, "m5", rect(box[2] - 1.6, box[1], box[2], box[3]))
    for net, box in spines.items():
        block.label(net, "m3", box)
    box = union([*planes.values(), *trunks.values()])
    return Bank(block, box, entries, planes, spines, trunks, entry_vias)


# Core
CHAIN_GAP = 1.0
BANK_OVERLAP = 0.5
SPINE = 0.8
SPINE_SPACE = 0.6
LEFT_SPINES = ("vss", "vdd", "en")


@dataclass
class Core:
    block: Block
    box: tuple
    quad: Quad
    chain: Chain
    bank: Bank
    chains: dict
    bank_x: float
    routes: dict


def draw_core(sizes, cells):
    block = Block("core")
    quad = draw_quad(sizes, cells["quad"])
    chain = draw_chain(sizes, cells["lo_chain"], width(quad.box) / 4)
    bank = draw_bank(sizes, cells["trim_bank"])

    # place the quad in the middle, chain A below, chain B mirrored above, the bank on the right
    block.cell.add(gdstk.Reference(quad.block.cell, (0, 0)))
    chain_y = {"A": snap(quad.box[1] - CHAIN_GAP), "B": snap(quad.box[3] + CHAIN_GAP)}
    block.cell.add(gdstk.Reference(chain.block.cell, (0, chain_y["A"])))
    block.cell.add(gdstk.Reference(chain.block.cell, (0, chain_y["B"]), x_reflection=True))
    # The bank is reflected, so that its out_p side meets out_p below the axis after the quad's twist.
    bank_x = snap(quad.out["out_p"][-1][2] - BANK_OVERLAP - bank.entries["out_p"][0])
    block.cell.add(gdstk.Reference(bank.block.cell, (bank_x, 0), x_reflection=True))
    chains = {
        side: {
            "trunks": {net: moved(0, chain_y[side], side == "B", box) for net, box in chain.trunks.items()},
            "bar": moved(0, chain_y[side], side == "B", chain.cs_bar),
            "box": moved(0, chain_y[side], side == "B", chain.box),
        }
        for side in "AB"
    }

    # bridge each source bus to its chain's switch drains on m4
    bridges = {}
    for side, net in (("A", "cs_a"), ("B", "cs_b")):
        bus, bar = quad.buses[net], chains[side]["bar"]
        span = union([bus, bar])
        bridges[net] = block.box("m4", (max(bus[0], bar[0]), span[1], min(bus[2], bar[2]), span[3]))

    # join both chains in spines on the left, with the quad's ring on vss
    left = min(quad.box[0], chains["A"]["box"][0]) - SPINE_SPACE
    spines = {}
    for index, net in enumerate(LEFT_SPINES):
        x1 = left - index * (SPINE + SPINE_SPACE)
        low, high = chains["A"]["trunks"][net], chains["B"]["trunks"][net]
        spine = block.box("m3", (x1 - SPINE, low[1], x1, high[3]))
        spines[net] = spine
        for trunk in (low, high):
            extension = block.box("m2", (spine[0], trunk[1], trunk[0] + 1.0, trunk[3]))
            block.cuts("m2", extension, spine)
    tap = quad.vss_tap
    strap_box = block.box("m2", (spines["vss"][0], tap[1], tap[0] + 0.5, tap[3]))
    block.cuts("m2", strap_box, spines["vss"])

    # carry the bank's supplies to both chains
    for net in ("vss", "vdd"):
        spine = moved(bank_x, 0, True, bank.spines[net])
        low, high = chains["A"]["trunks"][net], chains["B"]["trunks"][net]
        block.box("m3", (spine[0], low[1], spine[2], high[3]))
        for trunk in (low, high):
            extension = block.box("m2", (trunk[2] - 1.0, trunk[1], spine[2], trunk[3]))
            block.cuts("m2", extension, rect(spine[0], trunk[1], spine[2], trunk[3]))

    # label the ports
    bank_box = lambda box: moved(bank_x, 0, True, box)
    labels = [
        ("vdd", "m3", spines["vdd"]), ("vss", "m3", spines["vss"]), ("en", "m3", spines["en"]),
        ("g_p", "m3", quad.gates["g_p"]), ("g_n", "m3", quad.gates["g_n"]),
        ("lo_p", "m2", rect(chains["A"]["trunks"]["lo"][0], chains["A"]["trunks"]["lo"][1],
                            chains["A"]["trunks"]["lo"][0] + 1.0, chains["A"]["trunks"]["lo"][3])),
        ("lo_n", "m2", rect(chains["B"]["trunks"]["lo"][0], chains["B"]["trunks"]["lo"][1],
                            chains["B"]["trunks"]["lo"][0] + 1.0, chains["B"]["trunks"]["lo"][3])),
        ("cs_a", "m4", quad.buses["cs_a"]), ("cs_b", "m4", quad.buses["cs_b"]),
    ]
    for net in ("trim0", "trim1", "trim2"):
        trunk = bank_box(bank.trunks[net])
        labels.append((net, "m2", rect(trunk[2] - 1.0, trunk[1], trunk[2], trunk[3])))
    for net in ("out_p", "out_n"):
        plane = bank_box(bank.planes[net])
        labels.append((net, "m5", rect(plane[2] - 1.6, plane[1], plane[2], plane[3])))
    for text, layer, box in labels:
        block.label(text, layer, box)

    box = union([quad.box, chains["A"]["box"], chains["B"]["box"], bank_box(bank.box),
                 *spines.values()])
    routes = {"bridges": bridges, "spines": spines}
    return Core(block, box, quad, chain, bank, chains, bank_x, routes)


# Resistance from the drawing
FINGER_STEPS = 10
QUAD_GM = 22e-3
RG_GM_MAX = 0.2
RAIL_MAX = 0.3


def solve(edges, injections, ground):
    """Node voltages of a resistor network fed by currents into its nodes, one node at 0 V."""
    names = sorted({node for first, second, _ in edges for node in (first, second)} | set(injections), key=str)
    if ground not in names:
        raise ValueError(f"ground {ground} is not in the network")
    for first, second, value in edges:
        if not value > 0:
            raise ValueError(f"resistor {first}-{second} of {value} ohm")
    index = {name: i for i, name in enumerate(name for name in names if name != ground)}
    conductance = np.zeros((len(index), len(index)))
    current = np.zeros(len(index))
    for first, second, value in edges:
        for a, b in ((first, second), (second, first)):
            if a in index:
                conductance[index[a], index[a]] += 1 / value
                if b in index:
                    conductance[index[a], index[b]] -= 1 / value
    for node, amount in injections.items():
        if node in index:
            current[index[node]] += amount
    try:
        voltages = np.linalg.solve(conductance, current)
    except np.linalg.LinAlgError:
        raise ValueError("the network has a node with no path to ground") from None
    result = {name: float(voltages[i]) for name, i in index.items()}
    result[ground] = 0.0
    return result


def drop(edges, loads, ground):
    """Mean and worst voltage of the loads, each drawing an equal share of 1 A, so ohms."""
    share = 1.0 / len(loads)
    voltages = solve(edges, {node: share for node in loads}, ground)
    values = [voltages[node] for node in loads]
    return sum(values) / len(values), max(values)


def line(edges, start, end, resistance, steps, prefix):
    """A uniform line split into steps, returning its inner nodes."""
    nodes = [start] + [f"{prefix}{index}" for index in range(1, steps)] + [end]
    for first, second in zip(nodes, nodes[1:]):
        edges.append((first, second, resistance / steps))
    return nodes[1:-1]


def chain_along(edges, points, sheet, span, prefix):
    """Nodes along a straight wire at the given x positions, joined by its sheet resistance."""
    ordered = sorted(set(points))
    for first, second in zip(ordered, ordered[1:]):
        edges.append((f"{prefix}{first:.3f}", f"{prefix}{second:.3f}", sheet * (second - first) / span))
    return {x: f"{prefix}{x:.3f}" for x in ordered}


def head_contacts(device, pad, top):
    cell = device.cell
    inside = lambda layer: [box for box in boxes(cell, layer) if overlap(box, grow(pad, 0.05))]
    licons, mcons = inside("licon"), inside("mcon")
    if not licons or not mcons:
        raise RuntimeError(f"{device.name}: gate pad {pad} has no contact")
    licon = licons[0]
    extension = licon[1] - device.diff[3] if top else device.diff[1] - licon[3]
    return len(licons), len(mcons), extension


def gate_resistance(core, values):
    quad, wiring = core.quad, core.quad.wiring
    unit = quad.unit
    poly = [box for box in boxes(unit.cell, "poly") if overlap(box, unit.diff)]
    finger = height(unit.diff)
    length = width(poly[0])
    fingers = len(poly)
    ends = {}
    for side, pads in (("upper", unit.top_pads), ("lower", unit.bottom_pads)):
        if len(pads) != fingers:
            raise RuntimeError(f"{unit.name}: {len(pads)} {side} gate pads for {fingers} fingers")
        licons, mcons, extension = head_contacts(unit, pads[0], side == "upper")
        ends[side] = (values["poly"] * extension / length + values["licon_poly"] / licons + values["mcon"] / mcons,
                      licons, mcons, extension)
    distributed = values["poly"] * finger / length
    log(f"gate: {fingers} fingers of {finger:g}/{length:g} um a unit, poly {distributed:.1f} ohm a finger, "
        + ", ".join(f"{side} head {value:.1f} ohm ({extension:.3f} um of poly, {licons} licon, {mcons} mcon)"
                    for side, (value, licons, mcons, extension) in ends.items()))

    riser_x = {net: centre(box)[0] for net, box in zip(("g_p", "g_n"), (quad.gates["g_p"], quad.gates["g_n"]))}
    results = {}
    for device in ("XM1", "XM2", "XM3", "XM4"):
        net = next(nodes[1] for _, name, _, nodes in quad.units if name == device)
        edges, loads = [], []
        # ground the riser at its middle and join the gate trunks to it
        trunks = [trunk for trunk in wiring["gate_vias"] if trunk[0] < riser_x[net] < trunk[2]]
        riser = quad.gates[net]
        riser_nodes = chain_along(edges, [centre(t)[1] for t in trunks] + [centre(riser)[1]], values["m3"],
                                  width(riser), f"{net}_riser_")
        ground = riser_nodes[centre(riser)[1]]
        trunk_nodes = {}
        for trunk in trunks:
            jogs = [jog for jog in wiring["jogs"] if jog["trunk"] == trunk]
            points = [riser_x[net]] + [jog["x"] for jog in jogs]
            tag = f"{net}_trunk_{trunk[1]:.3f}_"
            trunk_nodes[trunk] = chain_along(edges, points, values["m2"], height(trunk), tag)
            edges.append((trunk_nodes[trunk][riser_x[net]], riser_nodes[centre(trunk)[1]],
                          values["via2"] / wiring["gate_vias"][trunk]))
        for index, jog in enumerate(j for j in wiring["jogs"] if j["device"] == device):
            side = "upper" if centre(jog["jog"])[1] > centre(jog["trunk"])[1] else "lower"
            edges.append((trunk_nodes[jog["trunk"]][jog["x"]], ("bar", jog["x"], side), values["via1"] / jog["via1"]))
        for jog_x in {j["x"] for j in wiring["jogs"] if j["device"] == device}:
            # model one unit's fingers as one line between its two bars
            upper, lower = ("bar", jog_x, "lower"), ("bar", jog_x, "upper")
            inner = line(edges, (jog_x, "head_u"), (jog_x, "head_l"), distributed / fingers, FINGER_STEPS,
                         f"{device}_{jog_x:.3f}_")
            edges.append((upper, (jog_x, "head_u"), ends["upper"][0] / fingers))
            edges.append((lower, (jog_x, "head_l"), ends["lower"][0] / fingers))
            loads += inner
        mean, worst = drop(edges, loads, ground)
        results[device] = mean
    return results, distributed, ends


def rail_resistance(core, values):
    quad, chain = core.quad, core.chain
    results = {}
    for side, net in (("A", "cs_a"), ("B", "cs_b")):
        edges, loads = [], []
        bus = quad.buses[net]
        bar = core.chains[side]["bar"]
        segments = [stack for stack in chain.stacks if stack["name"].startswith(CHAIN_SWITCH)]
        rails = [rail for rail in quad.rails if rail["net"] == net]
        points = sorted(set([stack["x"] for stack in segments] + [centre(rail["rail"])[0] for rail in rails]))
        # the bridge to the chain widens the m4 sheet where it runs beside the bus
        bridge = core.routes["bridges"][net]
        bus_nodes = {x: f"{net}_bus_{x:.3f}" for x in points}
        for first, second in zip(points, points[1:]):
            inside = bridge[0] <= first and second <= bridge[2]
            span = height(union([bus, bridge])) if inside else height(bus)
            edges.append((bus_nodes[first], bus_nodes[second], values["m4"] * (second - first) / span))
        for stack in segments:
            vias = values["via1"] / stack["via1"] + values["via2"] / stack["via2"] + values["via3"] / stack["via3"]
            riser = values["m4"] * abs(centre(bus)[1] - centre(bar)[1]) / stack["width"]
            edges.append(("switch", bus_nodes[stack["x"]], vias + riser))
        for index, rail in enumerate(rails):
            length = abs(centre(rail["contact"])[1] - centre(rail["source"])[1])
            value = (values["via3"] / rail["via3"] + values["m3"] * length / width(rail["rail"])
                     + values["via2"] / rail["via2"] + values["via1"] / rail["via1"])
            edges.append((bus_nodes[centre(rail["rail"])[0]], f"unit{index}", value))
            loads.append(f"unit{index}")
        results[net] = drop(edges, loads, "switch")
    return results


def route_resistance(core, values):
    quad, bank = core.quad, core.bank
    results = {}
    for net in ("out_p", "out_n"):
        edges, loads = [], []
        left, right = quad.out[net]
        landing, count = bank.entry_vias[net]
        entry_x = centre(landing)[0] + core.bank_x
        twist = quad.twist[net]
        if "jumper" in twist:
            joints = [centre(box)[0] for box in twist["landings"]]
            cross = (sum(values["via4"] / via for via in twist["via4"])
                     + values["m5"] * (joints[1] - joints[0]) / height(twist["jumper"]))
        else:
            link = twist["connector"]
            joints = [centre(link)[0]] * 2
            cross = values["m4"] * (height(link) - OUT_WIDTH) / width(link)
        columns = [column for column in quad.wiring["columns"] if column["net"] == net]
        nodes = {
            "left": chain_along(edges, [joints[0]] + [c["x"] for c in columns if c["trunk"] == left], values["m4"],
                                height(left), f"{net}_left_"),
            "right": chain_along(edges, [joints[1], entry_x] + [c["x"] for c in columns if c["trunk"] == right],
                                 values["m4"], height(right), f"{net}_right_"),
        }
        edges.append((nodes["left"][joints[0]], nodes["right"][joints[1]], cross))
        edges.append((nodes["right"][entry_x], "plane", values["via4"] / count))
        for index, column in enumerate(columns):
            riser, trunk = column["riser"], column["trunk"]
            top = f"{net}_riser{index}"
            side = "left" if trunk == left else "right"
            edges.append((nodes[side][column["x"]], top, values["via3"] / column["via3"]))
            for row, (box, via2) in enumerate(zip(column["straps"], column["via2"])):
                length = abs(centre(box)[1] - centre(trunk)[1])
                edges.append((top, f"{net}_drain{index}_{row}", values["m3"] * length / width(riser)
                              + values["via2"] / via2))
                loads.append(f"{net}_drain{index}_{row}")
        results[net] = drop(edges, loads, "plane")
    return results


def report(core):
    tech = kit_root() / MAGIC_TECH
    values = extraction_values(tech)
    log(f"resistance values from {tech}, nominal extract variant: sheet (ohm/sq) poly {values['poly']:g}, "
        f"m1 {values['m1']:g}, m2 {values['m2']:g}, m3 {values['m3']:g}, m4 {values['m4']:g}, m5 {values['m5']:g}; "
        f"contact (ohm each) poly licon {values['licon_poly']:g}, mcon {values['mcon']:g}, via1 {values['via1']:g}, "
        f"via2 {values['via2']:g}, via3 {values['via3']:g}, via4 {values['via4']:g}")
    gates, _, _ = gate_resistance(core, values)
    failures = []
    figures = {"r_gate_ohm": dict(gates), "rail_ohm": {}, "route_ohm": {}}
    for device, value in gates.items():
        product = value * QUAD_GM
        log(f"r_g {device}: {value:.2f} ohm from its gate port through trunks, bars, heads and fingers; "
            f"r_g*gm {product:.3f} at {QUAD_GM * 1e3:g} mS (limit {RG_GM_MAX:g})")
        if product >= RG_GM_MAX:
            failures.append(f"r_g*gm of {device} is {product:.3f}")
    for net, (mean, worst) in rail_resistance(core, values).items():
        figures["rail_ohm"][net] = {"mean": mean, "worst": worst}
        log(f"rail {net}: {mean:.3f} ohm mean, {worst:.3f} ohm worst, from the switch NMOS drain to its pair's "
            f"source fingers (limit {RAIL_MAX:g})")
        if worst >= RAIL_MAX:
            failures.append(f"rail {net} is {worst:.3f} ohm")
    routes = route_resistance(core, values)
    for net, (mean, worst) in routes.items():
        figures["route_ohm"][net] = {"mean": mean, "worst": worst}
        log(f"route {net}: {mean:.3f} ohm mean, {worst:.3f} ohm worst, from the quad's drains to the via4 onto the "
            f"trim bank's m5 leg")
    lengths = {net: sum(width(box) for box in core.quad.out[net]) for net in ("out_p", "out_n")}
    vias = {net: core.bank.entry_vias[net][1] for net in ("out_p", "out_n")}
    if abs(lengths["out_p"] - lengths["out_n"]) > 2 * TWIST_HALF or vias["out_p"] != vias["out_n"]:
        failures.append(f"out_p and out_n routes differ: trunks {lengths}, entry vias {vias}")
    return failures, figures


# Picture
PICTURE_LAYERS = (("diff", "#3a9d3a"), ("poly", "#c03030"), ("m1", "#3050c0"), ("m2", "#c040c0"),
                  ("m3", "#20b0b0"), ("m4", "#e0a020"), ("capm", "#e0e020"), ("m5", "#906040"))


def draw_picture(core, path, title, source, width_inches=10.0):
    """A picture of a drawn block's main layers and port labels."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    box = core.box
    aspect = height(box) / width(box)
    figure, axes = plt.subplots(figsize=(width_inches, width_inches * aspect + 0.6))
    polygons = core.block.cell.get_polygons()
    for layer, colour in PICTURE_LAYERS:
        number, kind = LAYERS[layer]
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == (number, kind)]
        alpha = 0.15 if layer == "m5" else 0.45
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=layer))
    for text, _, (x, y) in core.block.labels:
        axes.text(x, y, text, fontsize=6, ha="center", va="center")
    axes.set_xlim(box[0], box[2])
    axes.set_ylim(box[1], box[3])
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=len(PICTURE_LAYERS), fontsize=7, frameon=False)
    axes.set_title(f"{title}, {width(box):.1f} x {height(box):.1f} um", fontsize=9)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110, bbox_inches="tight", metadata={"Description": f"Generated by {source}"})
    plt.close(figure)
    return path


def read_cells(folder=CELLS):
    return {name: instances(folder / f"{name}.spice") for name in ("quad", "lo_chain", "trim_bank")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the mixer core")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--picture", type=Path, default=PICTURE)
    parser.add_argument("--cells", type=Path, default=CELLS, help="folder of the cell files and sizes.spice")
    arguments = parser.parse_args(argv)
    start = time.time()
    sizes = size_values(arguments.cells / "sizes.spice")
    core = draw_core(sizes, read_cells(arguments.cells))
    write_gds(core.block, arguments.gds)
    log(f"core: {width(core.box):.1f} x {height(core.box):.1f} um, written to {arguments.gds}")
    draw_picture(core, arguments.picture, "sacupmixer core", "sacupmixer/layout.py (make core) from build/core/core.gds")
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
