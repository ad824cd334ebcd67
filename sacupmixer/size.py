# Device sizing

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from sacupmixer import spice
from sacupmixer.spice import read_sizes, size_values
from sacupmixer.tables import CORNERS, TABLES, TABLE_WIDTH, instance, junction, read_corner, vector

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
SIZES = CELLS / "sizes.spice"
WORK = ROOT / "build" / "size"
TYPICAL = "tt_1v80_27C"
SLOW_HOT = "ss_1v62_85C"
FINGER_STEP = 0.25

# The low-threshold device is chosen for its flicker noise, which the quad converts like the signal
QUAD_DEVICE = "nfet_lvt"
QUAD_GM = 20e-3
QUAD_CURRENT = 3.0e-3
# A long channel keeps the drain side linear at ff_1v98_n40C, where the gain and the drain swing are largest
QUAD_L = 0.6
QUAD_FINGERS = 48
QUAD_AREA_MIN = 40.0
QUAD_RDS_MIN = 1.5e3
QUAD_VOV_MIN = 0.24
QUAD_GM_TOLERANCE = 0.05

# The cascode's pole at the quad's drain node: gm of about 36 mS on about 0.45 pF is near 12 GHz
CASCODE_DEVICE = "nfet"
CASCODE_L = 0.15
CASCODE_FINGERS = 32
CASCODE_GM_ID = 12.0

# Bank levels: mid at half the supply, low near 0.2 V, from one divider of about 180 kohm
LEVEL_STRIP = 0.35
LEVEL_KOHM_PER_UM = 1.0
LEVEL_TOTAL_KOHM = 180.0
LEVEL_MID = 0.5
LEVEL_LOW = 0.11

SWITCH_L = 0.15
SWITCH_FINGERS = 32
SWITCH_CURRENT = 6e-3
SWITCH_RO_MAX = 10.0
SWITCH_FINGER_WIDTHS = np.arange(0.5, 6.0 + FINGER_STEP / 2, FINGER_STEP)
SWITCH_P_FRACTION = 3 / 8

DRIVER_L = 0.15
DRIVER_FANOUT = 3.9
LO_INPUT_MAX = 60e-15
# The pair overlap sets these ratios on the extracted core: a few percent at tt and at most 10 % at ss_1v62_85C,
# where overlap costs noise, with a gap left at ss_1v62_n40C. The enable PMOS holds the NOR's series stack fast
# at that cold corner, and beyond about eight times the lo device it narrowed the spread no further. The
# first-stage NMOS stays off 6.5 um fingers, where the kit's noise model returns NaN for it at ff_1v98_n40C
# with its drain near 0 V.
DRIVER_N_FRACTION = 0.368
ENABLE_P_FRACTION = 11.5
DRIVER_FINGERS = {"drv_n": 2, "drv_p": 8, "drv_e": 24}

TRIM_LSB = 52e-15
TRIM_L = 0.15
TRIM_FINGER = 6.5
TRIM_FINGER_COUNTS = range(2, 22, 2)
TRIM_BIAS_L = 50
TRIM_Q_MIN = 40
F_UNIT = 2.44e9
MIM_AREA = 2e-15
MIM_PERIMETER = 0.19e-15
MIM_SIDES = np.arange(3.0, 20.0 + 0.025, 0.05)

RREF_W = 1.41
RREF_RANGE = (5.0, 60.0)
RREF_STEPS = 20
RREF_TOLERANCE = 0.01
RREF_GRID = 0.01

# R_low is drawn in R_ref's strip width, so both track over process and temperature
RLOW_W = RREF_W
RLOW_RANGE = (10.0, 100.0)
RLOW_SHARE = 0.55
RLOW_STEPS = 20
RLOW_TOLERANCE = 0.005
RLOW_GRID = 0.01


def finger_round(width, fingers, step=FINGER_STEP):
    finger = max(step, round(width / fingers / step) * step)
    return fingers * finger


def device(prefix, width, length, fingers):
    values = {f"{prefix}_w": width, f"{prefix}_l": length, f"{prefix}_nf": fingers}
    values.update({f"{prefix}_{key}": value for key, value in junction(width, fingers).items()})
    return values


