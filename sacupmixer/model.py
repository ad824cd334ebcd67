# Behavioural model

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sacupmixer import conversion, kit, sideband, stress, two_tone
from sacupmixer.spice import KIT_PREFIX, MOS, instances, run, size_values

ROOT = Path(__file__).resolve().parents[1]
F_LO = conversion.F_LO
OFFSETS = {"1m": 1e6, "10m": 10e6, "40m": 40e6}
SOURCE_OHMS = 50.0
DEFAULT_LEVEL = -10.0
REFERENCE_KELVIN = 290.0
BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# Poly sheet resistance, from the extraction section of the kit's Magic technology file
POLY_SHEET_OHMS = 48.2

# Switching waveform record
# The rails repeat from cycle to cycle within 1e-4 of c and the alphas after 8 cycles at tt_1v80_27C and both
# slow corners, so 10 and 10 cycles stand in for the 20 and 20 that the record once took, in half the time.
SETTLE_CYCLES = 10
WINDOW_CYCLES = 10
POINTS_PER_CYCLE = 256
# 2 ps steps gave the 1 ps figures at tt_1v80_27C within 0.001 dB of gain and 0.001 dB of IIP3, in about half the time
MAX_STEP = 2e-12
# Dynamic gmin and source stepping (a count of 1 selects them) for the mixer's operating points: at
# ff_1v98_n40C the fixed spice3 gmin steps fail at every op, ac and noise run of the frozen decks, which
# then fall back to source stepping, and the pair A deck took 69 s in a signoff run. With these it gave
# the same operating point and noise (within 4e-7 of the total) in 11 s on a lightly loaded machine.
OPERATING_POINT = {"gminsteps": 1, "srcsteps": 1}
SOURCE_STEP = 0.005
# cs rings past both rails on its edges, so the sweep reaches beyond them
SOURCE_MARGIN = 0.3
CONDUCTING = 0.1

# Device sweeps about the operating point
GRID_GATE_SPAN = 0.1
GRID_GATE_POINTS = 21
GRID_DRAIN_SPAN = 0.6
GRID_DRAIN_POINTS = 25
GRID_SOURCE_STEP = 0.025
RO_SPAN = 2.0
RO_POINTS = 81

# Tank across the band
TANK_START = 2.2e9
TANK_STOP = 2.7e9
TANK_POINTS = 501

# Contribution names in ngspice's noise plot: MOS parts end in .1overf, .id and the like,
# resistor parts in _1overf or _thermal
CONTRIBUTION = re.compile(
    r"^onoise[._](?P<device>.+?)"
    r"(?P<part>\.(?:1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(?:1overf|thermal))$"
)
FLICKER_PARTS = (".1overf", "_1overf")


def log(message):
    print(message, file=sys.stderr, flush=True)


