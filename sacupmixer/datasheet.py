# Datasheet

import argparse
import csv
import datetime
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from sacupmixer import conversion, crossing, kit, sideband, size, stress, two_tone
from sacupmixer.model import device_card, quad_instance
from sacupmixer.spice import run, size_values

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sacupmixer.limits.toml"
CONFIG = ROOT / "signoff" / "sacupmixer.toml"
RESULTS = ROOT / "build" / "signoff" / "sacupmixer" / "spec"
TWO_TONE = ROOT / "build" / "two_tone"
NETLISTS = ROOT / "build" / "signoff" / "sacupmixer" / "netlists"
EXTRACTED = two_tone.EXTRACTED
EXTRACTED_BIAS = two_tone.EXTRACTED_BIAS
LAYOUTS = {"core": ROOT / "build" / "core" / "core.gds", "bias block": ROOT / "build" / "bias" / "bias.gds"}
WORK = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
PAGE = DOC / "datasheet.md"
PICTURES = {"core": DOC / "core_layout.png", "bias block": DOC / "bias_layout.png"}
RAMP_DECK = ROOT / "benches" / "ramp.sp"
STARTUP_DECK = ROOT / "benches" / "startup.sp"
STARTUP_LP_DECK = ROOT / "benches" / "startup_lp.sp"
STARTUP_VECTORS = ("v(xfast.xm.g_p)", "v(xslow.xm.g_p)", "v(final_gate)", "v(frac_f)", "v(frac_s)")
COMMAND = "make datasheet"
PARALLEL_RUNS = 2

TYPICAL = "tt_1v80_27C"
F_LO = conversion.F_LO
SETTLE = conversion.SETTLE

# Baseband tones of the gain curve, each over one of its own cycles, which holds whole LO cycles too
GAIN_TONES = (1e6, 2e6, 5e6, 10e6, 20e6, 40e6)

# Input admittance
ADMITTANCE_FREQUENCY = 10e6
SOURCE_LEG_OHMS = 25.0

# Supply ramps with en tied to vdd
RAMPS = (0.2e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6)
SUPPLY_SHARE = 0.9
SETTLE_BAND = 0.01

# Device-voltage bench, one signoff sim for each tone in V peak
STRESS_TONES = (0.1, 0.2, 0.3)
STRESS_FIGURES = ("trim_code", "tone_v", "swing_max_v", "other_max_v", "junction_forward_v")

# Two-tone records left by make two-tone
TWO_TONE_CORNERS = two_tone.DEFAULT_CORNERS
TWO_TONE_LEVELS = two_tone.DEFAULT_LEVELS
SPECTRUM_SPAN = 14e6

# Low-current mode, the project's own rows and its bench
LOW_ROWS = ("low_power", "low_gain", "low_gain_corners", "low_iip3", "low_nf_ssb", "low_model_agreement")
# Figures of the low bench that come from its run of the model
LOW_MODEL_FIGURES = ("low.iip3_dbm", "low.nf_ssb_db", "low.cg_error_db")
LOW_BENCH = "low"
LOW_FIGURES = ("trim_code", "cg_10m_db", "power_mw", "quad_on_ma", "iip3_dbm", "nf_ssb_db", "cg_model_10m_db")