def gate_level(vgs, values, level):
    # take the strong-inversion crossing, scanning down from the top of the sweep
    above = np.nonzero(values >= level)[0]
    if len(above) == 0 or above[-1] == len(values) - 1:
        raise ValueError(f"level {level:g} not crossed in strong inversion")
    index = above[-1]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return vgs[index] + fraction * (vgs[index + 1] - vgs[index])


def operating_point(curve, width, current):
    # interpolate the table at the current density of a device of this width
    density = curve["id_a"] / curve["w_um"]
    if np.any(np.diff(density) <= 0):
        raise ValueError("drain current is not monotonic in Vgs")
    target = current / width
    if not density[0] < target < density[-1]:
        raise ValueError(f"current density {target:g} A/um outside the table")
    vgs = float(np.interp(np.log(target), np.log(density), curve["vgs_v"]))
    at = lambda name: float(np.interp(vgs, curve["vgs_v"], curve[name]))
    scale = width / curve["w_um"][0]
    gm = at("gm_s") * scale
    return {
        "vgs": vgs,
        "vth": at("vth_v"),
        "gm": gm,
        "gds": at("gds_s") * scale,
        "gm_id": gm / current,
        "vds": float(curve["vds_v"][0]),
    }


def bisect(function, low, high, target, tolerance, steps, snap=None):
    snap = snap or (lambda value: value)
    history = []

    def evaluate(point):
        if len(history) >= steps:
            raise RuntimeError(f"no result within {tolerance:.1%} of {target:g} after {steps} evaluations")
        value = function(point)
        history.append((point, value))
        return value

    def close(value):
        return abs(value - target) <= tolerance * abs(target)

    # check the bracket
    if not low < high:
        raise ValueError(f"empty interval {low:g} to {high:g}")
    low_value = evaluate(low)
    if close(low_value):
        return low, low_value, history
    high_value = evaluate(high)
    if close(high_value):
        return high, high_value, history
    if (low_value - target) * (high_value - target) > 0:
        raise RuntimeError(
            f"{target:g} not bracketed: {low_value:g} at {low:g}, {high_value:g} at {high:g}"
        )

    # halve until close
    while True:
        middle = snap((low + high) / 2)
        if middle <= low or middle >= high:
            raise RuntimeError(f"interval {low:g} to {high:g} closed before reaching {target:g}")
        value = evaluate(middle)
        if close(value):
            return middle, value, history
        if (value - target) * (low_value - target) > 0:
            low, low_value = middle, value
        else:
            high, high_value = middle, value


def format_sizes(groups, values, extra=None):
    lines = [
        "* Device sizes",
        "* Generated by sacupmixer/size.py (make size) from the device tables. Do not edit by hand.",
    ]
    for group in groups:
        lines.append(".param " + " ".join(f"{name}={number(values[name])}" for name, _ in group))
    if extra:
        lines.append(".param " + " ".join(f"{name}={number(value)}" for name, value in extra.items()))
    return "\n".join(lines) + "\n"


def add_missing(groups, names):
    """Append one .param card for the names that no card holds yet, leaving every card as it is."""
    present = {name for group in groups for name, _ in group}
    missing = [name for name in names if name not in present]
    if missing:
        groups.append([(name, "") for name in missing])
    return missing


def number(value):
    return value if isinstance(value, str) else f"{value:.6g}"


def mim_capacitance(width, length):
    return MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length)


def trim_lsb(mim_width, mim_length, switch_width, curve):
    # The switch's drain and source each load their MIM to ac ground when off: overlap to the
    # grounded gate plus junction, both taken per width from the table at Vgs = 0.
    overlap = (curve["cgg_total_f"][0] - curve["cgg_f"][0]) / 2 / curve["w_um"][0]
    junction_cap = curve["cbd_f"][0] / curve["w_um"][0]
    parasitic = switch_width * (overlap + junction_cap)
    mim = mim_capacitance(mim_width, mim_length)
    on = mim / 2
    off = 1 / (1 / mim + 1 / parasitic) / 2
    return on - off, on, parasitic


def gate_capacitance(curve):
    # per um at Vgs = vdd, the largest value in the sweep
    return curve["cgg_total_f"][-1] / curve["w_um"][-1]


def log(text):
    print(text, flush=True)


