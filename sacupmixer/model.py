# Behavioural model

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from sacupmixer import conversion, sideband
from sacupmixer.size import size_values
from sacupmixer.spice import run

ROOT = Path(__file__).resolve().parents[1]
F_LO = conversion.F_LO
OFFSETS = {"1m": 1e6, "10m": 10e6, "40m": 40e6}
SOURCE_OHMS = 50.0
REFERENCE_KELVIN = 290.0
BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# Poly sheet resistance, from the extraction section of the kit's Magic technology file
POLY_SHEET_OHMS = 48.2

# Switching waveform record
SETTLE_CYCLES = 20
WINDOW_CYCLES = 20
POINTS_PER_CYCLE = 256
MAX_STEP = 1e-12
SOURCE_STEP = 0.005
# cs rings past both rails on its edges, so the sweep reaches beyond them
SOURCE_MARGIN = 0.3
CONDUCTING = 0.1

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


# decks
def quad_instance():
    """Return the model and the size fields of the quad's M1 card."""
    path = ROOT / "cells" / "quad.spice"
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].upper() == "XM1":
            if len(fields) < 7 or not fields[5].startswith("sky130_fd_pr__"):
                raise ValueError(f"{path}: unparsed XM1 card {line!r}")
            return fields[5], fields[6:]
    raise ValueError(f"{path}: no XM1 card")


def frozen_deck(header, netlist, pair, code, offsets, tank):
    """LO held with one pair on; held outputs for baseband noise, or the tank at RF."""
    low, high = ("0", "{vdd}") if pair == "a" else ("{vdd}", "0")
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [f"* sacupmixer frozen LO, pair {pair} on"] + conversion.cell_includes(header, netlist, tank) + [
        "",
        "* Supply, enable and trim",
        "VDD vdd 0 {vdd}",
        "VEN en 0 {vdd}",
    ] + [f"VT{bit} trim{bit} 0 {'{vdd}' if level else '0'}" for bit, level in enumerate(bits)] + [
        "",
        "* LO held through 100 ohm",
        f"VLP lo_src_p 0 {low}",
        f"VLN lo_src_n 0 {high}",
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
        lines += [
            "* Mixer with its coil and the PA-driver load",
            "XDUT bb_p bb_n lo_p lo_n trim0 trim1 trim2 en out_p out_n vdd 0 sacupmixer",
            "XLOAD out_p out_n 0 pa_load",
            "IAC out_n out_p DC 0 AC 0",
            "",
        ]
        output = "v(out_p,out_n)"
    else:
        # The drains sit on 0 V sources, so the output is the pair's differential current.
        lines += [
            "* Bias and core with the drains held at vdd",
            "XB bb_p bb_n g_p g_n en vdd 0 bias",
            "XC lo_p lo_n en g_p g_n trim0 trim1 trim2 out_p out_n vdd 0 core",
            "VOP vdd out_p 0",
            "VON vdd out_n 0",
            "HP sense mid VOP 1",
            "HN mid 0 VON -1",
            "",
        ]
        output = "v(sense)"
    core = "xdut.xc" if tank else "xc"
    bias = "xdut.xb" if tank else "xb"
    lines += [".control", "set num_threads=1", "set filetype=ascii", "", "* Operating point", "op"]
    lines.append(f"write op.raw v({core}.cs_a) v({core}.cs_b) v({'xdut.' if tank else ''}g_p)")
    lines.append("destroy all")
    for name, frequency in offsets.items():
        lines += ["", f"* {name} offset, {frequency:g} Hz"]
        if tank:
            lines += ["alter VBP acmag=0", "alter VBN acmag=0", "alter IAC acmag=1"]
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"write ac_{name}.raw {output}", "destroy all"]
        if tank:
            lines += ["alter VBP acmag=0.5", "alter VBN acmag=-0.5", "alter IAC acmag=0"]
        lines += [f"noise {output} VBP lin 1 {frequency:g} {frequency:g} 1", f"write noise_{name}.raw all",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), core, bias


def gm_deck(header, gate_volts, vdd):
    model, sizes = quad_instance()
    device = " ".join(["XQ drain gate source 0", model] + sizes)
    return "\n".join([
        "* quad gm against source voltage",
        f".include {header}",
        f".include {ROOT / 'cells' / 'sizes.spice'}",
        "VD drain 0 {vdd}",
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


def waveform_deck(header, netlist, code):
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
            "reset",
            f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
            "wrdata rails.txt v(xdut.xc.cs_a) v(xdut.xc.cs_b)",
            ".endc",
            ".end",
            "",
        ]
    )


# bench steps
def frozen_run(work, header, netlist, pair, code, offsets, tank):
    folder = work / (f"rf_{pair}" if tank else f"baseband_{pair}")
    deck, core, bias = frozen_deck(header, netlist, pair, code, offsets, tank)
    run(deck, folder, name="frozen")
    operating = read_raw(folder / "op.raw")
    results = {"op": {name: float(one_value(operating, name, folder / "op.raw").real) for name in operating}}
    model, _ = quad_instance()
    for name in offsets:
        response = read_raw(folder / f"ac_{name}.raw")
        vector = "v(out_p,out_n)" if tank else "v(sense)"
        if vector not in response:
            vector = next((key for key in response if key not in ("frequency",)), None)
        results[f"ac_{name}"] = abs(complex(one_value(response, vector, folder / f"ac_{name}.raw")))
        results[f"noise_{name}"] = noise_groups(
            read_raw(folder / f"noise_{name}.raw"), core, bias, ("rbp", "rbn"), model)
    return results


