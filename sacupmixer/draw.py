# Drawing primitives

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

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

# Tap rings
TAP_WIDTH = 0.41
LICON = 0.17
LICON_SPACE = 0.17
TAP_IMPLANT = 0.125

MAGIC_RC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
MAGIC_TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"

# Straps, tracks and channels
STRAP_INSET = 0.25
STRAP_SPLIT = 0.1
# m2 wider than 3 um needs 0.28 um to its neighbour (m2.3ab)
WIDE_STRAP, WIDE_SPLIT = 3.0, 0.15
TRACK = 0.4
TRACK_PITCH = 0.7
TRACK_SPACE = 0.4
JOG = 0.36
CHANNEL_SPACE = 0.4

# Passives
RESISTOR_CELLS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
STACK = (0.4, 0.5)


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


# Resistance networks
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
    for first, second, value in edges:
        for a, b in ((first, second), (second, first)):
            if a in index:
                conductance[index[a], index[a]] += 1 / value
                if b in index:
                    conductance[index[a], index[b]] -= 1 / value
    try:
        voltages = np.linalg.solve(conductance, [injections.get(name, 0.0) for name in index])
    except np.linalg.LinAlgError:
        raise ValueError("the network has a node with no path to ground") from None
    return {**{name: float(voltages[i]) for name, i in index.items()}, ground: 0.0}


def drop(edges, loads, ground):
    """Mean and worst voltage of the loads, each drawing an equal share of 1 A, so ohms."""
    voltages = solve(edges, {node: 1.0 / len(loads) for node in loads}, ground)
    values = [voltages[node] for node in loads]
    return sum(values) / len(values), max(values)


def line(edges, start, end, resistance, steps, prefix):
    """A uniform line split into steps, returning its inner nodes."""
    nodes = [start] + [f"{prefix}{index}" for index in range(1, steps)] + [end]
    for first, second in zip(nodes, nodes[1:]):
        edges.append((first, second, resistance / steps))
    return nodes[1:-1]


def chain_along(edges, points, sheet, span, prefix):
    """Nodes along a straight wire at the given positions, joined by its sheet resistance."""
    ordered = sorted(set(points))
    for first, second in zip(ordered, ordered[1:]):
        edges.append((f"{prefix}{first:.3f}", f"{prefix}{second:.3f}", sheet * (second - first) / span))
    return {x: f"{prefix}{x:.3f}" for x in ordered}


# Cell files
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


def generate(name, device, parameters, folder):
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


def mos(name, model, finger, length, fingers, guard, folder):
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


def guarded(name, instance, sizes, folder, fingers=None):
    """A guarded MOS of a cell file's instance, or one part of it with fewer fingers."""
    total, length = parameter(instance, "w", sizes), parameter(instance, "l", sizes)
    count = int(parameter(instance, "nf", sizes, 1))
    if fingers:
        total, count = total * fingers / count, fingers
    return mos(name, instance[1], total / count, length, count, True, folder)


# Blocks and placed devices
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

    def place(self, device, x, y, mirror=False, flip=False):
        """Place a device, reflected about its own x-axis if mirror and about its own y-axis if flip."""
        rotation = math.pi if flip else 0
        self.cell.add(gdstk.Reference(device.cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror != flip))
        return Placed(device, snap(x), snap(y), mirror, flip)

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


def moved(placed_x, placed_y, mirror, box, flip=False):
    """A box placed at (placed_x, placed_y), reflected about its own x-axis first if mirror, y-axis if flip."""
    x0, y0, x1, y1 = box
    if mirror:
        y0, y1 = -y1, -y0
    if flip:
        x0, x1 = -x1, -x0
    return rect(x0 + placed_x, y0 + placed_y, x1 + placed_x, y1 + placed_y)