# quad
def size_quad(tables):
    curve = tables[TYPICAL][QUAD_DEVICE][QUAD_L]
    target = QUAD_GM / QUAD_CURRENT
    vgs = gate_level(curve["vgs_v"], curve["gm_id_per_v"], target)
    density = float(np.interp(vgs, curve["vgs_v"], curve["id_a"])) / TABLE_WIDTH
    exact = QUAD_CURRENT / density

    # take the matching and flicker floor where it is wider than the gm target
    floor = QUAD_AREA_MIN / QUAD_L
    width = finger_round(exact, QUAD_FINGERS)
    if width * QUAD_L < QUAD_AREA_MIN:
        width = QUAD_FINGERS * math.ceil(floor / QUAD_FINGERS / FINGER_STEP) * FINGER_STEP
    point = operating_point(curve, width, QUAD_CURRENT)
    rds = 1 / point["gds"]
    vov = 2 / point["gm_id"]
    area = width * QUAD_L
    log(
        f"quad: {QUAD_DEVICE} W {width:g} um ({QUAD_FINGERS} x {width / QUAD_FINGERS:g} um), L {QUAD_L:g} um: "
        f"gm/ID {target:.2f} /V at {QUAD_CURRENT * 1e3:.1f} mA needs {density * 1e6:.1f} uA/um at tt (W {exact:.1f} "
        f"um), and W*L of {QUAD_AREA_MIN:g} um2 needs W {floor:.1f} um; the wider, on the finger grid"
    )
    log(
        f"quad check at W {width:g} um, tt, Vds {point['vds']:.2f} V: gm {point['gm'] * 1e3:.2f} mS, "
        f"gm/ID {point['gm_id']:.2f} /V, Vov 2*ID/gm {vov:.3f} V, Vgs {point['vgs']:.3f} V, "
        f"Vgs-Vth {point['vgs'] - point['vth']:.3f} V, W*L {area:.1f} um2, rds {rds / 1e3:.2f} kohm"
    )
    failures = []
    if point["gm"] < (1 - QUAD_GM_TOLERANCE) * QUAD_GM:
        failures.append(f"gm {point['gm'] * 1e3:.2f} mS is more than {QUAD_GM_TOLERANCE:.0%} below 20 mS")
    if vov < QUAD_VOV_MIN:
        failures.append(f"Vov {vov:.3f} V is below {QUAD_VOV_MIN} V")
    if area < QUAD_AREA_MIN:
        failures.append(f"W*L {area:.1f} um2 is below {QUAD_AREA_MIN} um2")
    if rds < QUAD_RDS_MIN:
        failures.append(f"rds {rds:.0f} ohm is below {QUAD_RDS_MIN:.0f} ohm")
    if failures:
        raise RuntimeError("quad: " + "; ".join(failures))
    return device("quad", width, QUAD_L, QUAD_FINGERS)


# cascode
def size_cascode(tables):
    curve = tables[TYPICAL][CASCODE_DEVICE][CASCODE_L]
    vgs = gate_level(curve["vgs_v"], curve["gm_id_per_v"], CASCODE_GM_ID)
    density = float(np.interp(vgs, curve["vgs_v"], curve["id_a"])) / TABLE_WIDTH
    width = finger_round(QUAD_CURRENT / density, CASCODE_FINGERS)
    point = operating_point(curve, width, QUAD_CURRENT)
    log(
        f"cascode: {CASCODE_DEVICE} W {width:g} um ({CASCODE_FINGERS} x {width / CASCODE_FINGERS:g} um), "
        f"L {CASCODE_L:g} um: gm/ID {CASCODE_GM_ID:g} /V at {QUAD_CURRENT * 1e3:.1f} mA at tt gives gm "
        f"{point['gm'] * 1e3:.1f} mS and Vgs {point['vgs']:.3f} V, so the quad's drains sit near "
        f"{CORNERS[TYPICAL][1] - point['vgs']:.2f} V"
    )
    return device("casc", width, CASCODE_L, CASCODE_FINGERS)