def gm_sweep(work, header, gate_volts, vdd):
    folder = work / "gm"
    deck, model = gm_deck(header, gate_volts, vdd)
    run(deck, folder, name="gm")
    source_volts, columns = sideband.read_wrdata(folder / "gm.txt", [f"@m.xq.m{model}[gm]"])
    return source_volts, columns[f"@m.xq.m{model}[gm]"]


def rail_waveforms(work, header, netlist, code):
    folder = work / "rails"
    run(waveform_deck(header, netlist, code), folder, name="rails")
    time, columns = sideband.read_wrdata(folder / "rails.txt", ["v(xdut.xc.cs_a)", "v(xdut.xc.cs_b)"])
    return time, columns["v(xdut.xc.cs_a)"], columns["v(xdut.xc.cs_b)"]


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff: %s unset" % ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main():
    env = environment()
    work = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    temperature = float(env["SIGNOFF_TEMP"]) + CELSIUS

    # Choose the trim as the conversion bench does
    log("model: trim search at 1.8 V and 27 C")
    code, _, _ = conversion.trim_search(work / "trim", header, netlist)

    # Run the frozen-LO noise at each baseband offset, pair A on, then pair B as a check
    log(f"model: frozen-LO noise at the baseband offsets, code {code}")
    frozen = {pair: frozen_run(work, header, netlist, pair, code, OFFSETS, tank=False) for pair in "ab"}
    operating = frozen["a"]["op"]
    gate_volts, on_volts = operating["v(g_p)"], operating["v(xc.cs_a)"]

    # Tank and load at f_LO plus each offset
    log("model: frozen-LO noise and tank impedance at RF")
    rf_offsets = {name: F_LO + frequency for name, frequency in OFFSETS.items()}
    tank = frozen_run(work, header, netlist, "a", code, rf_offsets, tank=True)

    # Switching function from the quad's gm and the cs waveforms
    log(f"model: quad gm against source voltage, gate at {gate_volts:.4f} V")
    source_volts, gm = gm_sweep(work, header, gate_volts, float(env["SIGNOFF_VDD"]))
    gm_on = float(np.interp(on_volts, source_volts, gm))
    log(f"model: cs waveforms over {WINDOW_CYCLES} LO cycles")
    time, cs_a, cs_b = rail_waveforms(work, header, netlist, code)
    a, b = pair_waveforms(time, cs_a, cs_b, source_volts, gm, gm_on, F_LO, SETTLE_CYCLES / F_LO, WINDOW_CYCLES)
    switch = switching_terms(a, b, WINDOW_CYCLES)

    # Gate resistance from the drawn core, with the fingers' poly alone beside it
    r_gate = drawn_gate_resistance()
    sizes = size_values(ROOT / "cells" / "sizes.spice")
    r_fingers = gate_resistance(sizes["quad_w"], sizes["quad_l"], int(sizes["quad_nf"]), ends=2)
    gate_share = 2 * r_gate / SOURCE_OHMS

    # Combine the terms at each offset
    figures = {}
    for name, frequency in OFFSETS.items():
        groups = frozen["a"][f"noise_{name}"]
        transconductance = frozen["a"][f"ac_{name}"]
        impedance = tank[f"ac_{name}"]
        rf = tank[f"noise_{name}"]
        tank_power = rf["other"]
        gain = ssb_gain(transconductance, switch, impedance)
        terms = noise_terms(switch, shares(groups), gate_share, tank_term(tank_power, gain), temperature)
        factor = sum(terms.values())
        figures[name] = (factor, terms, shares(groups), gain)
        check = shares(frozen["b"][f"noise_{name}"])
        log(
            f"model: {name} pair B check, white {check['quad_white']:.3f} and flicker {check['quad_flicker']:.3f} "
            f"against pair A's {figures[name][2]['quad_white']:.3f} and {figures[name][2]['quad_flicker']:.3f}"
        )

    # Report, the NF figures labelled as estimates
    log("model: the NF figures are estimates from frozen-LO .noise and the simulated switching function")
    print(f"trim_code = {code}")
    print(f"gm_on_ms = {gm_on * 1e3:.3f}")
    print(f"cs_on_mv = {on_volts * 1e3:.2f}")
    for key in ("c", "e", "alpha_s", "alpha_d", "flicker_weight"):
        print(f"{key} = {switch[key]:.4f}")
    print(f"overlap_pct = {switch['overlap'] * 100:.2f}")
    print(f"gap_pct = {switch['gap'] * 100:.2f}")
    print(f"r_gate_ohm = {r_gate:.3f}")
    print(f"r_gate_fingers_ohm = {r_fingers:.3f}")
    print(f"r_gate_gm = {r_gate * gm_on:.4f}")
    for name, (factor, terms, offset_shares, gain) in figures.items():
        print(f"ssb_gain_{name}_db = {20 * math.log10(gain):.3f}")
        for key, value in offset_shares.items():
            print(f"share_{key}_{name} = {value:.4f}")
        for key, value in terms.items():
            print(f"term_{key}_{name} = {value:.4f}")
        print(f"nf_{name}_db = {decibels(factor):.3f}")
    worst = max(decibels(factor) for factor, _, _, _ in figures.values())
    print(f"nf_ssb_db = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