# Model bench figures
OFFSETS = {"1m": 1e6, "10m": 10e6, "40m": 40e6}
TERMS = {"source": "source", "white": "quad white noise", "flicker": "quad flicker noise",
         "gate": "gate network", "other": "other devices", "tank": "tank and load"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
DECIMALS = {"dB": 3, "dBc": 1, "dBm": 2, "mW": 2, "ns": 0}


class InputError(RuntimeError):
    pass


def log(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


def child_cpu():
    return two_tone.child_cpu()


# Inputs

def read_values(path):
    """Return {row: [(where, value, unit)]} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file, run signoff run signoff/sacupmixer.toml")
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != VALUES_HEADER:
        raise InputError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(VALUES_HEADER) or not re.fullmatch(NUMBER, line[2].strip()):
            raise InputError(f"{path}:{number}: unparsed line {','.join(line)!r}")
        value = float(line[2])
        if not math.isfinite(value):
            raise InputError(f"{path}:{number}: value {line[2]} is not finite")
        values.setdefault(line[0], []).append((line[1], value, line[3]))
    return values


def read_figures(path):
    """Return {name: value} of the 'name = value' lines of a bench log, ignoring every other line."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such log")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if not re.fullmatch(NUMBER, text.strip()) or not math.isfinite(float(text)):
            raise InputError(f"{path}:{number}: unparsed figure line {line.strip()!r}")
        if name in figures:
            raise InputError(f"{path}:{number}: {name} is printed twice")
        figures[name] = float(text)
    if not figures:
        raise InputError(f"{path}: no 'name = value' line")
    return figures


def bench_figures(results, bench, corners):
    return {corner: read_figures(Path(results) / bench / corner / "command.log") for corner in corners}


def low_figures(path):
    """Return the low bench's figures from its command.log, each of LOW_FIGURES present."""
    figures = read_figures(path)
    absent = [name for name in LOW_FIGURES if name not in figures]
    if absent:
        raise InputError(f"{path}: no {', '.join(absent)}")
    return figures


def low_rows(settings):
    """Return the rows of the low-current mode from the project's configuration, in LOW_ROWS order."""
    rows = {row.get("name"): row for row in settings.get("spec", [])}
    absent = [name for name in LOW_ROWS if name not in rows]
    if absent:
        raise InputError(f"{CONFIG}: no row {', '.join(absent)}")
    return [rows[name] for name in LOW_ROWS]


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    if not parts:
        raise InputError(f"row {row.get('name')} has no min and no max")
    return " and ".join(parts)


def margin(row, value):
    """Return the distance of value to the row's limits in the row's unit, positive when it is met."""
    distances = []
    if "min" in row:
        distances.append(value - float(row["min"]))
    if "max" in row:
        distances.append(float(row["max"]) - value)
    if not distances:
        raise InputError(f"row {row.get('name')} has no min and no max")
    return min(distances)


def worst(row, values):
    """Return the value of a list that lies closest to the row's limits, or beyond them the furthest."""
    if not values:
        raise ValueError("no values")
    return min(values, key=lambda value: margin(row, value))


def corner_values(row, entries, corners):
    """Return {corner: value or None} of a row, taking the worst sample where the row has samples."""
    unknown = sorted({where for where, _, _ in entries
                      if where.split(" sample ")[0] not in corners})
    if unknown:
        raise InputError(f"row {row['name']}: values at unknown places {', '.join(unknown)}")
    units = {unit for _, _, unit in entries}
    if units and units != {row.get("unit", "")}:
        raise InputError(f"row {row['name']}: unit {', '.join(sorted(units))} against the limits' {row.get('unit')}")
    found = {}
    for corner in corners:
        values = [value for where, value, _ in entries if where == corner or where.startswith(corner + " sample ")]
        samples = int(row.get("samples", 1))
        if values and len(values) != samples:
            raise InputError(f"row {row['name']}: {len(values)} values at {corner}, expected {samples}")
        found[corner] = worst(row, values) if values else None
    return found


def result_rows(rows, values, corners):
    """Return one line of the results table for each row of the specification."""
    lines = []
    for row in rows:
        taken = row.get("corners") or list(corners)
        at = corner_values(row, values.get(row["name"], []), corners)
        present = [at[corner] for corner in taken if at[corner] is not None]
        line = {"row": row, "taken": taken, "at": at, "worst": None, "margin": None, "status": "no value in this run"}
        if present:
            line["worst"] = worst(row, present)
            line["margin"] = margin(row, line["worst"])
            line["status"] = "met" if line["margin"] >= 0 else "missed"
            if len(present) < len(taken):
                line["status"] += f", {len(taken) - len(present)} of {len(taken)} corners with no value"
        lines.append(line)
    return lines


def longest_ramp(settles, limit):
    """Return the longest ramp that, with every shorter ramp, settles within limit, or None.

    settles maps each ramp to its settling time, or to None where the gates had not settled by the end of the record.
    """
    passing = None
    for ramp in sorted(settles):
        settle = settles[ramp]
        if settle is None or settle > limit:
            break
        passing = ramp
    return passing


def settle_time(time, supply, gates, references, share=SUPPLY_SHARE, band=SETTLE_BAND):
    """Return (t_share, settle) from the supply reaching share of its end value to the last gate entering band.

    settle is None where a gate is still outside the band at the end of the record.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if time.ndim != 1 or time.size < 2 or supply.shape != time.shape:
        raise ValueError("the record needs one time column and a supply of the same length")

    # find the supply's crossing of its share
    target = share * supply[-1]
    above = np.nonzero(supply >= target)[0]
    if not target > 0 or above.size == 0 or above[0] == 0:
        raise ValueError(f"the supply never rises through {share:.0%} of its end value {supply[-1]:.4g} V")
    index = above[0]
    fraction = (target - supply[index - 1]) / (supply[index] - supply[index - 1])
    t_share = time[index - 1] + fraction * (time[index] - time[index - 1])

    # find the last entry of every gate into the band
    error = np.zeros_like(time)
    for gate, reference in zip(gates, references):
        gate = np.asarray(gate, dtype=float)
        reference = np.asarray(reference, dtype=float)
        if gate.shape != time.shape or reference.shape != time.shape or not np.all(np.abs(reference) > 0):
            raise ValueError("each gate needs a nonzero reference of the record's length")
        error = np.maximum(error, np.abs(gate - reference) / (band * np.abs(reference)))
    outside = np.nonzero(error > 1)[0]
    if outside.size and outside[-1] == time.size - 1:
        return t_share, None
    if not outside.size:
        return t_share, time[0] - t_share
    last = outside[-1]
    fraction = (error[last] - 1) / (error[last] - error[last + 1])
    return t_share, time[last] + fraction * (time[last + 1] - time[last]) - t_share


# Netlists and decks

def prepare_cells(work):
    """Copy the cells and the extracted netlists into the run folder and write the netlist of the runs."""
    cells = two_tone.copy_cells(Path(work) / "cells")
    two_tone.copy_extracted(cells, EXTRACTED, EXTRACTED_BIAS)
    netlist = Path(work) / "cells.spice"
    netlist.write_text(two_tone.cells_text(cells, "extracted"))
    return netlist


def netlist_view(path):
    """Return the view that a netlist of two_tone's cells_text names in its title, such as 'the core as extracted'."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such netlist")
    title = path.read_text().splitlines()[:1]
    match = re.fullmatch(r"\* sacupmixer(?:,| leaf cells,) (.+)", title[0].strip()) if title else None
    if not match:
        raise InputError(f"{path}: the title {title[:1]} names no view")
    return "every cell as a schematic" if match.group(1) == "schematic" else match.group(1)


def signoff_view(folder):
    """Return the view of a signoff run from the netlists it wrote, as extracted and schematic cell names."""
    folder = Path(folder)
    files = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    if not files:
        raise InputError(f"{folder}: signoff left no netlists of its run")
    views = {"extracted": [], "schematic": []}
    for path in files:
        if path.name.endswith(".schematic.spice"):
            views["schematic"].append(path.name[:-len(".schematic.spice")])
        elif "extracted" in path.read_text().splitlines()[0]:
            views["extracted"].append(path.stem)
        else:
            raise InputError(f"{path}: neither a schematic nor an extracted netlist")
    return views


def reported_view(reports, cells):
    """Return the view in words from the 'Schematic of ...' reports of one signoff sim, which must agree."""
    prefix = "Schematic of "
    if len(reports) != 1 or not next(iter(reports)).startswith(prefix):
        raise InputError(f"signoff reported the views {sorted(reports)}, not one 'Schematic of' line")
    schematic = next(iter(reports))[len(prefix):].split(", ")
    unknown = [name for name in schematic if name not in cells]
    if unknown:
        raise InputError(f"signoff reported schematics of {', '.join(unknown)}, which the configuration does not list")
    return view_words({"extracted": [name for name in cells if name not in schematic], "schematic": schematic})


def cell_words(name):
    return {"bias": "the bias block", "core": "the core", "coil": "the coil"}.get(name, name)


def view_words(views):
    """Say a view in words, such as 'the core as extracted, the bias block and the coil as schematics'."""
    parts = []
    if views["extracted"]:
        parts.append(f"{joined(cell_words(name) for name in views['extracted'])} as extracted")
    if views["schematic"]:
        plural = "schematics" if len(views["schematic"]) > 1 else "a schematic"
        parts.append(f"{joined(cell_words(name) for name in views['schematic'])} as {plural}")
    return ", ".join(parts)


def bench_deck(path, header, netlist):
    """Return a deck of the benches' folder with the corner's models and the run's netlist in place of its includes."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{path}: no title line")
    known = {(ROOT / "cells" / name).resolve() for name in ("core.spice", "sacupmixer.spice")}
    known.add((ROOT / "benches" / "pa_load.spice").resolve())
    shared = (ROOT / "benches" / "startup.spice").resolve()
    body = []
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            included = (path.parent / fields[1]).resolve()
            if included == shared:
                body += included.read_text().splitlines()
            elif included not in known:
                raise ValueError(f"{path}: unexpected include {fields[1]}")
            continue
        body.append(line)
    return "\n".join([lines[0]] + conversion.cell_includes(header, netlist) + body) + "\n"


def ramp_deck(header, netlist, ramp):
    text = bench_deck(RAMP_DECK, header, netlist)
    text, count = re.subn(r"(?m)^\.param ramp=\S+$", f".param ramp={ramp:g}", text)
    if count != 1:
        raise ValueError(f"{RAMP_DECK}: expected one '.param ramp=' line, found {count}")
    return text


def startup_deck(header, netlist, deck=STARTUP_DECK):
    # Write the gates' waveforms after the bench's transient, which the bench itself only measures.
    lines = bench_deck(deck, header, netlist).splitlines()
    transients = [index for index, line in enumerate(lines) if line.strip().startswith("tran ")]
    if len(transients) != 1:
        raise ValueError(f"{deck}: expected one tran line, found {len(transients)}")
    record = ["set wr_singlescale", "set wr_vecnames", "set numdgt=16",
              "wrdata startup.txt " + " ".join(STARTUP_VECTORS)]
    index = transients[0] + 1
    return "\n".join(lines[:index] + record + lines[index:]) + "\n"


def admittance_deck(header, netlist, code, vdd, pair):
    low, high = (0, vdd) if pair == "a" else (vdd, 0)
    trims = [f"VT{bit} trim{bit} 0 {vdd * ((code >> bit) & 1):g}" for bit in range(3)]
    lines = [f"* sacupmixer input admittance, pair {pair} on"] + conversion.cell_includes(header, netlist) + [
        "",
        "* Supply, enable, current mode and trim",
        f"VDD vdd 0 {vdd:g}",
        f"VEN en 0 {vdd:g}",
        "VLOW lp 0 0",
        *trims,
        "",
        "* LO held through 100 ohm",
        f"VLP lo_src_p 0 {low:g}",
        f"VLN lo_src_n 0 {high:g}",
        "RLP lo_src_p lo_p 100",
        "RLN lo_src_n lo_n 100",
        "",
        "* Baseband through 25 ohm a leg, one side driven at a time",
        "VBP bb_src_p 0 DC 0 AC 1",
        "VBN bb_src_n 0 DC 0 AC 0",
        f"RBP bb_src_p bb_p {SOURCE_LEG_OHMS:g}",
        f"RBN bb_src_n bb_n {SOURCE_LEG_OHMS:g}",
        "",
        "* Mixer and PA-driver load",
        "XDUT bb_p bb_n lo_p lo_n trim0 trim1 trim2 en lp out_p out_n vdd 0 sacupmixer",
        "XLOAD out_p out_n 0 pa_load",
        "",
        ".control",
        "set num_threads=1",
    ]
    omega = 2 * math.pi * ADMITTANCE_FREQUENCY
    for side, other in (("p", "n"), ("n", "p")):
        lines += [
            f"alter VB{side.upper()} acmag=1",
            f"alter VB{other.upper()} acmag=0",
            f"ac lin 1 {ADMITTANCE_FREQUENCY:g} {ADMITTANCE_FREQUENCY:g}",
            f"let admittance = (v(bb_src_{side}) - v(bb_{side})) / ({SOURCE_LEG_OHMS:g} * v(bb_{side}))",
            f"let c_bb_{side}_ff = imag(admittance) / {omega:.10g} * 1e15",
            f"let r_bb_{side}_kohm = 1 / real(admittance) / 1e3",
            f"print c_bb_{side}_ff r_bb_{side}_kohm",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def lo_gate_ff(sizes=ROOT / "cells" / "sizes.spice", tables=size.TABLES):
    """Gate load of each lo input at tt in fF, as make size prints it, from the committed sizes and the tables."""
    widths = size.size_values(sizes)
    table = size.read_corner(TYPICAL, tables)
    return 1e15 * (size.gate_capacitance(table["nfet"][size.DRIVER_L]) * widths["drv_n_w"]
                   + size.gate_capacitance(table["pfet"][size.DRIVER_L]) * widths["drv_p_w"])


def core_capacitance(path, ports=("out_p", "out_n", "lo_p", "lo_n")):
    """Return {port: {"vss_ff", "all_ff"}} of the extracted core's C cards on each port, to vss and in all."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no extracted core, run signoff extract signoff/sacupmixer.toml core")
    totals = {port: {"vss_ff": 0.0, "all_ff": 0.0} for port in ports}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4 or not re.fullmatch(NUMBER, fields[3]):
            raise InputError(f"{path}:{number}: unparsed capacitor {line.strip()!r}")
        for port in set(fields[1:3]) & set(ports):
            totals[port]["all_ff"] += float(fields[3]) * 1e15
            if "vss" in fields[1:3]:
                totals[port]["vss_ff"] += float(fields[3]) * 1e15
    empty = [port for port, sums in totals.items() if not sums["vss_ff"] > 0]
    if empty:
        raise InputError(f"{path}: no capacitor from {', '.join(empty)} to vss")
    return totals


def block_size(path):
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such layout, run make core and make bias")
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, expected one")
    (left, bottom), (right, top) = tops[0].bounding_box()
    return right - left, top - bottom


# Runs, one simulation each

def job_trim(folder, header, netlist):
    before = child_cpu()
    code, responses, sweeps = conversion.trim_search(folder, header, netlist)
    peaks = [conversion.peak_frequency(frequency, magnitude) for frequency, magnitude in sweeps]
    return {"code": code, "responses": responses, "peaks": peaks,
            "sweeps": [(list(frequency), list(magnitude)) for frequency, magnitude in sweeps],
            "cpu": child_cpu() - before}


def job_tone(folder, header, netlist, code, f_bb):
    before = child_cpu()
    gain = conversion.tone_gain(folder, header, netlist, code, f_bb, 1 / f_bb)
    return {"gain_db": gain, "cpu": child_cpu() - before}


def job_admittance(folder, header, netlist, code, vdd):
    before = child_cpu()
    figures = {}
    for pair in "ab":
        run(admittance_deck(header, netlist, code, vdd, pair), Path(folder) / f"pair_{pair}", name="admittance")
        printed = read_figures(Path(folder) / f"pair_{pair}" / "admittance.log")
        for name in ("c_bb_p_ff", "c_bb_n_ff", "r_bb_p_kohm", "r_bb_n_kohm"):
            if name not in printed:
                raise RuntimeError(f"{folder}: the admittance run printed no {name}")
            figures[f"{name}_{pair}"] = printed[name]
    figures["cpu"] = child_cpu() - before
    return figures


def job_ramp(folder, header, netlist, ramp):
    before = child_cpu()
    run(ramp_deck(header, netlist, ramp), folder, name="ramp")
    names = ["v(vdd_ramp)", "v(xramp.xm.g_p)", "v(xramp.xm.g_n)", "v(xref.xm.g_p)", "v(xref.xm.g_n)"]
    time_values, columns = sideband.read_wrdata(Path(folder) / "ramp.txt", names)
    t_share, settle = settle_time(time_values, columns[names[0]], [columns[names[1]], columns[names[2]]],
                                  [columns[names[3]], columns[names[4]]])
    return {"ramp": ramp, "t_share": t_share, "settle": settle, "end": float(time_values[-1]),
            "cpu": child_cpu() - before}


def job_startup(folder, header, netlist, deck=STARTUP_DECK):
    before = child_cpu()
    run(startup_deck(header, netlist, deck), folder, name="startup")
    printed = read_figures(Path(folder) / "startup.log")
    time_values, columns = sideband.read_wrdata(Path(folder) / "startup.txt", list(STARTUP_VECTORS))

    # thin the record for the plot, keeping every edge
    grid = np.linspace(time_values[0], time_values[-1], 3001)
    waves = {name: list(np.interp(grid, time_values, columns[name])) for name in STARTUP_VECTORS}
    return {"figures": printed, "time": list(grid), "waves": waves, "cpu": child_cpu() - before}


def job_stress(folder, corner, tone):
    before = child_cpu()
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), crossing.STRESS_BENCH, "--corner", corner,
               "-j", "1", "--out", str(folder), "--at", f"stress_tone={tone:g}"]
    Path(folder).parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(str(folder) + ".log").write_text(" ".join(command) + "\n\n" + result.stdout + "\n" + result.stderr)

    # exit 1 is a missed row, so only higher codes stop here
    if result.returncode > 1:
        last = (result.stderr.strip().splitlines() or result.stdout.strip().splitlines() or ["no output"])[-1]
        raise RuntimeError(f"signoff sim exited {result.returncode}: {last}")

    # read the worst devices from the bench's own log, in signoff's folder for the corner and tone
    logs = sorted((Path(folder) / "spec" / crossing.STRESS_BENCH).glob(f"{corner}*/command.log"))
    if len(logs) != 1:
        raise RuntimeError(f"{folder}: {len(logs)} bench logs of {crossing.STRESS_BENCH} at {corner}, not one")
    return {"stdout": result.stdout, "devices": crossing.read_stress_log(logs[0]), "cpu": child_cpu() - before}