# bank levels
def size_levels():
    lengths = {
        "trim_div_top": (1 - LEVEL_MID) * LEVEL_TOTAL_KOHM,
        "trim_div_mid": (LEVEL_MID - LEVEL_LOW) * LEVEL_TOTAL_KOHM,
        "trim_div_low": LEVEL_LOW * LEVEL_TOTAL_KOHM,
    }
    lengths = {name: round(kohm / LEVEL_KOHM_PER_UM, 1) for name, kohm in lengths.items()}
    log(
        f"trim levels: res_high_po {LEVEL_STRIP:g} um wide, {lengths['trim_div_top']:g}, {lengths['trim_div_mid']:g} "
        f"and {lengths['trim_div_low']:g} um, for mid at {LEVEL_MID:g} and low at {LEVEL_LOW:g} of the supply"
    )
    return lengths


# source switch
def switch_head(title, corner):
    """The title, models and temperature of a corner, and a gate source at its supply."""
    process, vdd, temp = CORNERS[corner]
    return vdd, [f"* {title}, {corner}", f".lib {spice.library()} {process}", f".temp {temp}", f"VG gate 0 {vdd:g}"]


def switch_deck(corner):
    _, lines = switch_head("Source switch triode resistance", corner)
    for index, finger in enumerate(SWITCH_FINGER_WIDTHS):
        width = SWITCH_FINGERS * finger
        lines.append(instance(f"XS{index}", f"d{index}", "gate", "0", "0", "nfet", width, SWITCH_L, SWITCH_FINGERS))
        lines.append(f"I{index} 0 d{index} {SWITCH_CURRENT:g}")
    lines += [".control", "set num_threads=1", "op"]
    for index, finger in enumerate(SWITCH_FINGER_WIDTHS):
        lines.append(f"let ro{index} = v(d{index})/{SWITCH_CURRENT:g}")
        lines.append(f'echo "{SWITCH_FINGERS * finger:g} $&ro{index}" >> ro.txt')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def size_switch(work, runs):
    folder = Path(work) / "sw_n"
    (folder / "ro.txt").unlink(missing_ok=True)
    spice.run(switch_deck(SLOW_HOT), folder, name="switch")
    text = (folder / "ro.txt").read_text() if (folder / "ro.txt").is_file() else ""
    results = []
    for line in text.splitlines():
        try:
            width, resistance = (float(field) for field in line.split())
        except ValueError:
            raise RuntimeError(f"{folder / 'ro.txt'}: unparsed line {line!r}") from None
        results.append((width, resistance))
    if len(results) != len(SWITCH_FINGER_WIDTHS):
        raise RuntimeError(f"{folder / 'ro.txt'}: {len(results)} results for {len(SWITCH_FINGER_WIDTHS)} widths")
    runs.append(f"{folder}: .op at {SLOW_HOT}, Ro of {len(results)} switch widths at {SWITCH_CURRENT * 1e3:g} mA")
    log(f"run {folder}: Ro at {SLOW_HOT}, Vgs = vdd, {SWITCH_CURRENT * 1e3:g} mA: " + ", ".join(
        f"{width:g} um {resistance:.2f} ohm" for width, resistance in results))

    passing = [(width, resistance) for width, resistance in results if 0 < resistance <= SWITCH_RO_MAX]
    if not passing:
        raise RuntimeError(f"sw_n: no width up to {results[-1][0]:g} um reaches {SWITCH_RO_MAX:g} ohm")
    width, resistance = passing[0]
    log(
        f"sw_n: W {width:g} um ({SWITCH_FINGERS} x {width / SWITCH_FINGERS:g} um), L {SWITCH_L:g} um, the narrowest "
        f"with Ro at most {SWITCH_RO_MAX:g} ohm at {SLOW_HOT} and {SWITCH_CURRENT * 1e3:g} mA: Ro {resistance:.2f} ohm"
    )
    return device("sw_n", width, SWITCH_L, SWITCH_FINGERS), resistance