@dataclass
class Placed:
    device: Device
    x: float
    y: float
    mirror: bool
    flip: bool = False

    def map(self, box):
        return moved(self.x, self.y, self.mirror, box, self.flip)

    @property
    def box(self):
        return self.map(self.device.box)

    @property
    def diff(self):
        return self.map(self.device.diff)

    @property
    def strips(self):
        return sorted(self.map(box) for box in self.device.strips)

    def pads(self, side):
        """Gate pads on the upper or the lower side, as placed."""
        local = self.device.top_pads if (side == "upper") != self.mirror else self.device.bottom_pads
        return [self.map(box) for box in local]


def strap(block, placed, parity, y0, y1, reach=None, island=None):
    """An m2 strap across the device, with via1 on every strip of one parity (0: even, 1: odd).

    Given an island width, each strip gets an m2 island of its own instead, and the list of islands is returned.
    """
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
    if island:
        return [block.box("m2", (centre(patch)[0] - island / 2, y0, centre(patch)[0] + island / 2, y1))
                for patch in patches], count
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


# Guarded devices and channels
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
    split = WIDE_SPLIT if half - inset > WIDE_STRAP else STRAP_SPLIT
    if single:
        spans = {"source": (diff[1], diff[3]), "drain": (diff[1], diff[3])}
    else:
        spans = {"drain": (centre_y + split, diff[3] - inset),
                 "source": (diff[1] + inset, centre_y - split)}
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


def ring_tab(block, placed, left, y0, y1):
    """An m1 tab over the left or right side of a device's ring, widened for via1."""
    device = placed.device
    sides = sorted(placed.map(box) for box in boxes(device.cell, "m1")
                   if box not in device.strips and box not in device.top_pads and box not in device.bottom_pads)
    side = sides[0] if left else sides[-1]
    x0, x1 = (side[2] - JOG, side[2]) if left else (side[0], side[0] + JOG)
    return block.box("m1", (min(x0, side[0]), y0, max(x1, side[2]), y1))


def rise(block, terminal, trunk):
    """An m3 track from a terminal straight to a trunk, with via2 onto the trunk."""
    track = block.box("m3", (terminal[0], min(terminal[1], trunk[1]), terminal[2], max(terminal[3], trunk[3])))
    block.cuts("m2", trunk, track)
    return track


def channel(block, layout, start, sign, x0, x1):
    """m2 trunks stacked from start, upward for a sign of 1, and the far edge of the last space."""
    trunks, y = {}, start
    for net, size in layout:
        trunks[net] = block.box("m2", (x0, y, x1, y + sign * size))
        y += sign * (size + CHANNEL_SPACE)
    return trunks, y


# Capacitors and resistors
def mim(name, instance, sizes, folder):
    parameters = {"w": parameter(instance, "w", sizes), "l": parameter(instance, "l", sizes)}
    cell = generate(name, instance[1], parameters, folder)
    device = Device(name, cell, rect(*cell.bounding_box()[0], *cell.bounding_box()[1]))
    device.plate = max(boxes(cell, "m3"), key=lambda box: width(box) * height(box))
    device.capm = boxes(cell, "capm")[0]
    device.top_plate = max(boxes(cell, "m4"), key=lambda box: width(box) * height(box))
    return device


def resistor(name, instance, sizes, folder, longest=5.0):
    """A res_high_po drawn as an even number of equal segments side by side, joined in series by m1."""
    strip = parameter(instance, "w", sizes)
    total = parameter(instance, "l", sizes)
    key = next((value for value in RESISTOR_CELLS if abs(value - strip) < 1e-6), None)
    if key is None:
        raise ValueError(f"{name}: no generator cell for a {strip} um res_high_po")
    on_grid = lambda length: abs(length / GRID - round(length / GRID)) < 1e-6
    count = next((n for n in range(2, 200, 2) if total / n <= longest and on_grid(total / n)), None)
    if count is None:
        raise ValueError(f"{name}: {total} um does not split into even segments on the grid")
    segment = total / count
    model = f"sky130_fd_pr__res_high_po_{RESISTOR_CELLS[key]}"
    cell = generate(name, model, {"w": strip, "l": segment, "nx": count, "guard": 1, "viagl": 100, "viagr": 100},
                    folder)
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