# ngspice ascii raw files
def read_raw(path):
    """Return {vector: array} from an ascii raw file; complex vectors come back complex."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if "\nValues:\n" not in text:
        raise ValueError(f"{path}: no Values section, not an ascii raw file")
    head, body = text.split("\nValues:\n", 1)

    # header counts and names
    counts = {}
    for key in ("No. Variables", "No. Points"):
        match = re.search(rf"^{re.escape(key)}:\s*(\d+)\s*$", head, re.M)
        if not match:
            raise ValueError(f"{path}: header has no '{key}' line")
        counts[key] = int(match.group(1))
    variables, points = counts["No. Variables"], counts["No. Points"]
    if "\nVariables:\n" not in head:
        raise ValueError(f"{path}: header has no Variables list")
    listing = head.split("\nVariables:\n", 1)[1].splitlines()
    if len(listing) < variables:
        raise ValueError(f"{path}: {len(listing)} variables listed, header says {variables}")
    names = []
    for number, line in enumerate(listing[:variables]):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(number):
            raise ValueError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[1])

    # values, each point an index followed by one value per variable
    tokens = body.split()
    if len(tokens) != points * (variables + 1) or points < 1:
        raise ValueError(f"{path}: {len(tokens)} value fields for {points} points of {variables} variables")
    data = np.empty((points, variables), dtype=complex)
    for point in range(points):
        start = point * (variables + 1)
        if tokens[start] != str(point):
            raise ValueError(f"{path}: point {point} is labelled {tokens[start]!r}")
        for index, token in enumerate(tokens[start + 1:start + 1 + variables]):
            try:
                parts = [float(part) for part in token.split(",")]
            except ValueError:
                raise ValueError(f"{path}: not a number: {token!r}") from None
            if len(parts) not in (1, 2) or not all(math.isfinite(part) for part in parts):
                raise ValueError(f"{path}: bad value {token!r} for {names[index]}")
            data[point, index] = complex(*parts) if len(parts) == 2 else parts[0]
    complex_flag = re.search(r"^Flags:.*complex", head, re.M) is not None
    return {name: (data[:, index] if complex_flag else data[:, index].real) for index, name in enumerate(names)}


def one_value(vectors, name, path="raw file"):
    if name not in vectors:
        raise ValueError(f"{path}: no vector {name!r}")
    values = vectors[name]
    if len(values) != 1:
        raise ValueError(f"{path}: {name} has {len(values)} points, expected one")
    return values[0]


# noise contributions
def noise_groups(vectors, core, bias, source, quad_model):
    """Split a one-frequency noise plot into output noise powers (V²/Hz) by origin."""
    groups = {"source": 0.0, "quad_white": 0.0, "quad_flicker": 0.0, "bias": 0.0, "other": 0.0}
    total = None
    for name, values in vectors.items():
        if name == "onoise_spectrum":
            total = float(one_value(vectors, name)) ** 2
            continue
        match = CONTRIBUTION.match(name)
        if not match:
            continue
        device, part = match["device"], match["part"]
        power = float(one_value(vectors, name)) ** 2
        path = device.split(".", 1)[1] if "." in device else device
        if device in source:
            groups["source"] += power
        elif path.startswith(core + ".") and device.endswith(quad_model):
            groups["quad_flicker" if part in FLICKER_PARTS else "quad_white"] += power
        elif path.startswith(bias + "."):
            groups["bias"] += power
        else:
            groups["other"] += power
    if total is None:
        raise ValueError("noise plot has no onoise_spectrum")
    listed = sum(groups.values())
    if not math.isclose(listed, total, rel_tol=1e-3):
        raise ValueError(f"contributions add up to {listed:.4g} V²/Hz, the total is {total:.4g}")
    if not groups["source"] > 0:
        raise ValueError(f"no noise from the source resistors {', '.join(source)}")
    if not groups["quad_white"] > 0:
        raise ValueError(f"no {quad_model} channel noise found under {core}")
    return groups


def shares(groups):
    """Each group's noise as a share of the source's, both at the simulated temperature."""
    return {name: power / groups["source"] for name, power in groups.items() if name != "source"}


# switching function
def fundamental(values, cycles):
    """Complex amplitude at the LO frequency of a record of whole LO cycles, sampled evenly."""
    values = np.asarray(values, dtype=float)
    if cycles < 1 or values.size < 4 * cycles:
        raise ValueError(f"{values.size} samples are too few for {cycles} cycles")
    return 2 * np.fft.rfft(values)[cycles] / values.size


def switching_terms(a, b, cycles):
    """LO terms of the noise estimate from each pair's gm over its on value, whole cycles."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.shape != b.shape or a.ndim != 1:
        raise ValueError(f"pair waveforms have shapes {a.shape} and {b.shape}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("NaN or infinite value in a switching waveform")
    s = a - b
    a1, b1, s1 = (abs(fundamental(values, cycles)) for values in (a, b, s))
    if not s1 > 0:
        raise ValueError("the switching function has no fundamental")
    c = s1 / 2
    return {
        "a1": a1,
        "b1": b1,
        "s1": s1,
        "c": c,
        "e": math.pi * c / 2,
        "alpha_s": float(np.mean(s * s)),
        "alpha_d": float(np.mean(a) + np.mean(b)),
        "flicker_weight": (a1 * a1 + b1 * b1) / (s1 * s1),
        "overlap": float(np.mean((a > CONDUCTING) & (b > CONDUCTING))),
        "gap": float(np.mean((a < CONDUCTING) & (b < CONDUCTING))),
    }


def pair_waveforms(time, cs_a, cs_b, source_volts, gm, gm_on, f_lo, start, cycles):
    """a(t) and b(t) from the cs waveforms through the quad's gm against source voltage."""
    order = np.argsort(source_volts)
    source_volts = np.asarray(source_volts, dtype=float)[order]
    gm = np.asarray(gm, dtype=float)[order]
    if not gm_on > 0:
        raise ValueError(f"on-state gm {gm_on} must be positive")
    duration = cycles / f_lo
    slack = 1e-6 * duration
    if start < time[0] - slack or start + duration > time[-1] + slack:
        raise ValueError(f"window {start:.4g} s to {start + duration:.4g} s is outside the record")
    count = POINTS_PER_CYCLE * cycles
    grid = start + duration * np.arange(count) / count
    volts = [np.interp(grid, time, values) for values in (cs_a, cs_b)]
    low, high = source_volts[0], source_volts[-1]
    if min(v.min() for v in volts) < low or max(v.max() for v in volts) > high:
        raise ValueError(f"cs leaves the swept source range {low:.3g} V to {high:.3g} V")
    return tuple(np.interp(v, source_volts, gm) / gm_on for v in volts)


# gate resistance
def gate_resistance(width, length, fingers, sheet=POLY_SHEET_OHMS, ends=1):
    """Distributed gate resistance of a multi-finger device, contacted at one end or both."""
    if width <= 0 or length <= 0 or fingers < 1 or ends not in (1, 2):
        raise ValueError(f"bad gate: W {width}, L {length}, {fingers} fingers, {ends} ends")
    finger = sheet * (width / fingers) / length
    return finger / (3 if ends == 1 else 12) / fingers


def drawn_gate_resistance(path=ROOT / "build" / "core" / "core_resistance.json"):
    """The worst quad device's gate resistance, as the layout script measured it on the drawn core."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file, draw the core first (make core)")
    try:
        gates = json.loads(path.read_text())["r_gate_ohm"]
        values = [float(gates[device]) for device in ("XM1", "XM2", "XM3", "XM4")]
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no gate resistance of each quad device ({error})") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"{path}: gate resistances {values} must be positive")
    return max(values)


# noise factor
def noise_terms(switch, offset_shares, gate_share, tank, temperature):
    """Terms of the SSB noise factor at one offset, each against the source at 290 K."""
    scale = temperature / REFERENCE_KELVIN
    c2 = switch["c"] ** 2
    return {
        "source": switch["alpha_s"] / c2,
        "white": switch["alpha_d"] * (offset_shares["quad_white"] + gate_share) * scale / c2,
        "flicker": offset_shares["quad_flicker"] * switch["flicker_weight"] * scale,
        "gate": offset_shares["bias"] * scale,
        "other": offset_shares["other"] * scale,
        "tank": tank,
    }


def ssb_gain(transconductance, switch, impedance):
    """Source EMF to one output sideband, with the pair's differential current into the tank."""
    return transconductance * switch["c"] * impedance / 2


def tank_term(output_power, gain):
    """Tank and load noise at the output over the SSB gain squared and the source at 290 K."""
    if not gain > 0:
        raise ValueError(f"SSB gain {gain} must be positive")
    return output_power / (gain * gain * 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS)


def decibels(factor):
    if not factor > 0:
        raise ValueError(f"noise factor {factor} must be positive")
    return 10 * math.log10(factor)


# linearity
def taylor_grid(gate, drain, current, gate_degree=6, drain_degree=5):
    """Taylor coefficients c[i][j] of current in gate**i * drain**j about the grid's centre, by a 2-D fit."""
    gate = np.asarray(gate, dtype=float)
    drain = np.asarray(drain, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != (gate.size, drain.size):
        raise ValueError(f"current grid {current.shape} does not match {gate.size} gate by {drain.size} drain values")
    if not np.all(np.isfinite(current)):
        raise ValueError("NaN or infinite value in a current sweep")
    if gate.size <= gate_degree or drain.size <= drain_degree:
        raise ValueError(f"{gate.size} by {drain.size} points are too few for degrees {gate_degree} and {drain_degree}")

    # fit on scaled axes, then undo the scale
    gate_centre, drain_centre = gate.mean(), drain.mean()
    gate_span = np.max(np.abs(gate - gate_centre))
    drain_span = np.max(np.abs(drain - drain_centre))
    if not gate_span > 0 or not drain_span > 0:
        raise ValueError("a sweep has no span")
    x, y = np.meshgrid((gate - gate_centre) / gate_span, (drain - drain_centre) / drain_span, indexing="ij")
    basis = np.polynomial.polynomial.polyvander2d(x.ravel(), y.ravel(), [gate_degree, drain_degree])
    fit, *_ = np.linalg.lstsq(basis, current.ravel(), rcond=None)
    fit = fit.reshape(gate_degree + 1, drain_degree + 1)
    scale = np.outer(gate_span ** -np.arange(gate_degree + 1.0), drain_span ** -np.arange(drain_degree + 1.0))
    return fit * scale


def third_order(g1, g2, g3, ro):
    """Third-order coefficient of the pair's differential current, the paper's Section II.C, equation (5)."""
    if ro < 0:
        raise ValueError(f"Ro {ro} must not be negative")
    return g3 / 4 - g2 * g2 * ro / (1 + 2 * g1 * ro)


def on_grid(time, values, f_lo, start, cycles):
    """A record resampled evenly over whole LO cycles."""
    duration = cycles / f_lo
    slack = 1e-6 * duration
    if start < time[0] - slack or start + duration > time[-1] + slack:
        raise ValueError(f"window {start:.4g} s to {start + duration:.4g} s is outside the record")
    count = POINTS_PER_CYCLE * cycles
    return np.interp(start + duration * np.arange(count) / count, time, values)


def switched_third_order(sources, table, cs_a, cs_b, impedance, ro, cycles):
    """The paper's Section II.C expression with each pair's coefficients at its source voltage over the LO cycle.

    table[k][i][j] is the Taylor coefficient of gate**i * drain**j with the source at sources[k]. The outputs
    swing u = -swing * v * cos(LO + tank phase) for a differential gate voltage v, with swing = |Z| |k1| / 2,
    so pair A adds (c30 v^3 + c21 v^2 u + c12 v u^2 + c03 u^3) / 4 - c20^2 Ro v^3 / (1 + 2 c10 Ro), and pair B
    the same with v of the other sign. Returns k1 and each term over k1, against k1's phase.
    """
    sources = np.asarray(sources, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.ndim != 3 or table.shape[0] != sources.size or min(table.shape[1:]) < 4:
        raise ValueError(f"coefficient table {table.shape} does not match {sources.size} source voltages")
    if np.any(np.diff(sources) <= 0):
        raise ValueError("source voltages must rise")
    if ro < 0:
        raise ValueError(f"Ro {ro} must not be negative")
    rails = [np.asarray(values, dtype=float) for values in (cs_a, cs_b)]
    if min(v.min() for v in rails) < sources[0] or max(v.max() for v in rails) > sources[-1]:
        raise ValueError(f"cs leaves the swept source range {sources[0]:.3g} V to {sources[-1]:.3g} V")

    # each pair's coefficients along the cycle
    def along(values):
        return {(i, j): np.interp(values, sources, table[:, i, j]) for i in range(4) for j in range(4)}
    a, b = along(rails[0]), along(rails[1])
    k1 = fundamental(a[1, 0] - b[1, 0], cycles)
    if not abs(k1) > 0:
        raise ValueError("the pairs' transconductance has no LO fundamental")
    swing = abs(impedance) * abs(k1) / 2
    carrier = np.cos(2 * np.pi * cycles * np.arange(rails[0].size) / rails[0].size + np.angle(k1) + np.angle(impedance))

    # terms of the differential current in v^3
    def source_term(pair):
        return pair[2, 0] ** 2 * ro / (1 + 2 * pair[1, 0] * ro)
    terms = {
        "g3": (a[3, 0] - b[3, 0]) / 4,
        "ro": -(source_term(a) - source_term(b)),
        "c21": -swing * carrier * (a[2, 1] + b[2, 1]) / 4,
        "c12": swing ** 2 * carrier ** 2 * (a[1, 2] - b[1, 2]) / 4,
        "c03": -swing ** 3 * carrier ** 3 * (a[0, 3] + b[0, 3]) / 4,
    }
    return k1, swing, {name: complex(fundamental(values, cycles) / k1) for name, values in terms.items()}


def intercept_volts(k1, k3):
    """Per-tone peak input at which the two-tone IM3 product equals each tone, for i = k1 v + k3 v^3."""
    if not abs(k1) > 0 or not abs(k3) > 0:
        raise ValueError(f"no intercept for k1 {k1} and k3 {k3}")
    return math.sqrt(4 * abs(k1) / (3 * abs(k3)))


def power_dbm(peak, ohms=SOURCE_OHMS):
    """Power of a differential peak voltage referred to 50 ohm, (peak)^2 / (2 * 50 ohm)."""
    if not peak > 0:
        raise ValueError(f"amplitude {peak} V must be positive")
    return 10 * math.log10(peak * peak / (2 * ohms) / 1e-3)


def peak_volts(level_dbm, ohms=SOURCE_OHMS):
    return math.sqrt(2 * ohms * 1e-3 * 10 ** (level_dbm / 10))


def conversion_gain(transconductance, impedance, e):
    """Conversion gain to one sideband, gm * R_diff * e / pi."""
    return transconductance * impedance * e / math.pi


def slope(x, y, at, degree=3):
    """Derivative of y against x at one point, from a polynomial fit."""
    fit = np.polynomial.Polynomial.fit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), degree)
    return float(fit.deriv()(at))


# decks
def device_card(cell, name):
    """Return the model and the size fields of one device card of a cell."""
    path = ROOT / "cells" / f"{cell}.spice"
    found = instances(path).get(name.upper())
    if found is None:
        raise ValueError(f"{path}: no {name} card")
    _, model, parameters = found
    if not model.startswith(KIT_PREFIX) or not parameters:
        raise ValueError(f"{path}: unparsed {name} card, model {model}")
    return model, [f"{key}={value}" for key, value in parameters.items()]


def quad_instance():
    return device_card("quad", "XM1")


def drain_nodes(netlist):
    """The quad's drain nodes in the fixture, as the sources of the cascodes on out_p and out_n."""
    cells, devices = stress.mixer_devices(netlist)
    ports, members = cells["core"]
    outputs = dict(zip(("p", "n"), sorted(stress.output_nets(cells), key=lambda net: not net.endswith("_p"))))
    found = {}
    for side, output in outputs.items():
        sources = {nodes[2] for _, model, nodes, _ in devices
                   if MOS.match(model) and nodes[1] == "vdd" and nodes[0] == output}
        if len(sources) != 1:
            raise ValueError(f"expected one cascode source on {output}, found {sorted(sources)}")
        found[side] = sources.pop()
    return found["p"], found["n"]


def frozen_deck(header, netlist, pair, code, offsets, tank, low=False):
    """LO held with one pair on; held outputs for baseband noise, or the tank at RF fed at the quad's drains."""
    lo_p, lo_n = ("0", "{vdd}") if pair == "a" else ("{vdd}", "0")
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [f"* sacupmixer frozen LO, pair {pair} on"] + conversion.cell_includes(header, netlist, tank) + [
        "",
        "* Supply, enable, current mode and trim",
        "VDD vdd 0 {vdd}",
        "VEN en 0 {vdd}",
        f"VLOW lp 0 {'{vdd}' if low else '0'}",
    ] + [f"VT{bit} trim{bit} 0 {'{vdd}' if level else '0'}" for bit, level in enumerate(bits)] + [
        "",
        "* LO held through 100 ohm",
        f"VLP lo_src_p 0 {lo_p}",
        f"VLN lo_src_n 0 {lo_n}",
        "RLP lo_src_p lo_p 100",
        "RLN lo_src_n lo_n 100",
        "",
        "* Baseband source, 25 ohm a leg, 1 V differential for the ac runs",
        "VBP bb_src_p 0 DC 0 AC 0.5",
        "VBN bb_src_n 0 DC 0 AC -0.5",
        "RBP bb_src_p bb_p 25",
        "RBN bb_src_n bb_n 25",
        "",
    ]
    if tank:
        # The test current enters at the quad's drains, so the transimpedance to the outputs carries
        # the cascodes' loss at RF and the drain nodes give the quad's own swing.
        drain_p, drain_n = drain_nodes(netlist)
        lines += [
            "* Mixer with its coil and the PA-driver load",
            "XDUT bb_p bb_n lo_p lo_n trim0 trim1 trim2 en lp out_p out_n vdd 0 sacupmixer",
            "XLOAD out_p out_n 0 pa_load",
            f"IAC {drain_n} {drain_p} DC 0 AC 0",
            "",
        ]
        output, probes = "v(out_p,out_n)", f"v(out_p,out_n) v({drain_p},{drain_n})"
    else:
        # The drains sit on 0 V sources, so the output is the pair's differential current.
        lines += [
            "* Bias and core with the drains held at vdd",
            "XB bb_p bb_n g_p g_n en lp vdd 0 bias",
            "XC lo_p lo_n en g_p g_n trim0 trim1 trim2 out_p out_n vdd 0 core",
            "VOP vdd out_p 0",
            "VON vdd out_n 0",
            "HP sense mid VOP 1",
            "HN mid 0 VON -1",
            "",
        ]
        output, probes = "v(sense)", "v(sense) v(g_p,g_n) v(bb_p,bb_n)"
    core = "xdut.xc" if tank else "xc"
    bias = "xdut.xb" if tank else "xb"
    top = "xdut." if tank else ""
    lines += [".control", "set num_threads=1", "set filetype=ascii", "", "* Operating point", "op"]
    lines.append(f"write op.raw v({core}.cs_a) v({core}.cs_b) v({top}g_p)" + (f" v({drain_p})" if tank else ""))
    lines.append("destroy all")
    for name, frequency in offsets.items():
        lines += ["", f"* {name} offset, {frequency:g} Hz"]
        if tank:
            lines += ["alter VBP acmag=0", "alter VBN acmag=0", "alter IAC acmag=1"]
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"write ac_{name}.raw {probes}", "destroy all"]
        if tank:
            lines += ["alter VBP acmag=0.5", "alter VBN acmag=-0.5", "alter IAC acmag=0"]
        lines += [f"noise {output} VBP lin 1 {frequency:g} {frequency:g} 1", f"write noise_{name}.raw all",
                  "destroy all"]
    if tank:
        lines += ["", "* Tank across the band", "alter VBP acmag=0", "alter VBN acmag=0", "alter IAC acmag=1",
                  f"ac lin {TANK_POINTS} {TANK_START:g} {TANK_STOP:g}", f"write tank.raw {probes}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), core, bias


def gm_deck(header, gate_volts, drain_volts, vdd):
    model, sizes = quad_instance()
    device = " ".join(["XQ drain gate source 0", model] + sizes)
    return "\n".join([
        "* quad gm against source voltage",
        f".include {header}",
        f".include {ROOT / 'cells' / 'sizes.spice'}",
        f"VD drain 0 {drain_volts:.6g}",
        f"VG gate 0 {gate_volts:.6g}",
        "VS source 0 0",
        device,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save @m.xq.m{model}[gm]",
        f"dc VS {-SOURCE_MARGIN:g} {vdd + SOURCE_MARGIN + SOURCE_STEP / 2:g} {SOURCE_STEP:g}",
        f"wrdata gm.txt @m.xq.m{model}[gm]",
        ".endc",
        ".end",
        "",
    ]), model


def grid_volts(centre, span, points):
    return centre + span * np.linspace(-1.0, 1.0, points)


def grid_deck(header, gate_volts, drain_volts, sources):
    """The quad device's drain current over gate and drain voltage about its operating point, at each source voltage."""
    model, sizes = quad_instance()
    gates = grid_volts(gate_volts, GRID_GATE_SPAN, GRID_GATE_POINTS)
    step = 2 * GRID_DRAIN_SPAN / (GRID_DRAIN_POINTS - 1)
    lines = [
        "* quad drain current about the operating point",
        f".include {header}",
        f".include {ROOT / 'cells' / 'sizes.spice'}",
        f"VD drain 0 {drain_volts:.6g}",
        f"VG gate 0 {gate_volts:.6g}",
        "VS source 0 0",
        " ".join(["XQ drain gate source 0", model] + sizes),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for row, source in enumerate(sources):
        lines.append(f"alter VS dc={source:.9g}")
        for column, gate in enumerate(gates):
            lines += [
                f"alter VG dc={gate:.9g}",
                f"dc VD {drain_volts - GRID_DRAIN_SPAN:.9g} {drain_volts + GRID_DRAIN_SPAN + step / 2:.9g} {step:.9g}",
                f"wrdata grid_{row}_{column}.txt i(vd)",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), gates


def ro_deck(header, vdd, current):
    """The source switch NMOS held on, with a current pushed into its drain."""
    model, sizes = device_card("lo_chain", "XMSN")
    step = RO_SPAN * current / (RO_POINTS - 1)
    return "\n".join([
        "* source switch on-resistance",
        f".include {header}",
        f".include {ROOT / 'cells' / 'sizes.spice'}",
        f"VG gate 0 {vdd:.6g}",
        "ISW 0 drain DC 0",
        " ".join(["XS drain gate 0 0", model] + sizes),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc ISW 0 {RO_SPAN * current + step / 2:.9g} {step:.9g}",
        "wrdata ro.txt v(drain)",
        ".endc",
        ".end",
        "",
    ])


def waveform_deck(header, netlist, code, low=False):
    stop = (SETTLE_CYCLES + WINDOW_CYCLES) / F_LO + 10 * MAX_STEP
    return "\n".join(
        [f"* sacupmixer source rails, code {code}"]
        + conversion.cell_includes(header, netlist)
        + [
            f".include {ROOT / 'benches' / 'fixture.spice'}",
            "",
            ".save v(xdut.xc.cs_a) v(xdut.xc.cs_b)",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"alterparam trim_code={code}",
            *conversion.current_mode(low),
            "reset",
            f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
            "wrdata rails.txt v(xdut.xc.cs_a) v(xdut.xc.cs_b)",
            ".endc",
            ".end",
            "",
        ]
    )


# bench steps
def frozen_run(work, header, netlist, pair, code, offsets, tank, low=False):
    folder = work / (f"rf_{pair}" if tank else f"baseband_{pair}")
    deck, core, bias = frozen_deck(header, netlist, pair, code, offsets, tank, low)
    run(deck, folder, name="frozen", limits=OPERATING_POINT)
    drain_probe = "v({},{})".format(*drain_nodes(netlist)) if tank else None
    operating = read_raw(folder / "op.raw")
    results = {"op": {name: float(one_value(operating, name, folder / "op.raw").real) for name in operating}}
    model, _ = quad_instance()
    for name in offsets:
        path = folder / f"ac_{name}.raw"
        response = read_raw(path)
        if tank:
            results[f"ac_{name}"] = complex(one_value(response, "v(out_p,out_n)", path))
            results[f"drain_{name}"] = complex(one_value(response, drain_probe, path))
        else:
            results[f"ac_{name}"] = complex(one_value(response, "v(sense)", path))
            pins = complex(one_value(response, "v(bb_p,bb_n)", path))
            if not abs(pins) > 0:
                raise ValueError(f"{path}: no signal at the bb pins")
            results[f"gate_ratio_{name}"] = abs(complex(one_value(response, "v(g_p,g_n)", path)) / pins)
            results[f"pin_ratio_{name}"] = abs(pins)
        results[f"noise_{name}"] = noise_groups(
            read_raw(folder / f"noise_{name}.raw"), core, bias, ("rbp", "rbn"), model)
    if tank:
        sweep = read_raw(folder / "tank.raw")
        if "frequency" not in sweep or "v(out_p,out_n)" not in sweep or drain_probe not in sweep:
            raise ValueError(f"{folder / 'tank.raw'}: no tank response")
        results["tank"] = (sweep["frequency"].real, sweep["v(out_p,out_n)"])
        results["drain"] = (sweep["frequency"].real, sweep[drain_probe])
    return results


def gm_sweep(work, header, gate_volts, drain_volts, vdd):
    folder = work / "gm"
    deck, model = gm_deck(header, gate_volts, drain_volts, vdd)
    run(deck, folder, name="gm")
    source_volts, columns = sideband.read_wrdata(folder / "gm.txt", [f"@m.xq.m{model}[gm]"])
    return source_volts, columns[f"@m.xq.m{model}[gm]"]


def grid_sweep(work, header, gate_volts, drain_volts, sources):
    """Return the gate and drain offsets and the drain current at each source, gate and drain value."""
    folder = work / "grid"
    deck, gates = grid_deck(header, gate_volts, drain_volts, sources)
    run(deck, folder, name="grid")
    current = np.empty((len(sources), len(gates), GRID_DRAIN_POINTS))
    for row in range(len(sources)):
        for column in range(len(gates)):
            path = folder / f"grid_{row}_{column}.txt"
            drains, columns = sideband.read_wrdata(path, ["i(vd)"])
            if len(drains) != GRID_DRAIN_POINTS:
                raise ValueError(f"{path}: {len(drains)} drain points, expected {GRID_DRAIN_POINTS}")
            current[row, column] = -columns["i(vd)"]
    return gates - gate_volts, drains - drain_volts, current


def ro_sweep(work, header, vdd, current):
    folder = work / "ro"
    run(ro_deck(header, vdd, current), folder, name="ro")
    currents, columns = sideband.read_wrdata(folder / "ro.txt", ["v(drain)"])
    return slope(currents, columns["v(drain)"], current)


def rail_waveforms(work, header, netlist, code, low=False):
    folder = work / "rails"
    run(waveform_deck(header, netlist, code, low), folder, name="rails", limits=OPERATING_POINT)
    time, columns = sideband.read_wrdata(folder / "rails.txt", ["v(xdut.xc.cs_a)", "v(xdut.xc.cs_b)"])
    return time, columns["v(xdut.xc.cs_a)"], columns["v(xdut.xc.cs_b)"]


def tank_at(tank, frequency):
    """Complex tank impedance at one frequency, from the band sweep."""
    frequencies, impedance = tank
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:.6g} Hz is outside the tank sweep")
    return complex(np.interp(frequency, frequencies, impedance.real), np.interp(frequency, frequencies, impedance.imag))


# the model
def trim_code(work, header, netlist, low=False):
    """The trim code that the conversion bench would choose, from a search in work/trim."""
    log("model: trim search at 1.8 V and 27 C" + (", lp high" if low else ""))
    code, _, _ = conversion.trim_search(Path(work) / "trim", header, netlist, low)
    return code


def frozen_runs(work, header, netlist, code, low=False):
    """The frozen-LO runs: noise at each baseband offset with pair A on, then pair B, and the tank at RF."""
    log(f"model: frozen-LO noise at the baseband offsets, code {code}")
    frozen = {pair: frozen_run(work, header, netlist, pair, code, OFFSETS, False, low) for pair in "ab"}
    log("model: frozen-LO noise and tank impedance at RF")
    rf_offsets = {name: F_LO + frequency for name, frequency in OFFSETS.items()}
    return frozen, frozen_run(work, header, netlist, "a", code, rf_offsets, True, low)


def estimate(work, header, netlist, temperature, vdd, low=False, code=None):
    """Every figure of the model at one corner, in the low-current mode where low is set."""
    work = Path(work)

    # Choose the trim as the conversion bench does, unless the caller has
    if code is None:
        code = trim_code(work, header, netlist, low)

    # The source rails' record needs only the code, so it runs in a second ngspice process beside the frozen runs
    log(f"model: cs waveforms over {WINDOW_CYCLES} LO cycles, beside the frozen runs")
    with ThreadPoolExecutor(max_workers=1) as pool:
        rails = pool.submit(rail_waveforms, work, header, netlist, code, low)
        frozen, tank = frozen_runs(work, header, netlist, code, low)
        time, cs_a, cs_b = rails.result()
    operating = frozen["a"]["op"]
    gate_volts, on_volts = operating["v(g_p)"], operating["v(xc.cs_a)"]
    drain_volts = tank["op"][f"v({drain_nodes(netlist)[0]})"]
    frequencies, impedance = tank["tank"]
    resonance = conversion.peak_frequency(frequencies, np.abs(impedance))
    r_diff = abs(tank_at(tank["tank"], resonance))
    z_lo = tank_at(tank["drain"], F_LO)

    # Switching function from the quad's gm and the cs waveforms
    log(f"model: quad gm against source voltage, gate at {gate_volts:.4f} V, drain at {drain_volts:.4f} V")
    source_volts, gm = gm_sweep(work, header, gate_volts, drain_volts, vdd)
    gm_on = float(np.interp(on_volts, source_volts, gm))
    a, b = pair_waveforms(time, cs_a, cs_b, source_volts, gm, gm_on, F_LO, SETTLE_CYCLES / F_LO, WINDOW_CYCLES)
    switch = switching_terms(a, b, WINDOW_CYCLES)

    # Taylor coefficients of a quad device at each source voltage, and the switch's Ro
    log(f"model: quad drain current about gate {gate_volts:.4f} V and drain {drain_volts:.4f} V, "
        f"source from {-SOURCE_MARGIN:g} to {vdd + SOURCE_MARGIN:g} V")
    sources = np.arange(-SOURCE_MARGIN, vdd + SOURCE_MARGIN + GRID_SOURCE_STEP / 2, GRID_SOURCE_STEP)
    gate_offsets, drain_offsets, current = grid_sweep(work, header, gate_volts, drain_volts, sources)
    table = np.array([taylor_grid(gate_offsets, drain_offsets, layer) for layer in current])
    on = {(i, j): float(np.interp(on_volts, sources, table[:, i, j])) for i in range(4) for j in range(4)}
    drain_current, g1, g2, g3 = on[0, 0], on[1, 0], on[2, 0], on[3, 0]
    log(f"model: source switch with the pair's {2 * drain_current * 1e3:.2f} mA")
    ro = ro_sweep(work, header, vdd, 2 * drain_current)

    # Third order, first the paper's expression in the on state, then along the LO cycle with the drain swing
    gate_ratio = frozen["a"]["gate_ratio_10m"]
    k3_gate = third_order(g1, g2, g3, ro)
    iip3_gate = power_dbm(intercept_volts(g1, k3_gate) / gate_ratio)
    start = SETTLE_CYCLES / F_LO
    rails = [on_grid(time, values, F_LO, start, WINDOW_CYCLES) for values in (cs_a, cs_b)]
    k1, swing, third = switched_third_order(sources, table, rails[0], rails[1], z_lo, ro, WINDOW_CYCLES)
    k3 = sum(third.values())
    iip3 = power_dbm(intercept_volts(1.0, k3) / gate_ratio)

    # Conversion gain, gm * R_diff * e / pi at each offset
    gains = {}
    for name in OFFSETS:
        transconductance = g1 * frozen["a"][f"gate_ratio_{name}"]
        gains[name] = conversion_gain(transconductance, abs(tank[f"ac_{name}"]), switch["e"])

    # Gate resistance from the drawn core, with the fingers' poly alone beside it
    r_gate = drawn_gate_resistance()
    sizes = size_values(ROOT / "cells" / "sizes.spice")
    r_fingers = gate_resistance(sizes["quad_w"], sizes["quad_l"], int(sizes["quad_nf"]), ends=2)
    gate_share = 2 * r_gate / SOURCE_OHMS

    # Combine the noise terms at each offset
    noise = {}
    for name in OFFSETS:
        groups = frozen["a"][f"noise_{name}"]
        gain = ssb_gain(abs(frozen["a"][f"ac_{name}"]), switch, abs(tank[f"ac_{name}"]))
        terms = noise_terms(switch, shares(groups), gate_share, tank_term(tank[f"noise_{name}"]["other"], gain),
                            temperature)
        noise[name] = {"factor": sum(terms.values()), "terms": terms, "shares": shares(groups), "gain": gain}
        check = shares(frozen["b"][f"noise_{name}"])
        log(f"model: {name} pair B check, white {check['quad_white']:.3f} and flicker {check['quad_flicker']:.3f} "
            f"against pair A's {noise[name]['shares']['quad_white']:.3f} and "
            f"{noise[name]['shares']['quad_flicker']:.3f}")

    return {
        "code": code, "switch": switch, "gm_on": gm_on, "on_volts": on_volts, "gate_volts": gate_volts,
        "drain_volts": drain_volts, "drain_current": drain_current, "g1": g1, "g2": g2, "g3": g3, "ro": ro,
        "on": on, "gate_ratio": gate_ratio, "swing": swing, "k3_gate": k3_gate, "k1": k1,
        "third": third, "k3": k3, "iip3_gate": iip3_gate, "iip3": iip3, "resonance": resonance,
        "r_diff": r_diff, "z_lo": z_lo, "gains": gains, "r_gate": r_gate, "r_fingers": r_fingers,
        "noise": noise, "tank": tank["tank"],
    }


def report(figures):
    """The model's figures as name = value lines, the NF labelled an estimate."""
    switch = figures["switch"]
    lines = {
        "trim_code": f"{figures['code']}",
        "gm_on_ms": f"{figures['gm_on'] * 1e3:.3f}",
        "cs_on_mv": f"{figures['on_volts'] * 1e3:.2f}",
    }
    for key in ("c", "e", "alpha_s", "alpha_d", "flicker_weight"):
        lines[key] = f"{switch[key]:.4f}"
    lines["overlap_pct"] = f"{switch['overlap'] * 100:.2f}"
    lines["gap_pct"] = f"{switch['gap'] * 100:.2f}"
    lines["r_gate_ohm"] = f"{figures['r_gate']:.3f}"
    lines["r_gate_fingers_ohm"] = f"{figures['r_fingers']:.3f}"
    lines["r_gate_gm"] = f"{figures['r_gate'] * figures['gm_on']:.4f}"

    # linearity
    lines["drain_current_ma"] = f"{figures['drain_current'] * 1e3:.4f}"
    lines["drain_mv"] = f"{figures['drain_volts'] * 1e3:.1f}"
    lines["g1_ms"] = f"{figures['g1'] * 1e3:.4f}"
    lines["g2_ma_per_v2"] = f"{figures['g2'] * 1e3:.4f}"
    lines["g3_ma_per_v3"] = f"{figures['g3'] * 1e3:.4f}"
    lines["ro_ohm"] = f"{figures['ro']:.4f}"
    lines["gate_ratio"] = f"{figures['gate_ratio']:.5f}"
    lines["k1_ms"] = f"{abs(figures['k1']) * 1e3:.4f}"
    lines["drain_swing_per_volt"] = f"{figures['swing']:.4f}"
    for name, value in figures["third"].items():
        lines[f"k3_{name}_per_v2"] = f"{value.real:.4f}"
    lines["k3_quadrature_per_v2"] = f"{figures['k3'].imag:.4f}"
    lines["k3_per_v2"] = f"{abs(figures['k3']):.4f}"
    lines["iip3_gate_dbm"] = f"{figures['iip3_gate']:.3f}"
    lines["iip3_dbm"] = f"{figures['iip3']:.3f}"

    # tank and gain
    lines["f_tank_ghz"] = f"{figures['resonance'] / 1e9:.4f}"
    lines["r_diff_ohm"] = f"{figures['r_diff']:.1f}"
    lines["z_drain_lo_ohm"] = f"{abs(figures['z_lo']):.1f}"
    for name, gain in figures["gains"].items():
        lines[f"cg_model_{name}_db"] = f"{20 * math.log10(gain):.3f}"

    # noise
    for name, entry in figures["noise"].items():
        lines[f"ssb_gain_{name}_db"] = f"{20 * math.log10(entry['gain']):.3f}"
        for key, value in entry["shares"].items():
            lines[f"share_{key}_{name}"] = f"{value:.4f}"
        for key, value in entry["terms"].items():
            lines[f"term_{key}_{name}"] = f"{value:.4f}"
        lines[f"nf_{name}_db"] = f"{decibels(entry['factor']):.3f}"
    lines["nf_ssb_db"] = f"{max(decibels(entry['factor']) for entry in figures['noise'].values()):.3f}"
    return lines


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff: %s unset" % ", ".join(missing))
    return {name: os.environ[name] for name in names}


def bench():
    env = environment()
    work = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    code = trim_code(work, header, netlist)

    # Convert the transistors' 10 MHz tone at the same corner and code while the model runs
    # The tone needs only the code, so its two half cycles run in ngspice processes beside the model's runs.
    log(f"model: transistors' conversion at 10 MHz, code {code}, in two half cycles beside the model")
    f_bb, window = conversion.TONES["10m"]
    with ThreadPoolExecutor(max_workers=1) as pool:
        tone = pool.submit(conversion.half_cycle_gain, work / "tone_10m", header, netlist, code, f_bb, window)
        figures = estimate(work, header, netlist, float(env["SIGNOFF_TEMP"]) + CELSIUS, float(env["SIGNOFF_VDD"]),
                           code=code)
        measured = tone.result()
    modelled = 20 * math.log10(figures["gains"]["10m"])

    log("model: the NF figures are estimates from frozen-LO .noise and the simulated switching function")
    for name, value in report(figures).items():
        print(f"{name} = {value}")
    print(f"cg_transistors_10m_db = {measured:.3f}")
    print(f"cg_error_db = {abs(modelled - measured):.3f}")


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    # argparse takes -9.5e6 for an option, so numbers with exponents are matched as negative numbers
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self._negative_number_matcher = re.compile(r"^-(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

    def error(self, message):
        raise UsageError(message)


def arguments(argv):
    parser = Parser(
        prog="python -m sacupmixer.model",
        description="The mixer's behavioural model at one corner: gain, IIP3 and the NF estimate with its "
                    "terms. Run with no arguments, it is signoff's model bench.",
    )
    parser.add_argument("--corner", required=True, help="a corner of the specification, or its process alone")
    parser.add_argument("--two-tone", nargs="+", type=float, metavar="HZ", help="the two baseband tones")
    parser.add_argument("--level", type=float, default=DEFAULT_LEVEL, help="dBm per tone at the bb pins into "
                        f"50 ohm (default {DEFAULT_LEVEL:g})")
    parser.add_argument("--view", choices=two_tone.VIEWS, default="extracted",
                        help="the core as extracted by signoff extract (default) or its schematic")
    parser.add_argument("--low", action="store_true", help="the low-current mode, lp high")
    parser.add_argument("--work", type=Path, help="run folder (default build/model/CORNER, or CORNER_low)")
    options = parser.parse_args(argv)

    # check the request before any run
    tones = options.two_tone or []
    if options.two_tone is not None and len(tones) != 2:
        raise UsageError(f"--two-tone takes two frequencies, {len(tones)} given")
    if not all(math.isfinite(tone) and tone > 0 for tone in tones):
        raise UsageError("tone frequencies must be positive")
    if len(tones) == 2 and not tones[0] != tones[1]:
        raise UsageError("the two tones must differ")
    if not math.isfinite(options.level):
        raise UsageError("the level must be a finite number of dBm")
    return options, sorted(tones)


def products(figures, tones, level):
    """Output tones and third-order products, in dBm of the differential peak referred to 50 ohm."""
    low, high = tones
    pin = peak_volts(level)
    gate = pin * figures["gate_ratio"]

    def output(frequency):
        impedance = abs(tank_at(figures["tank"], F_LO + frequency))
        return conversion_gain(figures["g1"] * figures["gate_ratio"], impedance, figures["switch"]["e"]) * pin
    rows = [("tone", low, output(low)), ("tone", high, output(high))]
    for frequency in (2 * low - high, 2 * high - low):
        rows.append(("im3", frequency, output(frequency) * 0.75 * abs(figures["k3"]) * gate ** 2))
    return [(name, frequency, power_dbm(amplitude)) for name, frequency, amplitude in rows]


def command(argv):
    options, tones = arguments(argv)
    corner = kit.lookup(options.corner)
    kit.kit_folder()
    if tones and not 2 * tones[0] - tones[1] > 0:
        raise UsageError("the lower third-order product 2 f1 - f2 falls at or below zero")
    folder = corner.name + ("_low" if options.low else "")
    work = (options.work or ROOT / "build" / "model" / folder).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # write the corner's header and the cells of the view asked for
    header = kit.write_header(corner, work / "header.spice")
    cells = two_tone.copy_cells(work / "cells")
    if options.view == "extracted":
        two_tone.copy_extracted(cells)
    netlist = work / "cells.spice"
    netlist.write_text(two_tone.cells_text(cells, options.view))
    mode = "low-current mode" if options.low else "normal mode"
    log(f"model: {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, {mode}, the core's {options.view} view, in {work}")

    figures = estimate(work, header, netlist, corner.temp + CELSIUS, corner.vdd, options.low)
    lines = report(figures)
    print(f"Model of the mixer at {corner.name}, {mode}, core {options.view}, trim code {figures['code']}")
    print(f"  conversion gain at 10 MHz   {lines['cg_model_10m_db']} dB (40 MHz: {lines['cg_model_40m_db']} dB)")
    print(f"  IIP3                        {float(lines['iip3_dbm']):+.2f} dBm per tone into 50 ohm "
          f"(the on-state expression alone {float(lines['iip3_gate_dbm']):+.2f} dBm)")
    print(f"  g1, g2, g3 in the on state  {lines['g1_ms']} mS, {lines['g2_ma_per_v2']} mA/V2, "
          f"{lines['g3_ma_per_v3']} mA/V3, Ro {lines['ro_ohm']} ohm")
    parts = ", ".join(f"{name} {value.real:+.3f}" for name, value in figures["third"].items())
    print(f"  third order over k1, 1/V2   {parts}, quadrature {figures['k3'].imag:+.3f}")
    print(f"  tank                        {lines['r_diff_ohm']} ohm at {lines['f_tank_ghz']} GHz")
    for name in OFFSETS:
        terms = ", ".join(f"{key} {figures['noise'][name]['terms'][key]:.3f}" for key in figures["noise"][name]["terms"])
        print(f"  NF estimate at {name:<4}        {lines[f'nf_{name}_db']} dB ({terms})")
    print(f"  NF estimate, worst offset   {lines['nf_ssb_db']} dB")
    if tones:
        print(f"  two tones at {level_text(options.level)}, output in dBm of the differential peak referred to 50 ohm:")
        for name, frequency, level in products(figures, tones, options.level):
            print(f"    {name:<5} at LO + {frequency / 1e6:g} MHz   {level:+.2f} dBm")
    print()
    for name, value in lines.items():
        print(f"{name} = {value}")
    return 0


def level_text(level):
    return f"{level:g} dBm per tone"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        bench()
        return 0
    try:
        return command(argv)
    except (UsageError, kit.KitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