# switch PMOS and drivers
def size_drivers(tables, switch_width):
    fingers = round(SWITCH_FINGERS * SWITCH_P_FRACTION)
    switch_p = switch_width * SWITCH_P_FRACTION
    log(
        f"sw_p: W {switch_p:g} um ({fingers} x {switch_p / fingers:g} um), L {SWITCH_L:g} um, {SWITCH_P_FRACTION:.3g} "
        f"of sw_n, so cs rises late and the pairs make before they break"
    )

    # fan-out into the switch gates at tt
    nfet = gate_capacitance(tables[TYPICAL]["nfet"][DRIVER_L])
    pfet = gate_capacitance(tables[TYPICAL]["pfet"][DRIVER_L])
    load = nfet * switch_width + pfet * switch_p
    per_width = pfet + DRIVER_N_FRACTION * nfet
    exact = load / DRIVER_FANOUT / per_width
    driver_p = finger_round(exact, DRIVER_FINGERS["drv_p"])
    driver_n = finger_round(driver_p * DRIVER_N_FRACTION, DRIVER_FINGERS["drv_n"])
    enable_p = finger_round(driver_p * ENABLE_P_FRACTION, DRIVER_FINGERS["drv_e"])
    lo_input = nfet * driver_n + pfet * driver_p
    fanout = load / lo_input

    # lo input at every corner
    worst_corner, worst = max(
        (
            (corner, gate_capacitance(table["nfet"][DRIVER_L]) * driver_n
             + gate_capacitance(table["pfet"][DRIVER_L]) * driver_p)
            for corner, table in tables.items()
        ),
        key=lambda item: item[1],
    )
    log(
        f"drivers: drv_p {driver_p:g} um, drv_n {driver_n:g} um, drv_e {enable_p:g} um, L {DRIVER_L:g} um, for "
        f"fan-out {DRIVER_FANOUT:g} into {load * 1e15:.1f} fF of switch gates (gate cap at Vgs = vdd, "
        f"{nfet * 1e15:.3f} fF/um nfet, {pfet * 1e15:.3f} fF/um pfet at tt), a strong pull-up and a pull-down of "
        f"{DRIVER_N_FRACTION:.3g} of it so cs falls fast and rises late, and the enable PMOS "
        f"{ENABLE_P_FRACTION:g} times wider because it is off the lo input"
    )
    log(
        f"drivers check: fan-out {fanout:.2f}, lo input {lo_input * 1e15:.1f} fF at tt, "
        f"{worst * 1e15:.1f} fF worst ({worst_corner}), limit {LO_INPUT_MAX * 1e15:.0f} fF"
    )
    if worst >= LO_INPUT_MAX:
        raise RuntimeError(f"drivers: lo input {worst * 1e15:.1f} fF is not below {LO_INPUT_MAX * 1e15:.0f} fF")

    values = device("sw_p", switch_p, SWITCH_L, fingers)
    values.update(device("drv_n", driver_n, DRIVER_L, DRIVER_FINGERS["drv_n"]))
    values.update(device("drv_p", driver_p, DRIVER_L, DRIVER_FINGERS["drv_p"]))
    values.update(device("drv_e", enable_p, DRIVER_L, DRIVER_FINGERS["drv_e"]))
    return values


# replica
def size_replica(quad, switch):
    # The switch copy takes the same share of the switch as the replica takes of the pair, so the
    # replica's source carries the pair's full 2*I*Ro.
    fingers = int(quad["quad_nf"])
    replica = quad["quad_w"] / fingers
    switch_share = switch["sw_n_w"] / fingers
    log(
        f"replica: rep_w {replica:g} um (one quad finger, L {quad['quad_l']:g} um), rsw_w {switch_share:g} um, "
        f"1/{fingers} of a conducting pair on 1/{fingers} of its switch"
    )
    values = device("rep", replica, quad["quad_l"], 1)
    values.update(device("rsw", switch_share, switch["sw_n_l"], 1))
    return values