# Two-tone records

def two_tone_record(folder, corner, level):
    """Return the measured products, the spectrum around the LO and the run's view and trim code."""
    path = Path(folder) / corner / two_tone.level_tag(level) / "two_tone.txt"
    deck = path.with_name("two_tone.sp")
    cells = Path(folder) / corner / "cells.spice"
    for needed in (path, deck, cells):
        if not needed.is_file():
            raise InputError(f"{needed}: no such file, run make two-tone")
    code = re.findall(r"(?m)^alterparam trim_code=(\d+)$", deck.read_text())
    if len(code) != 1:
        raise InputError(f"{deck}: no trim code")
    view = netlist_view(cells)
    try:
        time_values, output, source = two_tone.read_record(path)
        figures = two_tone.intercept(two_tone.products(time_values, output, source, F_LO, two_tone.F_LOW,
                                                       two_tone.F_HIGH, two_tone.SETTLE, two_tone.WINDOW))
        step = 1 / two_tone.WINDOW
        offsets = np.arange(-round(SPECTRUM_SPAN / step), round(SPECTRUM_SPAN / step) + 1) * step
        spectrum = [sideband.tone_amplitude(time_values, output, F_LO + offset, two_tone.SETTLE, two_tone.WINDOW)
                    for offset in offsets]
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    return {"level": level, "figures": figures, "offsets": list(offsets), "spectrum": spectrum,
            "view": view, "code": int(code[0])}


def predicted_products(figures, gain_db, iip3_dbm):
    """Return {offset: dBV} of the model's output tones and third-order products for a measured input."""
    products = {}
    for side, tone, product in (("low", two_tone.F_LOW, 2 * two_tone.F_LOW - two_tone.F_HIGH),
                                ("high", two_tone.F_HIGH, 2 * two_tone.F_HIGH - two_tone.F_LOW)):
        pin = figures[f"pin_{side}_dbm"]
        output = two_tone.dbv(two_tone.peak_volts(pin)) + gain_db
        products[tone] = output
        products[product] = output - 2 * (iip3_dbm - pin)
    return products


# Plots

def figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot, pyplot.figure(figsize=(8, 5), dpi=100)


def save(pyplot, picture, path):
    picture.tight_layout()
    picture.savefig(path, dpi=100)
    pyplot.close(picture)
    return path