# trim bank
def trim_deck(candidates):
    vdd, lines = switch_head("Trim unit Q with the switch on", SLOW_HOT)
    lines.append(f"VL level 0 {LEVEL_LOW * vdd:g}")
    for index, (fingers, side) in enumerate(candidates):
        width = fingers * TRIM_FINGER
        lines += [
            f"XCP{index} p{index} a{index} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}",
            f"XCN{index} 0 b{index} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}",
            instance(f"XS{index}", f"a{index}", "gate", f"b{index}", "0", "nfet", width, TRIM_L, fingers),
            f"XRA{index} a{index} level 0 sky130_fd_pr__res_high_po w=0.35 l={TRIM_BIAS_L:g}",
            f"XRB{index} b{index} level 0 sky130_fd_pr__res_high_po w=0.35 l={TRIM_BIAS_L:g}",
            f"RP{index} p{index} 0 1g",
            f"I{index} 0 p{index} DC 0 AC 1",
        ]
    lines += [".control", "set num_threads=1", f"ac lin 1 {F_UNIT:g} {F_UNIT:g}"]
    for index in range(len(candidates)):
        lines.append(f"let q{index} = abs(imag(v(p{index}))/real(v(p{index})))")
        lines.append(f'echo "$&q{index}" >> q.txt')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def size_trim(tables, work, runs):
    # Take each switch width's MIM for the LSB, then the narrowest switch whose unit keeps its Q at 1.62 V
    # with its terminals on the low level.
    curve = tables[TYPICAL]["nfet"][TRIM_L]
    candidates = []
    for fingers in TRIM_FINGER_COUNTS:
        width = fingers * TRIM_FINGER
        side = min(MIM_SIDES, key=lambda value: abs(trim_lsb(value, value, width, curve)[0] - TRIM_LSB))
        candidates.append((fingers, round(side, 2)))
    folder = Path(work) / "trim"
    (folder / "q.txt").unlink(missing_ok=True)
    spice.run(trim_deck(candidates), folder, name="trim")
    text = (folder / "q.txt").read_text().split() if (folder / "q.txt").is_file() else []
    try:
        quality = [float(value) for value in text]
    except ValueError:
        raise RuntimeError(f"{folder / 'q.txt'}: unparsed values {text}") from None
    if len(quality) != len(candidates):
        raise RuntimeError(f"{folder / 'q.txt'}: {len(quality)} results for {len(candidates)} units")
    runs.append(f"{folder}: ac at {SLOW_HOT}, unit Q of {len(candidates)} switch widths")
    log(f"run {folder}: unit Q at {F_UNIT / 1e9:g} GHz, {SLOW_HOT}, terminals at {LEVEL_LOW:g} of vdd: " + ", ".join(
        f"{fingers * TRIM_FINGER:g} um with {side:g} um MIMs Q {value:.1f}"
        for (fingers, side), value in zip(candidates, quality)))
    passing = [(candidate, value) for candidate, value in zip(candidates, quality) if value >= TRIM_Q_MIN]
    if not passing:
        raise RuntimeError(f"trim: no switch up to {candidates[-1][0] * TRIM_FINGER:g} um keeps Q {TRIM_Q_MIN:g}")
    (fingers, side), value = passing[0]
    width = fingers * TRIM_FINGER
    lsb, on, parasitic = trim_lsb(side, side, width, curve)
    log(
        f"trim: switch {width:g} um ({fingers} x {TRIM_FINGER:g} um), L {TRIM_L:g} um, the narrowest with unit Q at "
        f"least {TRIM_Q_MIN:g} ({value:.1f}); two {side:g} um MIMs in series give {on * 1e15:.1f} fF differential "
        f"with the switch on, the switch adds {parasitic * 1e15:.1f} fF per side when off, so the LSB is "
        f"{lsb * 1e15:.1f} fF (target {TRIM_LSB * 1e15:.0f} fF)"
    )
    values = device("trim_sw", width, TRIM_L, fingers)
    values.update({"trim_mim_w": side, "trim_mim_l": side})
    return values


# R_ref and R_low
def rref_deck(step, low=False):
    process, vdd, temp = CORNERS[TYPICAL]
    return "\n".join([
        f"* Quad on-current against the reference resistors, step {step}, lp {'high' if low else 'low'}",
        f".lib {spice.library()} {process}",
        f".temp {temp}",
        f".include {CELLS / 'bias.spice'}",
        f".include {CELLS / 'lo_chain.spice'}",
        f".include {CELLS / 'quad.spice'}",
        "",
        "* Supplies and static pins",
        f"VDD vdd 0 {vdd:g}",
        f"VEN en 0 {vdd:g}",
        f"VLOW lp 0 {vdd if low else 0:g}",
        "VLOA lo_a 0 0",
        f"VLOB lo_b 0 {vdd:g}",
        f"VOUTP out_p 0 {vdd:g}",
        f"VOUTN out_n 0 {vdd:g}",
        "RBBP bb_p 0 25",
        "RBBN bb_n 0 25",
        "",
        "* Bias, chains and quad",
        "XB bb_p bb_n g_p g_n en lp vdd 0 bias",
        "XLA lo_a en cs_a vdd 0 lo_chain",
        "XLB lo_b en cs_b vdd 0 lo_chain",
        "XQ out_p out_n g_p g_n cs_a cs_b vdd 0 quad",
        "",
        "* Sizes file check",
        # ngspice looks for a relative .include in its working folder before the including file's
        # folder, so the cells read this step's sizes.spice. The resistor proves it.
        "VCHECK check 0 1",
        "RCHECK check 0 {sizes_step}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"let id1 = {vector('xq.xm1', QUAD_DEVICE, 'id')}",
        f"let gm1 = {vector('xq.xm1', QUAD_DEVICE, 'gm')}",
        f"let gds1 = {vector('xq.xm1', QUAD_DEVICE, 'gds')}",
        "let gate = v(g_p)",
        "let source = v(cs_a)",
        "let check = -1/i(vcheck)",
        'echo "$&id1 $&gm1 $&gds1 $&gate $&source $&check" > quad.txt',
        ".endc",
        ".end",
    ]) + "\n"