def plot_gain(path, gains, corners):
    pyplot, picture = figure()
    axes = picture.add_subplot()
    for corner in corners:
        points = [(frequency, gains[corner][frequency]) for frequency in GAIN_TONES if frequency in gains[corner]]
        if points:
            axes.semilogx([point[0] / 1e6 for point in points], [point[1] for point in points], "o-", label=corner)
    axes.set_xlabel("baseband frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_xticks([frequency / 1e6 for frequency in GAIN_TONES])
    axes.set_xticklabels([f"{frequency / 1e6:g}" for frequency in GAIN_TONES])
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", bbox_to_anchor=(1, 0.9), fontsize=9)
    return save(pyplot, picture, path)


def plot_tank(path, trim):
    pyplot, picture = figure()
    axes = picture.add_subplot()
    for code, (frequency, magnitude) in enumerate(trim["sweeps"]):
        style = "-" if code != trim["code"] else "k-"
        axes.plot(np.asarray(frequency) / 1e9, magnitude, style, label=f"code {code}",
                  linewidth=2.2 if code == trim["code"] else 1.2)
    axes.axvline(F_LO / 1e9, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential impedance (ohm)")
    axes.grid(True, alpha=0.3)
    axes.legend(ncol=2)
    return save(pyplot, picture, path)


def plot_noise(path, model, corners, worst_corner):
    pyplot, picture = figure()
    left, right = picture.subplots(1, 2)
    for corner in corners:
        left.semilogx([frequency / 1e6 for frequency in OFFSETS.values()],
                      [model[corner][f"nf_{name}_db"] for name in OFFSETS], "o-", label=corner)
    left.set_xticks([frequency / 1e6 for frequency in OFFSETS.values()])
    left.set_xticklabels([f"{frequency / 1e6:g}" for frequency in OFFSETS.values()])
    left.set_xlabel("offset (MHz)")
    left.set_ylabel("SSB NF estimate (dB)")
    left.grid(True, which="both", alpha=0.3)

    # leave room above the curves for the legend
    highest = max(model[corner][f"nf_{name}_db"] for corner in corners for name in OFFSETS)
    lowest = min(model[corner][f"nf_{name}_db"] for corner in corners for name in OFFSETS)
    left.set_ylim(lowest - 0.3, highest + 0.15 * (highest - lowest) + 0.2)
    left.legend(fontsize=8, loc="upper right", ncol=2)
    bottom = np.zeros(len(OFFSETS))
    places = np.arange(len(OFFSETS))
    for term, label in TERMS.items():
        heights = np.array([model[worst_corner][f"term_{term}_{name}"] for name in OFFSETS])
        right.bar(places, heights, bottom=bottom, label=label)
        bottom += heights
    right.set_xticks(places)
    right.set_xticklabels([f"{frequency / 1e6:g} MHz" for frequency in OFFSETS.values()])
    right.set_ylabel(f"noise factor terms, {worst_corner}")
    right.set_ylim(0, 1.35 * bottom.max())
    right.legend(fontsize=8, loc="upper center", ncol=2)
    return save(pyplot, picture, path)


def plot_two_tone(path, records, predictions):
    pyplot, picture = figure()
    panels = picture.subplots(1, len(records), sharey=True, squeeze=False)[0]
    floor = -140
    for axes, (corner, levels) in zip(panels, records.items()):
        for index, record in enumerate(levels):
            # shift each level a little, so that the bins of both levels stay visible
            shift = (index - (len(levels) - 1) / 2) * 0.12
            offsets = np.asarray(record["offsets"]) / 1e6 + shift
            levels_dbv = [max(two_tone.dbv(max(value, 1e-12)), floor) for value in record["spectrum"]]
            colour = f"C{index}"
            axes.vlines(offsets, floor, levels_dbv, colors=colour, linewidth=1)
            axes.plot(offsets, levels_dbv, "o", color=colour, markersize=2.5,
                      label=f"{record['level']:g} dBm per tone")
            marks = predictions.get((corner, record["level"]))
            if marks:
                axes.plot([offset / 1e6 + shift for offset in marks], list(marks.values()), "x", color="black",
                          markersize=8, label="model" if index == 0 else None)
        axes.set_ylim(floor, 0)
        axes.set_title(corner)
        axes.set_xlabel("offset from the LO (MHz)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8, loc="upper center")
    panels[0].set_ylabel("differential output (dBV peak)")
    return save(pyplot, picture, path)


def plot_startup(path, startup, startup_lp=None):
    pyplot, picture = figure()
    axes = picture.add_subplot()
    time_us = np.asarray(startup["time"]) * 1e6
    waves = startup["waves"]
    axes.plot(time_us, waves["v(xfast.xm.g_p)"], "C0", label="200 ns ramp, en tied to vdd")
    axes.plot(time_us, waves["v(xslow.xm.g_p)"], "C1", label="20 us ramp, en raised 0.5 us later")
    axes.plot(time_us, waves["v(final_gate)"], "k--", linewidth=1, label="final value")
    if startup_lp:
        time_lp = np.asarray(startup_lp["time"]) * 1e6
        waves_lp = startup_lp["waves"]
        axes.plot(time_lp, waves_lp["v(xfast.xm.g_p)"], "C0", alpha=0.5, label="200 ns ramp, lp high")
        axes.plot(time_lp, waves_lp["v(xslow.xm.g_p)"], "C1", alpha=0.5, label="20 us ramp, lp high")
        axes.plot(time_lp, waves_lp["v(final_gate)"], "k:", linewidth=1, label="final value, lp high")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("v(g_p) (V)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    return save(pyplot, picture, path)


# Page

def value_text(value, unit="", sign=False):
    if value is None:
        return "no value"
    decimals = DECIMALS.get(unit)
    text = f"{value:{'+' if sign else ''}.{decimals}f}" if decimals is not None else f"{value:{'+' if sign else ''}.4g}"
    return f"{text} {unit}".strip()


def joined(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def results_table(lines, corners):
    table = ["| Row | Limit | " + " | ".join(corners) + " | Worst | Margin | Status | Source |",
             "|---" * (len(corners) + 6) + "|"]
    for line in lines:
        row = line["row"]
        unit = row.get("unit", "")
        cells = []
        for corner in corners:
            if corner not in line["taken"]:
                cells.append("not taken")
            elif line["at"][corner] is None:
                cells.append("no value")
            else:
                cells.append(value_text(line["at"][corner], unit)
                             + (f", worst of {row['samples']} samples" if row.get("samples") else ""))
        status = line["status"] + (" (stretch)" if row.get("stretch") else "")
        modelled = row["figure"].startswith("model.") or row["figure"] in LOW_MODEL_FIGURES
        source = "model, extracted core" if modelled else "extracted core"
        worst_text = value_text(line["worst"], unit) if line["worst"] is not None else ""
        margin_text = value_text(line["margin"], unit, sign=True) if line["margin"] is not None else ""
        table.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {worst_text} | {margin_text} | {status} | {source} |")
    return table


def heading_section(data, words):
    return [
        "# sacupmixer datasheet",
        "",
        f"This page is generated. `{COMMAND}` (`python -m sacupmixer.datasheet`) wrote it on {data['date']} and "
        "rewrites it on every run, so do not edit it by hand. Its figures come from "
        f"{words['signoff']}, " + ("from the two-tone records of `make two-tone` " if data["two_tone"] else "")
        + "and from the page's own runs under `build/datasheet`. Each table and plot names its run and the view that "
        "the run simulated. Every extracted view is capacitance only.",
        "",
        f"The signoff run simulated {words['view']}, and the runs of this page simulate {words['page']}. Note that "
        "signoff labels every row of its values file 'schematic', whatever its netlists.",
        "",
    ]


def design_section(data, words):
    quad = data["quad"]
    sizes = data["sizes"]
    lines = [
        "## Design",
        "",
        "sacupmixer is a double-balanced upconversion mixer for the transmit path of a 2.4 GHz radio in SKY130. "
        "It carries a differential baseband of 1 to 40 MHz onto a 2.44 GHz LO. Four NMOS transconductors take the "
        "baseband on their gates and drive a tuned tank from their drains, through one cascode on each output. Their "
        "sources have no tail. Each pair's common source is the output of a CMOS inverter chain driven by one LO "
        "phase, so a pair conducts while its chain output is low. Both devices of a pair switch together, which "
        "keeps the switching noise in common mode at the output. The cascodes' gates sit on vdd, so the tank's "
        "swing above the supply falls across them and not across a conducting transconductor.",
        "",
        f"The quad's devices are {quad['model']}, {quad['w']:g}/{quad['l']:g} um in {quad['nf']:g} fingers each. "
        f"The cascodes are {data['cascode']['model']}, {data['cascode']['w']:g}/{data['cascode']['l']:g} um in "
        f"{data['cascode']['nf']:g} fingers each. The core contains the quad with its cascodes, both LO chains and "
        "the trim bank, whose switches sit at mid-supply while off and near 0.2 V while on, from one divider. The "
        "bias block holds the reference, the "
        "replica, the gate resistors, the coupling capacitors and the start-up bypass. Both are drawn ("
        + ", ".join(f"{name} {width:.0f} by {height:.0f} um" for name, (width, height) in sizes.items())
        + "). The centre-tapped coil sits outside both. It is a lumped model of 8 nH across at a Q of 8, because "
        "the PDK has no inductor.",
        "",
        "The tank is trimmed once for each process at 1.8 V and 27 C, to the largest response at 2.45 GHz, and "
        "that code is held at every corner of the process. The codes below are those that the conversion bench "
        f"chose in {words['signoff']}.",
        "",
        "| Corner | Process | vdd | Temperature | Resistors and capacitors | Trim code |",
        "|---|---|---|---|---|---|",
    ]
    for name in data["corners"]:
        corner = data["corner_entries"][name]
        rescap = f"{corner.res} res, {corner.cap} cap" if corner.res else "typical"
        lines.append(f"| {name} | {corner.process} | {corner.vdd:.2f} V | {corner.temp:g} C | {rescap} | "
                     f"{data['trim_codes'][name]:.0f} |")
    return lines + [""]


def ports_section(data, words):
    wiring = data["core_capacitance"]
    admittance = data.get("admittance")
    lo_wiring = max(wiring["lo_p"]["all_ff"], wiring["lo_n"]["all_ff"])
    lo_gate = data["lo_gate_ff"]
    if admittance:
        bb = {side: max(admittance[f"c_bb_{side}_ff_a"], admittance[f"c_bb_{side}_ff_b"]) / 1e3 for side in "pn"}
        bb_text = f"{bb['p']:.2f} pF (bb_p), {bb['n']:.2f} pF (bb_n), at 10 MHz"
    else:
        bb_text = "not measured in this run"
    outputs = ", ".join(f"{wiring[port]['vss_ff']:.1f} fF ({port})" for port in ("out_p", "out_n"))
    lines = [
        "### Ports",
        "",
        "| Port | Direction | Function | Pin capacitance |",
        "|---|---|---|---|",
        "| vdd, vss | supply | 1.62 to 1.98 V, one domain. vdd also feeds the coil's centre tap | |",
        f"| bb_p, bb_n | input | baseband, 1 to 40 MHz, AC coupled on chip, from a 50 ohm differential source | "
        f"{bb_text} |",
        "| lo_p, lo_n | input | complementary rail-to-rail LO at 2.44 GHz, 50 % duty. The figures hold for each "
        "input driven through at most 100 ohm with 10-90 % edges of 40 ps or faster at every corner. Slower edges "
        "lose gain at the slow low-supply corners, and much slower edges stop conversion there | "
        f"{lo_gate + lo_wiring:.0f} fF ({lo_gate:.1f} fF of gate, {lo_wiring:.1f} fF of wiring) |",
        "| trim0, trim1, trim2 | input | static tank code at vdd levels, binary with trim2 as the most significant "
        "bit. Code 4 is the untrimmed default | static, not measured |",
        "| en | input | static enable at vdd level. Low turns the bias off and parks both source rails at vdd, so "
        "only leakage flows with the LO running. After an en-low of any length the gates settle within 1 % within "
        "5 us of en rising | static, not measured |",
        "| lp | input | static current mode at vdd level. High runs the quad at about half its current, for less "
        "supply power at a lower gain. Set it while en is low | static, not measured |",
        "| out_p, out_n | output | RF output at vdd DC, for the PA driver, whose input is 150 fF to vss on each side "
        f"and 2 kohm across | {outputs} to vss, core wiring |",
        "",
    ]
    if admittance:
        resistance = min(admittance[f"r_bb_{side}_kohm_{pair}"] for side in "pn" for pair in "ab")
        lines += [
            "The baseband figure is the imaginary part of the input admittance at 10 MHz over 2πf, from an AC run "
            f"of this page at {TYPICAL} on {words['page']}. The pin is driven through its 25 ohm leg while the "
            "other leg sits on its own 25 ohm, the LO is held with one pair conducting, and the outputs carry the "
            "coil and the PA-driver load. With pair A on the pins read "
            f"{admittance['c_bb_p_ff_a'] / 1e3:.3f} and {admittance['c_bb_n_ff_a'] / 1e3:.3f} pF, and with pair B "
            f"on {admittance['c_bb_p_ff_b'] / 1e3:.3f} and {admittance['c_bb_n_ff_b'] / 1e3:.3f} pF. The table "
            f"gives the larger of each. The parallel resistance is {resistance / 1e3:.2f} Mohm or more.",
            "",
        ]
    lines += [
        f"The lo figure adds the gate load that `make size` prints for tt to the wiring summed from every C card on "
        "the pin in the extracted core. The output figure sums the C cards from out_p and from out_n to vss in the "
        "extracted core. It leaves out the cascodes' drain junctions, which the PDK's device model carries, and the "
        "couplings to other nets of the core, which bring the wiring to "
        f"{wiring['out_p']['all_ff']:.1f} fF on out_p and {wiring['out_n']['all_ff']:.1f} fF on out_n. No AC "
        "reading of the outputs is given, because at 2.44 GHz with the tank in place it shows the tank and not a "
        "pin capacitance.",
        "",
    ]
    return lines


def results_section(data, words):
    lines = [
        "## Results",
        "",
        f"Every figure in this table is from {words['signoff']}, on {words['view']}. The rows whose source is the "
        "model come from the behavioural model bench. Its noise figure is an estimate from .noise with the LO "
        "frozen in each state and the simulated switching function, because ngspice has no periodic noise "
        "analysis. Its IIP3 reads above the transistors' two-tone transients wherever both were run, so the IIP3 "
        "row's margin is not the circuit's margin, "
        + ("and the Two-tone spectrum section gives both side by side. " if data["two_tone"] else
           "and the two-tone transients were not run on this core. ")
        + "The margin is the distance to the specification's limit in the row's unit, positive where the "
        "row is met. A stretch row gates nothing, and a row that the specification takes at fewer corners is "
        "marked not taken at the others.",
        "",
        *results_table(data["result_lines"], data["corners"]),
        "",
    ]
    absent = [line["row"]["name"] for line in data["result_lines"] if line["worst"] is None]
    if absent:
        lines += [f"The run printed no figure for {joined(absent)}, so {'that row has' if len(absent) == 1 else 'those rows have'} "
                  "no value and no verdict here.", ""]
    return lines


def gain_section(data, words):
    gains = data["gains"]
    lines = [
        "## Conversion gain against baseband frequency",
        "",
        "![conversion gain against baseband frequency](datasheet_gain.png)",
        "",
        "Conversion gain to the upper sideband for a 0.1 V peak tone at each corner's trim code, from the "
        f"transient runs of this page on {words['page']}. Each point is read over one cycle of its tone after "
        f"{SETTLE * 1e9:.0f} ns, in `build/datasheet/CORNER/gain_F`.",
        "",
        "| Corner | " + " | ".join(f"{frequency / 1e6:g} MHz" for frequency in GAIN_TONES) + " | Spread |",
        "|---" * (len(GAIN_TONES) + 2) + "|",
    ]
    for corner in data["corners"]:
        known = [gains[corner].get(frequency) for frequency in GAIN_TONES]
        spread = f"{max(known) - min(known):.2f} dB" if None not in known else "incomplete"
        lines.append(f"| {corner} | " + " | ".join("did not run" if value is None else f"{value:.2f} dB"
                                                  for value in known) + f" | {spread} |")
    return lines + [""]


def tank_section(data, words):
    trim = data.get("trim")
    lines = ["## Tank and trim", ""]
    if not trim:
        return lines + ["The trim search did not run, so the tank is not shown.", ""]
    chosen = data["trim_codes"][TYPICAL]
    lines += [
        "![tank impedance against frequency for each trim code](datasheet_tank.png)",
        "",
        f"Differential impedance across out_p and out_n for each trim code, from the trim search of this page at "
        f"{TYPICAL} on {words['page']} (AC, with the LO held so that pair A conducts). The dashed line is the LO. The "
        f"search chose code {trim['code']}"
        + (", as in the signoff run." if trim["code"] == chosen else f", where the signoff run chose {chosen:.0f}."),
        "",
        "| Code | " + " | ".join(str(code) for code in range(len(trim["peaks"]))) + " |",
        "|---" * (len(trim["peaks"]) + 1) + "|",
        "| Resonance | " + " | ".join(f"{peak / 1e9:.3f} GHz" for peak in trim["peaks"]) + " |",
        "| At 2.45 GHz | " + " | ".join(f"{response:.0f} ohm" for response in trim["responses"]) + " |",
        "",
    ]
    return lines


def noise_section(data, words):
    model = data["model"]
    worst_corner = data["noise_worst_corner"]
    lines = [
        "## Noise figure estimate",
        "",
        "![SSB noise figure estimate against offset](datasheet_noise.png)",
        "",
        "SSB noise figure estimate at 1, 10 and 40 MHz offset at each corner (left), and the terms of the noise "
        f"factor at {worst_corner}, the worst corner, stacked at each offset (right). The figures come from the "
        f"model bench in {words['signoff']}, on {words['view']}. They are estimates from .noise with the LO frozen in "
        "each state, combined through the simulated switching function, with the tank's noise taken at RF.",
        "",
        "| Corner | " + " | ".join(f"{frequency / 1e6:g} MHz" for frequency in OFFSETS.values()) + " |",
        "|---" * (len(OFFSETS) + 1) + "|",
    ]
    for corner in data["corners"]:
        lines.append(f"| {corner} | " + " | ".join(f"{model[corner][f'nf_{name}_db']:.2f} dB" for name in OFFSETS)
                     + " |")
    return lines + [""]


def two_tone_view(records):
    views = sorted({record["view"] for levels in records.values() for record in levels})
    return views[0] if len(views) == 1 else "; ".join(f"{view} at some points" for view in views)


NO_TWO_TONE = ("The two-tone transients of `make two-tone` (about 100 CPU minutes for each corner and level) were "
               "not run for this page, so it gives no transistor-level two-tone figure.")


def two_tone_section(data, words):
    records = data["two_tone"]
    model = data["model"]
    if not records:
        return ["## Two-tone spectrum", "", NO_TWO_TONE + " The model's IIP3 at every corner is in the Results "
                "table.", ""]
    lines = [
        "## Two-tone spectrum",
        "",
        "![two-tone output spectrum around the LO](datasheet_two_tone.png)",
        "",
    ]
    missing_marks = [corner for corner in records
                     if not all(name in model[corner] for name in ("cg_model_10m_db", "iip3_dbm"))]
    marks = ("The crosses are the model's tones and third-order products for the same input, from the model "
             "bench's conversion gain at 10 MHz and its IIP3 at that corner.")
    if missing_marks:
        marks += (f" At {joined(missing_marks)} the model bench printed no cg_model_10m_db or iip3_dbm in "
                  f"{words['signoff']}, so no cross is drawn there.")
    lines += [
        f"Differential output around the LO for equal tones at {two_tone.F_LOW / 1e6:g} and "
        f"{two_tone.F_HIGH / 1e6:g} MHz, from the records of `make two-tone` on {two_tone_view(records)}, in "
        f"{1 / two_tone.WINDOW / 1e6:g} MHz bins over {two_tone.WINDOW * 1e6:g} us from "
        f"{two_tone.SETTLE * 1e9:g} ns. {marks}",
        "",
        "| Corner | Level | Trim code | P_in per tone | Gain | IM3 over floor | IIP3, transistors | IIP3, model |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, levels in records.items():
        for record in levels:
            figures = record["figures"]
            floor = min(figures["im3_low_over_floor_db"], figures["im3_high_over_floor_db"])
            predicted = f"{model[corner]['iip3_dbm']:+.2f} dBm" if "iip3_dbm" in model[corner] else "not in this run"
            lines.append(f"| {corner} | {record['level']:g} dBm | {record['code']} | "
                         f"{figures['pin_low_dbm']:.2f} dBm | {figures['gain_low_db']:.2f} dB | {floor:.1f} dB | "
                         f"{figures['iip3_dbm']:+.2f} dBm | {predicted} |")
    lines += [
        "",
        "P_in is the power of one tone at the bb pins into 50 ohm. The transistors' IIP3 is the worse of the two "
        "third-order products at that level, and the floor column gives the smaller margin of a product over the "
        "bins beside it.",
        "",
    ]
    return lines


def startup_section(data, words):
    startup = data.get("startup")
    lines = ["## Bias start-up", ""]
    if not startup:
        return lines + ["The start-up run did not finish, so it is not shown.", ""]
    printed = startup["figures"]
    return lines + [
        "![gate bias against time for both start-up sequences](datasheet_startup.png)",
        "",
        f"Gate bias v(g_p) for both sequences of the startup bench at {TYPICAL}, from a run of this page "
        f"on {words['page']}, with the LO held static. With a 200 ns ramp and en tied to vdd the gates are within 1 % "
        f"{value_text(printed.get('settle_fast_ns'), 'ns')} after vdd reaches 90 %. With a 20 us ramp and en raised "
        f"0.5 us after it they are within 1 % {value_text(printed.get('settle_slow_ns'), 'ns')} after vdd reaches "
        f"90 %. The worst of every sequence, en-lows included, is {value_text(printed.get('settle_ns'), 'ns')}.",
        "",
    ] + startup_lp_text(data.get("startup_lp"))


def startup_lp_text(startup_lp):
    if not startup_lp:
        return ["The run of the startup_lp bench did not finish, so the low-current mode's start-up is not shown.", ""]
    printed = startup_lp["figures"]
    return [
        "The startup_lp bench runs the same sequences with lp tied to each copy's supply, against the held "
        f"operating point with lp high: {value_text(printed.get('settle_fast_ns'), 'ns')} after the 200 ns ramp, "
        f"{value_text(printed.get('settle_slow_ns'), 'ns')} after the 20 us ramp and "
        f"{value_text(printed.get('settle_ns'), 'ns')} at worst, drawn faint in the plot.",
        "",
    ]


def low_section(data, words):
    low = data["low"]
    lines = [
        "## Low-current mode",
        "",
        "With lp high the bias block puts R_low in series with the reference resistor, and each quad device "
        "conducts about half its normal current. The mode saves supply power at the cost of gain, noise and "
        "linearity. lp is static. Set it while en is low, so "
        "that the start-up bypass settles the gates when en rises. With en high the gates follow a change of lp "
        "only through their 1.5 Mohm resistors, so allow them their 30 us time constant to settle.",
        "",
        f"The rows below are the project's own, from {words['signoff']}, on {words['view']}. The low bench "
        "runs the model with lp high, which searches the trim, converts a 0.1 V peak tone at 10 MHz on the "
        "transistors at the chosen code and takes the supply power over 20 LO cycles with the baseband at bias.",
        "",
        *results_table(data["low_lines"], data["corners"]),
    ]
    lines += [
        "",
        f"At {TYPICAL} the low bench chose trim code {low['trim_code']:.0f} and printed a quad on-current of "
        f"{low['quad_on_ma']:.3f} mA a device while it conducts, a supply power of {low['power_mw']:.2f} mW and a "
        f"conversion gain of {low['cg_10m_db']:.2f} dB. The model gave {low['cg_model_10m_db']:.2f} dB of gain, "
        f"an IIP3 of {low['iip3_dbm']:+.1f} dBm and an NF estimate of {low['nf_ssb_db']:.1f} dB at the worst offset.",
    ]
    normal = {line["row"]["name"]: line["at"].get(TYPICAL) for line in data["result_lines"]}
    if normal.get("power") is not None and normal.get("cg_10m_typical") is not None:
        lines[-1] += (f" With lp low the same run gave {normal['power']:.2f} mW and {normal['cg_10m_typical']:.2f} dB "
                      "there.")
    return lines + [""]


def layout_section(data, words):
    return [
        "## Layout",
        "",
        "![core layout](core_layout.png)",
        "",
        "![bias block layout](bias_layout.png)",
        "",
        "The pictures are the drawn core, as `make core` writes it, and the drawn bias block, as `make bias` "
        "writes it.",
        "",
    ]


def limits_section(data, words):
    corners = data["corners"]
    entries = data["corner_entries"]
    supplies = [entries[name].vdd for name in corners]
    temperatures = [entries[name].temp for name in corners]
    records = data["two_tone"]
    model = data["model"]
    lines = [
        "## Operating limits",
        "",
        "| Quantity | Range |",
        "|---|---|",
        f"| Supply | {min(supplies):.2f} to {max(supplies):.2f} V |",
        f"| Temperature | {min(temperatures):g} to {max(temperatures):g} C |",
        f"| Baseband | {GAIN_TONES[0] / 1e6:g} to {GAIN_TONES[-1] / 1e6:g} MHz, 0.1 V peak differential |",
        "",
        "The supply and temperature ranges are those of the locked corners. Nothing on this page was simulated "
        "outside them.",
        "",
        "### Input level",
        "",
        f"The specification's tone is 0.1 V peak differential at the bb pins, {two_tone.power_dbm(0.1):.0f} dBm "
        "into 50 ohm. "
        + ("The two-tone records were taken at "
           + joined(f"{level:g} dBm per tone ({two_tone.peak_volts(level):.3f} V peak)" for level in TWO_TONE_LEVELS)
           + "." if records else NO_TWO_TONE),
        "",
    ]
    if records:
        lines += ["| Corner | IIP3, transistors | IIP3, model |", "|---|---|---|"]
        for corner, levels in records.items():
            measured = ", ".join(f"{record['figures']['iip3_dbm']:+.2f} dBm at {record['level']:g} dBm"
                                 for record in levels)
            predicted = f"{model[corner]['iip3_dbm']:+.2f} dBm" if "iip3_dbm" in model[corner] else "not in this run"
            lines.append(f"| {corner} | {measured} | {predicted} |")
        lines += [
            "",
            f"The transistors' figures come from the two-tone records on {two_tone_view(records)}, and the model's "
            f"from the model bench in {words['signoff']}.",
            "",
        ]
    return lines + ramp_section(data, words) + stress_section(data, words)


def ramp_section(data, words):
    corners = data["corners"]
    limit = data["startup_limit"]
    ramps = data.get("ramps") or {}
    lines = [
        "### Enable and supply ramp",
        "",
        "Hold en low until vdd has settled, then raise it. The gate-bias resistors are 1.5 Mohm on 20 pF, so a "
        "bypass closes across them for 0.8 to 1.6 us after en rises, timed by an RC copy of en. Any en-low empties "
        "that copy within a few ns, and the bias turns off only once it has, so an en-low of any length is "
        "followed by a pulse of at least half its full width. The startup bench's en-low sequences (10 to 120 ns "
        "and 0.5 us, supply steady) are in the bias_startup row, and the same with lp high in low_startup. If en "
        "is tied to vdd and vdd ramps slowly, the "
        "copy follows en and the pulse is spent before the bias is alive.",
        "",
    ]
    if not any(ramps.values()):
        return lines + ["The ramp runs did not finish, so no ramp limit is given.", ""]
    lines += [
        "The table gives the time from vdd at 90 % to both gates within 1 % of a steady copy, with en tied to vdd "
        f"and a linear ramp from 0 V, from `benches/ramp.sp` in the runs of this page on {words['page']}. The "
        f"specification's bias_startup limit is {limit:g} ns.",
        "",
        "| Ramp | " + " | ".join(corners) + " |",
        "|---" * (len(corners) + 1) + "|",
    ]
    for ramp in RAMPS:
        cells = []
        for corner in corners:
            point = ramps.get(corner, {}).get(ramp)
            if point is None:
                cells.append("did not run")
            elif point["settle"] is None:
                cells.append(f"not settled after {(point['end'] - point['t_share']) * 1e9:.0f} ns")
            else:
                cells.append(f"{point['settle'] * 1e9:.0f} ns")
        lines.append(f"| {ramp * 1e6:g} us | " + " | ".join(cells) + " |")
    longest = data["longest_ramps"]
    lines += ["", "| Corner | Longest ramp with en tied to vdd |", "|---|---|"]
    for corner in corners:
        value = longest.get(corner)
        lines.append(f"| {corner} | " + ("none of the list" if value is None else f"{value * 1e6:g} us") + " |")
    lines.append("")
    complete = all(len(ramps.get(corner, {})) == len(RAMPS) for corner in corners)
    known = [longest.get(corner) for corner in corners]
    if complete and None not in known:
        shortest = min(known)
        following = [ramp for ramp in RAMPS if ramp > shortest]
        lines.append(
            f"You may tie en to vdd only where vdd ramps from 0 V to its final value in {shortest * 1e6:g} us or "
            "less. A ramp counts at a corner only where it and every shorter ramp of the list settle within the "
            "limit there"
            + (f", so the true limit lies between {shortest * 1e6:g} and {following[0] * 1e6:g} us." if following
               else "."))
    else:
        lines.append("The ramp runs are incomplete, or a corner passed no ramp of the list, so no ramp limit is "
                     "given. Keep en low until vdd has settled.")
    return lines + [""]


def tone_within(peaks, limit):
    """Return (kind, tone, bracket) for the largest tone whose peak stays within limit, from {tone: peak}.

    kind is 'exceeded' where the smallest tone is already above the limit, 'at' for a tone interpolated
    linearly within bracket, the two tones around the first crossing, and 'not reached' up to the largest tone.
    """
    if not peaks:
        raise ValueError("no tones")
    tones = sorted(peaks)
    if peaks[tones[0]] > limit:
        return "exceeded", tones[0], None
    for low, high in zip(tones, tones[1:]):
        if peaks[high] > limit:
            share = (limit - peaks[low]) / (peaks[high] - peaks[low])
            return "at", low + share * (high - low), (low, high)
    return "not reached", tones[-1], None


def stress_results(results, corner, cells):
    """Return ({tone: {figures, devices}}, view words, [problems]) of the device-voltage runs."""
    levels, views, problems = {}, set(), []
    for tone in STRESS_TONES:
        result = results.get(("stress", tone))
        if result is None:
            continue
        label = f"stress at {corner} and {tone:g} V peak"
        run_, *others = crossing.collect(crossing.STRESS_BENCH, corner, result["stdout"], [], None)
        problems += [f"{label}: {problem}" for problem in run_.problems]
        absent = [name for name in STRESS_FIGURES if name not in run_.figures]
        if others or absent:
            problems.append(f"{label}: " + (f"no {', '.join(absent)}" if absent else "more than one summary"))
            continue

        # a tone that did not reach the bench would repeat its default
        if not math.isclose(run_.figures["tone_v"], tone, rel_tol=1e-6):
            problems.append(f"{label}: the bench ran {run_.figures['tone_v']:g} V peak")
            continue
        views.add(run_.view)
        levels[tone] = {"figures": run_.figures, "devices": result["devices"]}
    view = None
    if levels:
        try:
            view = reported_view(views, cells)
        except InputError as error:
            problems.append(f"stress at {corner}: {error}")
    if len(levels) < len(STRESS_TONES):
        problems.append(f"stress at {corner}: device voltages at {len(levels)} of {len(STRESS_TONES)} tones")
    return levels, view, problems


def device_text(device):
    words = f"{device['volts']:.3f} V"
    if device["pair"] != "forward":
        words += f" {device['pair']}"
    return f"{words}, {device['name']} ({device['model']} {device['size']})"


def stress_section(data, words):
    corner = data["stress_corner"]
    levels = data.get("stress") or {}
    lines = [f"### Device voltages at {corner}", ""]
    if not levels:
        return lines + ["The device-voltage runs did not finish, so no device voltage is given.", ""]
    swing, other = data["stress_rows"]["swing_max_v"], data["stress_rows"]["other_max_v"]
    codes = sorted({int(level["figures"]["trim_code"]) for level in levels.values()})
    lines += [
        f"The drains sit at vdd through the coil and swing above it. The table gives the peak voltages at {corner}, "
        f"where the drains swing most, over one cycle of a 10 MHz tone, taken as two half cycles each read from "
        f"{stress.SETTLE * 1e9:g} ns after its start, for each tone level. Every MOS "
        "of the netlists is probed. The swing-carrying MOS are those whose drain or source carries the output "
        "swing, such as the quad and the trim bank's switches, and each figure is the largest drain-source, gate-drain or "
        "gate-source voltage of its class, with the device and terminal pair that set it. The junction figure is "
        "the most forward bias of any drain or source junction.",
        "",
        f"The table comes from the stress bench, run once for each tone with `signoff sim "
        f"{CONFIG.relative_to(ROOT)} stress --corner {corner} --at stress_tone=V` in the runs of this page, on "
        f"{data.get('stress_view') or 'a view that signoff did not report'}. The bench chose trim code "
        f"{joined(str(code) for code in codes)} by its own trim search.",
        "",
        "| Tone | Largest on a swing-carrying MOS | Largest on any other MOS | Most forward junction |",
        "|---|---|---|---|",
    ]
    for tone, level in sorted(levels.items()):
        devices = level["devices"]
        cells = [device_text(crossing.worst_device(devices[kind])) for kind in crossing.STRESS_CLASSES]
        lines.append(f"| {tone:g} V peak | " + " | ".join(cells) + " |")
    lines.append("")

    # find the largest tone within the swing row's limit
    limit = float(swing["max"])
    kind, tone, bracket = tone_within({tone: level["figures"]["swing_max_v"] for tone, level in levels.items()},
                                      limit)
    if kind == "at":
        reach = (f"The largest tone that keeps every swing-carrying MOS within {limit:g} V is {tone:.2f} V peak, "
                 f"by linear interpolation between {bracket[0]:g} and {bracket[1]:g} V peak.")
    elif kind == "exceeded":
        reach = f"A swing-carrying MOS already exceeds {limit:g} V at {tone:g} V peak, the smallest tone of the table."
    else:
        reach = f"No swing-carrying MOS reaches {limit:g} V up to {tone:g} V peak, the largest tone of the table."
    return lines + [
        f"The project's own rows hold every swing-carrying MOS to {limit:g} V, the supply's maximum "
        f"({swing['name']}), and every other MOS to {float(other['max']):g} V, which allows "
        f"{float(other['max']) - limit:.2g} V of switching overshoot at the inverters' edges ({other['name']}). "
        f"For comparison, the kit's rating for its 1.8 V devices is {crossing.RATING_V:g} V, taken from "
        f"{crossing.RATING_SOURCE}.",
        "",
        reach,
        "",
    ]


def problems_section(data, words):
    lines = ["## Missing from this run", ""]
    lines += [f"- {problem}" for problem in data["problems"]] or ["Every run finished, and every input was read."]
    return lines + [
        "",
        "## Run",
        "",
        f"The runs of this page took {data['cpu_seconds'] / 60:.1f} CPU minutes in {data['wall_seconds'] / 60:.1f} "
        f"minutes, {data['parallel']} simulations at a time. Their decks, logs and records are under `build/datasheet`.",
        "",
    ]


SECTIONS = (heading_section, design_section, ports_section, results_section, gain_section, tank_section,
            noise_section, two_tone_section, startup_section, low_section, layout_section, limits_section,
            problems_section)


def write_page(path, data):
    words = {
        "signoff": f"the signoff run of {data['signoff_date']} (`signoff run signoff/sacupmixer.toml`)",
        "view": data["signoff_view"],
        "page": data["page_view"],
    }
    lines = []
    for section in SECTIONS:
        lines += section(data, words)
    Path(path).write_text("\n".join(lines))


# Main

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m sacupmixer.datasheet",
                                     description="Write doc/datasheet.md and its plots.")
    parser.add_argument("--values", type=Path, default=RESULTS / "values.csv",
                        help="signoff's values.csv (default: build/signoff/sacupmixer/spec/values.csv)")
    parser.add_argument("--logs", type=Path, default=RESULTS, help="folder of each command bench's "
                        "BENCH/CORNER/command.log (default: build/signoff/sacupmixer/spec)")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="the netlists of that signoff run "
                        "(default: build/signoff/sacupmixer/netlists)")
    parser.add_argument("--two-tone", type=Path, default=TWO_TONE, help="two-tone records (default: build/two_tone)")
    parser.add_argument("--without-two-tone", action="store_true", help="write the page without two-tone records, "
                        "and say so in its two-tone and input-level parts")
    parser.add_argument("--work", type=Path, default=WORK, help="run folder (default: build/datasheet)")
    parser.add_argument("--doc", type=Path, default=DOC, help="page and plot folder (default: doc)")
    parser.add_argument("--parallel", type=int, default=PARALLEL_RUNS,
                        help=f"simulations at a time, one core each (default: {PARALLEL_RUNS})")
    arguments = parser.parse_args(argv)
    if arguments.parallel < 1:
        parser.error(f"--parallel {arguments.parallel}: at least one simulation must run at a time")
    return arguments


def read_inputs(arguments):
    """Read every input of the page, or raise InputError naming the first that is missing or unparsed."""
    try:
        limits = crossing.read_toml(LIMITS)
        project = crossing.read_toml(CONFIG)
        stress_rows = crossing.stress_rows(project)
        entries = kit.corners(LIMITS)
    except (ValueError, kit.KitError) as error:
        raise InputError(str(error)) from None
    corners = list(entries)
    rows = limits.get("spec", [])
    startup_rows = [row for row in rows if row.get("figure") == "startup.settle_ns" and "max" in row]
    if not rows or len(startup_rows) != 1:
        raise InputError(f"{LIMITS}: no rows, or not one startup.settle_ns row with a max")
    stress_corners = stress_rows["swing_max_v"].get("corners", [])
    if len(stress_corners) != 1 or stress_corners[0] not in corners:
        raise InputError(f"{CONFIG}: the row {stress_rows['swing_max_v']['name']} is not taken at one locked corner")
    for path in (EXTRACTED, EXTRACTED_BIAS, RAMP_DECK, STARTUP_DECK, STARTUP_LP_DECK, *PICTURES.values()):
        if not path.is_file():
            raise InputError(f"{path}: no such file")

    # read signoff's results
    values = read_values(arguments.values)
    conversion_figures = bench_figures(arguments.logs, "conversion", corners)
    low = low_figures(Path(arguments.logs) / LOW_BENCH / TYPICAL / "command.log")
    model = bench_figures(arguments.logs, "model", corners)
    for corner in corners:
        if "trim_code" not in conversion_figures[corner]:
            raise InputError(f"{arguments.logs}/conversion/{corner}/command.log: no trim_code")
        needed = [f"nf_{name}_db" for name in OFFSETS] + [f"term_{term}_{name}" for term in TERMS for name in OFFSETS]
        absent = [name for name in needed if name not in model[corner]]
        if absent:
            raise InputError(f"{arguments.logs}/model/{corner}/command.log: no {', '.join(absent[:4])}")

    # read the records and the drawn blocks
    records = {} if arguments.without_two_tone else {
        corner: [two_tone_record(arguments.two_tone, corner, level) for level in TWO_TONE_LEVELS]
        for corner in TWO_TONE_CORNERS}
    model_name, _ = quad_instance()
    sizes = size_values(ROOT / "cells" / "sizes.spice")
    return {
        "corners": corners, "corner_entries": entries, "rows": rows,
        "signoff_view": view_words(signoff_view(arguments.netlists)),
        "stress_corner": stress_corners[0], "stress_rows": stress_rows,
        "stress_cells": project.get("library", {}).get("cells", []) + [cell["name"] for cell in project.get("cell", [])],
        "startup_limit": float(startup_rows[0]["max"]),
        "result_lines": result_rows(rows, values, corners),
        "low_lines": result_rows(low_rows(project), values, corners), "low": low,
        "trim_codes": {corner: conversion_figures[corner]["trim_code"] for corner in corners},
        "model": model, "two_tone": records,
        "signoff_date": datetime.date.fromtimestamp(Path(arguments.values).stat().st_mtime).isoformat(),
        "quad": {"model": model_name, "w": sizes["quad_w"], "l": sizes["quad_l"], "nf": sizes["quad_nf"]},
        "cascode": {"model": device_card("quad", "XK1")[0], "w": sizes["casc_w"], "l": sizes["casc_l"],
                    "nf": sizes["casc_nf"]},
        "core_capacitance": core_capacitance(EXTRACTED),
        "lo_gate_ff": lo_gate_ff(),
        "sizes": {name: block_size(path) for name, path in LAYOUTS.items()},
    }


def submit_runs(pool, data, work, netlist):
    """Submit every simulation, the longest first, and return {key: future}."""
    headers = {corner: kit.write_header(data["corner_entries"][corner], work / corner / "header.spice")
               for corner in data["corners"]}
    codes = {corner: int(data["trim_codes"][corner]) for corner in data["corners"]}
    jobs = {}
    stress_corner = data["stress_corner"]
    for tone in STRESS_TONES:
        jobs[("stress", tone)] = (job_stress, work / stress_corner / f"stress_{tone:g}", stress_corner, tone)
    for frequency in GAIN_TONES:
        for corner in data["corners"]:
            jobs[("gain", corner, frequency)] = (job_tone, work / corner / f"gain_{two_tone.tag(frequency)}",
                                                 headers[corner], netlist, codes[corner], frequency)
    for ramp in sorted(RAMPS, reverse=True):
        for corner in data["corners"]:
            jobs[("ramp", corner, ramp)] = (job_ramp, work / corner / f"ramp_{ramp * 1e9:.0f}ns", headers[corner],
                                            netlist, ramp)
    jobs["startup"] = (job_startup, work / TYPICAL / "startup", headers[TYPICAL], netlist)
    jobs["startup_lp"] = (job_startup, work / TYPICAL / "startup_lp", headers[TYPICAL], netlist, STARTUP_LP_DECK)
    jobs["trim"] = (job_trim, work / TYPICAL / "trim", headers[TYPICAL], netlist)
    jobs["admittance"] = (job_admittance, work / TYPICAL / "admittance", headers[TYPICAL], netlist,
                          codes[TYPICAL], data["corner_entries"][TYPICAL].vdd)
    return {pool.submit(*job): key for key, job in jobs.items()}


def job_label(key):
    if isinstance(key, str):
        return key
    if key[0] == "stress":
        return f"stress {key[1]:g} V peak"
    return " ".join([key[0], key[1], f"{key[2] / 1e6:g} MHz" if key[0] == "gain" else f"{key[2] * 1e6:g} us"])


def collect_runs(futures, data):
    """Wait for every run and put its results into data, with a problem for each that failed."""
    problems = data["problems"]
    results = {}
    cpu = 0.0
    for future in as_completed(futures):
        key = futures[future]
        label = job_label(key)
        try:
            results[key] = future.result()
        except Exception as error:
            problems.append(f"{label}: did not run ({type(error).__name__}: {error})")
            log(f"{label} FAILED: {error}")
            continue
        cpu += results[key]["cpu"]
        log(f"{label} done, {results[key]['cpu']:.0f} s CPU")
    data["cpu_seconds"] = cpu

    # gather the gain, ramps and single runs
    data["gains"] = {corner: {} for corner in data["corners"]}
    data["ramps"] = {corner: {} for corner in data["corners"]}
    for key, result in results.items():
        if isinstance(key, tuple) and key[0] == "gain":
            data["gains"][key[1]][key[2]] = result["gain_db"]
        elif isinstance(key, tuple) and key[0] == "ramp":
            data["ramps"][key[1]][key[2]] = result
    data["longest_ramps"] = {}
    for corner, points in data["ramps"].items():
        data["longest_ramps"][corner] = longest_ramp(
            {ramp: point["settle"] * 1e9 if point["settle"] is not None else None for ramp, point in points.items()},
            data["startup_limit"])
        for ramp, point in points.items():
            if point["settle"] is None and (point["end"] - point["t_share"]) * 1e9 < data["startup_limit"]:
                problems.append(f"ramp {corner} {ramp * 1e6:g} us: the record ends before the limit, so it is not judged")
                data["longest_ramps"][corner] = None
    for name in ("trim", "admittance", "startup", "startup_lp"):
        data[name] = results.get(name)
    for name in ("startup", "startup_lp"):
        for figure in ("settle_fast_ns", "settle_slow_ns") if data.get(name) else ():
            if figure not in data[name]["figures"]:
                problems.append(f"{name} at {TYPICAL}: printed no {figure}")

    # read the device voltages
    data["stress"], data["stress_view"], found = stress_results(results, data["stress_corner"], data["stress_cells"])
    problems += found


def render(data, doc):
    """Draw the plots and write the page into doc, and return the page's path."""
    doc.mkdir(parents=True, exist_ok=True)
    data["noise_worst_corner"] = max(data["corners"], key=lambda corner: data["model"][corner]["nf_ssb_db"]
                                     if "nf_ssb_db" in data["model"][corner] else -math.inf)
    predictions = {}
    for corner, levels in data["two_tone"].items():
        figures = data["model"][corner]
        if "cg_model_10m_db" in figures and "iip3_dbm" in figures:
            for record in levels:
                predictions[(corner, record["level"])] = predicted_products(
                    record["figures"], figures["cg_model_10m_db"], figures["iip3_dbm"])
    plot_gain(doc / "datasheet_gain.png", data["gains"], data["corners"])
    if data.get("trim"):
        plot_tank(doc / "datasheet_tank.png", data["trim"])
    plot_noise(doc / "datasheet_noise.png", data["model"], data["corners"], data["noise_worst_corner"])
    if data["two_tone"]:
        plot_two_tone(doc / "datasheet_two_tone.png", data["two_tone"], predictions)
    else:
        (doc / "datasheet_two_tone.png").unlink(missing_ok=True)
    if data.get("startup"):
        plot_startup(doc / "datasheet_startup.png", data["startup"], data.get("startup_lp"))
    write_page(doc / PAGE.name, data)
    return doc / PAGE.name


def main(argv=None):
    arguments = parse_arguments(argv)
    started = time.monotonic()

    # read every input before any run
    try:
        kit.kit_folder()
        data = read_inputs(arguments)
    except (InputError, kit.KitError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    data["date"] = datetime.date.today().isoformat()
    data["parallel"] = arguments.parallel
    data["problems"] = []
    for corner in data["corners"]:
        absent = [name for name in ("iip3_dbm", "cg_model_10m_db", "cg_error_db") if name not in data["model"][corner]]
        if absent:
            data["problems"].append(f"model at {corner}: {', '.join(absent)} not in this run")
    log(f"inputs read: {len(data['rows'])} rows, {len(data['corners'])} corners, two-tone records at "
        f"{', '.join(data['two_tone']) or 'no corner, as asked'}")

    # copy the cells and the extracted core
    work = arguments.work.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    try:
        netlist = prepare_cells(work)
        data["page_view"] = netlist_view(netlist)
        shared = two_tone.digest(two_tone.SHARED_FILES)
    except (InputError, RuntimeError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # run the simulations
    with ProcessPoolExecutor(max_workers=arguments.parallel) as pool:
        futures = submit_runs(pool, data, work, netlist)
        log(f"{len(futures)} runs submitted, {arguments.parallel} at a time")
        collect_runs(futures, data)
    try:
        two_tone.check_unchanged(shared)
    except RuntimeError as error:
        data["problems"].append(str(error))

    # draw the plots and write the page
    data["wall_seconds"] = time.monotonic() - started
    page = render(data, arguments.doc.resolve())
    log(f"wrote {page}, {data['cpu_seconds'] / 60:.1f} CPU minutes in {data['wall_seconds'] / 60:.1f} minutes")

    for problem in data["problems"]:
        log(problem)
    failed = [problem for problem in data["problems"] if "not in this run" not in problem]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