def quad_point(folder, groups, values, step, low):
    """Run one .op of the quad at tt with these sizes and lp low or high; return M1's operating point."""
    folder = Path(folder)
    (folder / "quad.txt").unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes.spice").write_text(format_sizes(groups, values, extra={"sizes_step": step}))
    spice.run(rref_deck(step, low), folder, name="rref")
    fields = (folder / "quad.txt").read_text().split() if (folder / "quad.txt").is_file() else []
    try:
        current, gm, gds, gate, source, check = (float(field) for field in fields)
    except ValueError:
        raise RuntimeError(f"{folder}: quad operating point not written ({' '.join(fields)!r})") from None
    if round(check) != step:
        raise RuntimeError(f"{folder}: the cells read sizes step {check:g}, not this step's copy")
    return {"current": current, "gm": gm, "gds": gds, "gate": gate, "source": source}


def size_rref(groups, values, work, runs):
    if not (CELLS / "bias.spice").is_file():
        raise RuntimeError(f"{CELLS / 'bias.spice'}: no such file, the R_ref fit needs the bias cell")
    results = {}

    def simulate(length):
        step = len(results) + 1
        folder = Path(work) / "rref" / f"step{step:02d}"
        results[length] = quad_point(folder, groups, dict(values, rref_l=length), step, low=False)
        current, gm, gds, gate, source = (results[length][key] for key in ("current", "gm", "gds", "gate", "source"))
        runs.append(f"{folder}: .op at {TYPICAL}, rref_l {length:g} um, M1 {current * 1e3:.3f} mA")
        log(
            f"run {folder}: rref_l {length:g} um, M1 ID {current * 1e3:.3f} mA, gm {gm * 1e3:.2f} mS, "
            f"rds {1 / gds / 1e3:.2f} kohm, gate {gate:.3f} V, cs_a {source * 1e3:.1f} mV"
        )
        return current

    length, current, history = bisect(
        simulate, *RREF_RANGE, QUAD_CURRENT, RREF_TOLERANCE, RREF_STEPS,
        snap=lambda value: round(value / RREF_GRID) * RREF_GRID,
    )
    point = results[length]
    log(
        f"rref_l: {length:g} um (res_high_po w {RREF_W:g} um), because the quad's simulated on-current at tt is "
        f"{current * 1e3:.3f} mA against {QUAD_CURRENT * 1e3:.1f} mA within {RREF_TOLERANCE:.0%}, "
        f"after {len(history)} runs; M1 gm {point['gm'] * 1e3:.2f} mS, rds {1 / point['gds'] / 1e3:.2f} kohm"
    )
    return round(length, 2)


def size_rlow(groups, values, work, runs):
    # take the normal on-current with the fitted R_ref, then fit R_low with lp high
    folder = Path(work) / "rlow" / "normal"
    normal = quad_point(folder, groups, values, 1, low=False)["current"]
    runs.append(f"{folder}: .op at {TYPICAL}, lp low, M1 {normal * 1e3:.3f} mA")
    log(f"run {folder}: lp low, M1 ID {normal * 1e3:.3f} mA")
    target = RLOW_SHARE * normal
    results = {}

    def simulate(length):
        step = len(results) + 1
        folder = Path(work) / "rlow" / f"step{step:02d}"
        results[length] = quad_point(folder, groups, dict(values, rlow_l=length), step, low=True)
        point = results[length]
        runs.append(f"{folder}: .op at {TYPICAL}, lp high, rlow_l {length:g} um, M1 {point['current'] * 1e3:.3f} mA")
        log(
            f"run {folder}: lp high, rlow_l {length:g} um, M1 ID {point['current'] * 1e3:.3f} mA, "
            f"gm {point['gm'] * 1e3:.2f} mS, gate {point['gate']:.3f} V, cs_a {point['source'] * 1e3:.1f} mV"
        )
        return point["current"]

    length, current, history = bisect(
        simulate, *RLOW_RANGE, target, RLOW_TOLERANCE, RLOW_STEPS,
        snap=lambda value: round(value / RLOW_GRID) * RLOW_GRID,
    )
    log(
        f"rlow_l: {length:g} um (res_high_po w {RLOW_W:g} um), because with lp high the quad's simulated on-current "
        f"at tt is {current * 1e3:.3f} mA against {RLOW_SHARE:g} of the normal {normal * 1e3:.3f} mA within "
        f"{RLOW_TOLERANCE:.1%}, after {len(history)} runs; M1 gm {results[length]['gm'] * 1e3:.2f} mS"
    )
    return round(length, 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the devices from the tables and write the .param cards.")
    parser.add_argument("--tables", type=Path, default=TABLES, help="tables folder from make tables")
    parser.add_argument("--sizes", type=Path, default=SIZES, help="sizes file to read and rewrite")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the sizing runs")
    arguments = parser.parse_args(argv)

    try:
        # read inputs
        tables = {corner: read_corner(corner, arguments.tables) for corner in CORNERS}
        log(f"read tables for {', '.join(tables)} from {arguments.tables}")
        groups = read_sizes(arguments.sizes)
        existing = {name: value for group in groups for name, value in group}
        log(f"read {len(existing)} parameters from {arguments.sizes}")

        # size each block
        runs = []
        values = {}
        quad = size_quad(tables)
        switch, _ = size_switch(arguments.work, runs)
        values.update(quad)
        values.update(size_cascode(tables))
        values.update(size_levels())
        values.update(switch)
        values.update(size_drivers(tables, switch["sw_n_w"]))
        values.update(size_replica(quad, switch))
        values.update(size_trim(tables, arguments.work, runs))
        values["rref_w"] = RREF_W
        values["rlow_w"] = RLOW_W

        # keep exactly the names already in the file, and add a card for the fitted ones it lacks
        fitted = {"rref_l", "rlow_w", "rlow_l"}
        added = add_missing(groups, ["rref_l"]) + add_missing(groups, ["rlow_w", "rlow_l"])
        if added:
            log(f"added to {arguments.sizes}: {', '.join(added)}")
        unused = sorted(set(values) - set(existing) - fitted)
        if unused:
            log(f"not written, no such parameter in {arguments.sizes}: {', '.join(unused)}")
        kept = [name for name in existing if name not in values and name not in fitted]
        if kept:
            log(f"kept as they are: {', '.join(kept)}")
        values = {name: values.get(name, existing.get(name)) for group in groups for name, _ in group}

        # fit R_ref with lp low, then R_low with lp high
        # R_low starts at the top of its range where the file has none; lp low shorts it in the R_ref fit.
        values["rlow_l"] = float(existing.get("rlow_l") or RLOW_RANGE[1])
        values["rref_l"] = size_rref(groups, values, arguments.work, runs)
        values["rlow_l"] = size_rlow(groups, values, arguments.work, runs)
    except (RuntimeError, ValueError) as error:
        log(f"size: FAILED: {error}")
        return 1

    # write sizes
    text = format_sizes(groups, values)
    temporary = arguments.sizes.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(arguments.sizes)
    changed = [
        f"{name} {existing[name]} -> {number(value)}"
        for name, value in values.items()
        if name in existing and not math.isclose(float(existing[name]), float(value), rel_tol=1e-4)
    ]
    log("changed: " + (", ".join(changed) if changed else "nothing"))
    log(f"{len(runs)} ngspice runs:")
    for run in runs:
        log(f"  {run}")
    log(f"wrote {arguments.sizes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
