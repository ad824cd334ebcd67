# Two-tone intercept

import argparse
import fcntl
import hashlib
import math
import re
import resource
import shutil
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from sacupmixer import conversion, kit, sideband
from sacupmixer.spice import run

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "two_tone"
LEAF_CELLS = ("lo_chain", "quad", "trim_bank", "bias", "coil")
# The extracted view takes the core and the bias block from signoff's extraction, and the coil as a schematic
EXTRACTED = ROOT / "build" / "extracted" / "core.spice"
EXTRACTED_BIAS = ROOT / "build" / "extracted" / "bias.spice"
SCHEMATIC_CELLS = ("coil",)
VIEWS = ("extracted", "schematic")
# The conversion bench's fixture includes these from the checkout itself, not from the run's copy
SHARED_FILES = (
    ROOT / "cells" / "core.spice", ROOT / "cells" / "sacupmixer.spice",
    ROOT / "benches" / "pa_load.spice", ROOT / "benches" / "fixture.spice",
)
DEFAULT_CORNERS = ("tt_1v80_27C", "ff_1v98_n40C")
DEFAULT_LEVELS = (-16.0, -10.0)
PARALLEL_CORNERS = 2

F_LO = conversion.F_LO
F_LOW = 9.5e6
F_HIGH = 10.5e6
SETTLE = 20e-9
WINDOW = 2e-6
# Two-tone runs keep 10 ps steps, because their third-order products sit some 60 dB under the tones
MAX_STEP = 10e-12
# At ngspice's default reltol of 1e-3 each LO edge leaves a small charge error on the 1.5 Mohm
# gate nodes, which ramps the gate bias by about 2 mV/us at tt. The ramp's skirt reaches the
# third-order bins, so the two-tone decks hold reltol a hundred times tighter (about 1.4 times the CPU).
RELTOL = 1e-5
SOURCE_OHMS = 50.0
MARGIN_GOAL = 3.0
COLUMNS = ["v(out_p)", "v(out_n)", "v(bb_p)", "v(bb_n)"]


def log(message):
    print(message, file=sys.stderr, flush=True)


# Levels and powers

def peak_volts(level_dbm, ohms=SOURCE_OHMS):
    return math.sqrt(2 * ohms * 1e-3 * 10 ** (level_dbm / 10))


def power_dbm(peak, ohms=SOURCE_OHMS):
    if not peak > 0:
        raise ValueError(f"zero amplitude {peak:.6g} V has no power")
    return 10 * math.log10(peak ** 2 / (2 * ohms) / 1e-3)


def dbv(peak):
    if not peak > 0:
        raise ValueError(f"zero amplitude {peak:.6g} V has no level")
    return 20 * math.log10(peak)


def tag(frequency):
    return f"{frequency / 1e6:g}".replace(".", "m")


def level_tag(level_dbm):
    sign = "n" if level_dbm < 0 else ""
    return sign + f"{abs(level_dbm):g}".replace(".", "p") + "dbm"


# Measurement

def products(time, output, source, f_lo, f_low, f_high, start, duration):
    """Return the tone and third-order amplitudes, output ones at f_lo plus each baseband frequency."""
    if not 0 < f_low < f_high < 2 * f_low:
        raise ValueError(f"tones at {f_low:.6g} and {f_high:.6g} Hz must satisfy 0 < low < high < 2 low")
    if f_lo < 0:
        raise ValueError(f"LO frequency {f_lo:.6g} Hz must not be negative")

    # read every product over the same window
    # tone_amplitude refuses a window that is not whole cycles of its frequency, and the LO itself
    # is then whole because both the input tone and its output at f_lo plus the tone are.
    frequencies = {
        "out_low": f_low, "out_high": f_high,
        "im3_low": 2 * f_low - f_high, "im3_high": 2 * f_high - f_low,
    }
    amplitudes = {
        name: sideband.tone_amplitude(time, output, f_lo + frequency, start, duration)
        for name, frequency in frequencies.items()
    }

    # read the bins half a tone spacing either side of each product, where no low-order product falls
    half = (f_high - f_low) / 2
    for side in ("low", "high"):
        centre = frequencies["im3_" + side]
        amplitudes["floor_" + side] = max(
            sideband.tone_amplitude(time, output, f_lo + centre + offset, start, duration)
            for offset in (-half, half)
        )
    amplitudes["in_low"] = sideband.tone_amplitude(time, source, f_low, start, duration)
    amplitudes["in_high"] = sideband.tone_amplitude(time, source, f_high, start, duration)
    return amplitudes


def worse_side(low, high):
    index, value = sideband.worst([low, high], "min")
    return ("low", "high")[index], value


def intercept(amplitudes):
    """Return input powers, output levels, gains and IIP3 on each side from tone amplitudes."""
    figures = {
        "pin_low_dbm": power_dbm(amplitudes["in_low"]),
        "pin_high_dbm": power_dbm(amplitudes["in_high"]),
    }
    for name in ("out_low", "out_high", "im3_low", "im3_high"):
        figures[name + "_dbv"] = dbv(amplitudes[name])
    figures["im3_low_over_floor_db"] = figures["im3_low_dbv"] - dbv(amplitudes["floor_low"])
    figures["im3_high_over_floor_db"] = figures["im3_high_dbv"] - dbv(amplitudes["floor_high"])
    figures["gain_low_db"] = figures["out_low_dbv"] - dbv(amplitudes["in_low"])
    figures["gain_high_db"] = figures["out_high_dbv"] - dbv(amplitudes["in_high"])

    # take each side from its own tone, the 2f1-f2 product with f1 and the 2f2-f1 with f2
    figures["iip3_low_dbm"] = figures["pin_low_dbm"] + (figures["out_low_dbv"] - figures["im3_low_dbv"]) / 2
    figures["iip3_high_dbm"] = figures["pin_high_dbm"] + (figures["out_high_dbv"] - figures["im3_high_dbv"]) / 2
    side, value = worse_side(figures["iip3_low_dbm"], figures["iip3_high_dbm"])
    figures["iip3_dbm"] = value
    figures["worse_side"] = side
    return figures


def im3_slope(first, second):
    """Return the third-order products' slopes against input power between two levels."""
    slopes = {}
    for side in ("low", "high"):
        step = second[f"pin_{side}_dbm"] - first[f"pin_{side}_dbm"]
        if abs(step) < 0.1:
            raise ValueError(f"input levels {first[f'pin_{side}_dbm']:.3f} and "
                             f"{second[f'pin_{side}_dbm']:.3f} dBm are too close for a slope")
        slopes[side] = (second[f"im3_{side}_dbv"] - first[f"im3_{side}_dbv"]) / step
    return slopes


def slopes_between(results):
    levels = sorted(results, key=lambda figures: figures["level_dbm"])
    return [(first, second, im3_slope(first, second)) for first, second in zip(levels, levels[1:])]


def read_record(path):
    time, columns = sideband.read_wrdata(path, COLUMNS)
    output = columns["v(out_p)"] - columns["v(out_n)"]
    source = columns["v(bb_p)"] - columns["v(bb_n)"]
    return time, output, source


def iip3_limit(limits=kit.LIMITS):
    table = tomllib.loads(Path(limits).read_text())
    rows = [row for row in table.get("spec", []) if row.get("name") == "iip3"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise ValueError(f"{limits}: expected one iip3 row with a min")
    return float(rows[0]["min"])


# Decks

def copy_cells(folder):
    """Copy the checkout's cells, so that every run of one call simulates the same ones."""
    source = ROOT / "cells"
    missing = [cell for cell in LEAF_CELLS if not (source / f"{cell}.spice").is_file()]
    if missing:
        raise RuntimeError(f"{source}: no cell {', '.join(missing)}")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in sorted(source.glob("*.spice")):
        shutil.copy2(path, folder / path.name)
    return folder


def copy_extracted(folder, source=EXTRACTED, bias=EXTRACTED_BIAS):
    """Copy the extracted core and bias block beside the cells, so that every run of one call simulates the same ones."""
    for path in (Path(source), Path(bias)):
        if not path.is_file():
            raise RuntimeError(f"{path}: no extracted netlist, run signoff extract signoff/sacupmixer.toml core bias")
    target = Path(folder) / "core_extracted.spice"
    shutil.copy2(source, target)
    shutil.copy2(bias, Path(folder) / "bias_extracted.spice")
    return target


def cells_text(folder, view="schematic"):
    """The leaf cells of one view; the extracted core is written out in full, as signoff writes its netlist."""
    if view not in VIEWS:
        raise ValueError(f"unknown view {view!r}, expected {' or '.join(VIEWS)}")
    if view == "schematic":
        lines = ["* sacupmixer leaf cells, schematic"]
        lines += [f".include {Path(folder) / f'{cell}.spice'}" for cell in LEAF_CELLS]
        return "\n".join(lines) + "\n"
    extracted = [(Path(folder) / f"{cell}_extracted.spice").read_text() for cell in ("core", "bias")]
    lines = ["* sacupmixer, the core and the bias block as extracted, the coil as a schematic"] + extracted
    lines += [f".include {Path(folder) / f'{cell}.spice'}" for cell in SCHEMATIC_CELLS]
    return "\n".join(lines) + "\n"


def digest(paths):
    return {str(path): hashlib.sha256(Path(path).read_bytes()).hexdigest() for path in paths}


def check_unchanged(expected):
    changed = [path for path, value in digest(expected).items() if value != expected[path]]
    if changed:
        raise RuntimeError(f"{', '.join(changed)} changed during the run, so its figures mix two netlists")


def two_tone_deck(header, netlist, code, level_dbm, stop):
    peak = peak_volts(level_dbm)
    return "\n".join([
        f"* sacupmixer two-tone at {level_dbm:g} dBm per tone",
        conversion.fixture(header, netlist),
        "",
        f".options reltol={RELTOL:g}",
        ".save " + " ".join(COLUMNS),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # Write every digit of a double, because ngspice cuts its step far below a femtosecond at
        # some edges, and a shorter time column then repeats a time, which the reader refuses.
        "set numdgt=16",
        "",
        f"* Equal tones at {F_LOW / 1e6:g} and {F_HIGH / 1e6:g} MHz, {peak:.6g} V differential peak each",
        f"alterparam trim_code={code}",
        f"alterparam tone={peak:.9g}",
        f"alterparam f_bb={F_LOW:g}",
        f"alterparam tone2={peak:.9g}",
        f"alterparam f_bb2={F_HIGH:g}",
        "reset",
        f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
        "wrdata two_tone.txt " + " ".join(COLUMNS),
        ".endc",
        ".end",
        "",
    ])


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# One corner

def measure_corner(name, levels, work, cells, shared, view):
    """Trim the tank for the corner's process, then run one transient per level."""
    corner = kit.corner(name)
    folder = Path(work) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = kit.write_header(corner, folder / "header.spice")
    netlist = folder / "cells.spice"
    netlist.write_text(cells_text(cells, view))

    # search the trim at 1.8 V and 27 C
    log(f"{name}: trim search at {conversion.TRIM_VDD:g} V, {conversion.TRIM_TEMP:g} C")
    before = child_cpu()
    code, responses, _ = conversion.trim_search(folder / "trim", header, netlist)
    search_cpu = child_cpu() - before
    check_unchanged(shared)
    log(f"{name}: trim code {code}, {responses[code]:.0f} ohm at {conversion.F_TRIM / 1e9:g} GHz "
        f"({search_cpu:.0f} s CPU)")

    # run each level
    results = []
    for level in levels:
        run_folder = folder / level_tag(level)
        log(f"{name}: two-tone transient at {level:g} dBm per tone, {(SETTLE + WINDOW) * 1e6:g} us")
        before = child_cpu()
        run(two_tone_deck(header, netlist, code, level, SETTLE + WINDOW), run_folder, name="two_tone")
        cpu = child_cpu() - before
        check_unchanged(shared)
        time, output, source = read_record(run_folder / "two_tone.txt")
        figures = intercept(products(time, output, source, F_LO, F_LOW, F_HIGH, SETTLE, WINDOW))
        figures.update(level_dbm=level, cpu_s=cpu)
        log(f"{name}: {level:g} dBm, IIP3 {figures['iip3_dbm']:+.2f} dBm, gain "
            f"{figures['gain_low_db']:.2f} dB, {cpu:.0f} s CPU")
        results.append(figures)
    return {"corner": name, "view": view, "trim_code": code, "search_cpu_s": search_cpu, "levels": results,
            "slopes": slopes_between(results)}


# Report

FIGURE_NAMES = {
    "pin_low_dbm": f"pin_{tag(F_LOW)}_dbm",
    "pin_high_dbm": f"pin_{tag(F_HIGH)}_dbm",
    "out_low_dbv": f"out_{tag(F_LOW)}_dbv",
    "out_high_dbv": f"out_{tag(F_HIGH)}_dbv",
    "im3_low_dbv": f"im3_{tag(2 * F_LOW - F_HIGH)}_dbv",
    "im3_high_dbv": f"im3_{tag(2 * F_HIGH - F_LOW)}_dbv",
    "im3_low_over_floor_db": f"im3_{tag(2 * F_LOW - F_HIGH)}_over_floor_db",
    "im3_high_over_floor_db": f"im3_{tag(2 * F_HIGH - F_LOW)}_over_floor_db",
    "gain_low_db": f"gain_{tag(F_LOW)}_db",
    "gain_high_db": f"gain_{tag(F_HIGH)}_db",
    "iip3_low_dbm": f"iip3_{tag(2 * F_LOW - F_HIGH)}_dbm",
    "iip3_high_dbm": f"iip3_{tag(2 * F_HIGH - F_LOW)}_dbm",
    "iip3_dbm": "iip3_dbm",
}


def print_figures(result):
    name = result["corner"]
    print(f"{name}.trim_code = {result['trim_code']}")
    for figures in result["levels"]:
        prefix = f"{name}.{level_tag(figures['level_dbm'])}"
        for key, label in FIGURE_NAMES.items():
            print(f"{prefix}.{label} = {figures[key]:.3f}")
        print(f"{prefix}.cpu_s = {figures['cpu_s']:.1f}")
    for first, second, slopes in result["slopes"]:
        prefix = f"{name}.{level_tag(first['level_dbm'])}_{level_tag(second['level_dbm'])}"
        print(f"{prefix}.im3_slope_{tag(2 * F_LOW - F_HIGH)} = {slopes['low']:.3f}")
        print(f"{prefix}.im3_slope_{tag(2 * F_HIGH - F_LOW)} = {slopes['high']:.3f}")


def print_summary(results, limit, view):
    low, high = (f"{frequency / 1e6:g}" for frequency in (2 * F_LOW - F_HIGH, 2 * F_HIGH - F_LOW))
    first, second = (f"{frequency / 1e6:g}" for frequency in (F_LOW, F_HIGH))
    print()
    core = "the extracted core" if view == "extracted" else "the core's schematic"
    print(f"Two-tone IIP3 on {core}, tones at {first} and {second} MHz, LO {F_LO / 1e9:g} GHz.")
    print("Input power is per tone at the bb pins into 50 ohm. Output levels are dBV of the differential")
    print("peak at the LO plus each frequency, not power into the load. The floor column is the smaller")
    print("margin of a third-order product over the bins half a tone spacing beside it.")
    print()
    heading = ("corner", "level", "code", f"P_in {first}", f"gain {first}", f"out {first}", f"out {second}",
               f"IM3 {low}", f"IM3 {high}", "floor", f"IIP3 {low}", f"IIP3 {high}", "IIP3", "CPU")
    units = ("", "dBm", "", "dBm", "dB", "dBV", "dBV", "dBV", "dBV", "dB", "dBm", "dBm", "dBm", "s")
    row = "{:<14}{:>6}{:>5}{:>10}{:>10}{:>9}{:>9}{:>9}{:>9}{:>7}{:>10}{:>10}{:>8}{:>6}"
    print(row.format(*heading))
    print(row.format(*units))
    for result in results:
        for figures in result["levels"]:
            floor = min(figures["im3_low_over_floor_db"], figures["im3_high_over_floor_db"])
            print(row.format(
                result["corner"], f"{figures['level_dbm']:g}", result["trim_code"],
                f"{figures['pin_low_dbm']:.2f}", f"{figures['gain_low_db']:.2f}",
                f"{figures['out_low_dbv']:.2f}", f"{figures['out_high_dbv']:.2f}",
                f"{figures['im3_low_dbv']:.2f}", f"{figures['im3_high_dbv']:.2f}", f"{floor:.1f}",
                f"{figures['iip3_low_dbm']:+.2f}", f"{figures['iip3_high_dbm']:+.2f}",
                f"{figures['iip3_dbm']:+.2f}", f"{figures['cpu_s']:.0f}",
            ))

    # show the third-order slopes
    print()
    print("IM3 slope against input power, dB/dB")
    for result in results:
        for first, second, slopes in result["slopes"]:
            print(f"  {result['corner']:<14} {first['level_dbm']:g} to {second['level_dbm']:g} dBm: "
                  f"{slopes['low']:.2f} at {low} MHz, {slopes['high']:.2f} at {high} MHz")

    # compare the worst with the specification's row
    entries = [(figures["iip3_dbm"], result["corner"], figures["level_dbm"])
               for result in results for figures in result["levels"]]
    if entries:
        value, corner, level = min(entries)
        margin = value - limit
        verdict = "kept" if margin >= MARGIN_GOAL else "not kept"
        print()
        print(f"Worst IIP3 {value:+.2f} dBm at {corner}, {level:g} dBm per tone: {margin:.2f} dB over the "
              f"specification's {limit:+g} dBm row, so the {MARGIN_GOAL:g} dB margin is {verdict}.")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sacupmixer.two_tone",
        description="Two-tone IIP3 of the mixer's transistors by transient, one run per corner and level.",
    )
    parser.add_argument("--corner", action="append", help="corner name (repeatable; default: "
                        + " and ".join(DEFAULT_CORNERS) + ")")
    parser.add_argument("--level", action="append", type=float, help="dBm per tone at the source "
                        "(repeatable; default: " + " and ".join(f"{level:g}" for level in DEFAULT_LEVELS) + ")")
    parser.add_argument("--view", choices=VIEWS, default="extracted", help="the core as extracted by "
                        "signoff extract (default) or its schematic")
    parser.add_argument("--work", type=Path, default=WORK, help="run folder (default: build/two_tone)")
    arguments = parser.parse_args(argv)
    names = arguments.corner or list(DEFAULT_CORNERS)
    levels = arguments.level or list(DEFAULT_LEVELS)

    # check the request before any run
    try:
        for name in names:
            kit.corner(name)
        kit.kit_folder()
        limit = iip3_limit()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1
    if len(set(names)) != len(names) or len(set(levels)) != len(levels):
        print("two_tone: a corner or level is given twice", file=sys.stderr)
        return 1
    if not all(math.isfinite(level) for level in levels):
        print("two_tone: levels must be finite numbers", file=sys.stderr)
        return 1
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # hold the run folder against a second run
    lock = (work / ".lock").open("w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        print(f"two_tone: another run holds {work}; give this one its own --work", file=sys.stderr)
        return 1

    # copy the cells and note the shared files
    try:
        cells = copy_cells(work / "cells")
        if arguments.view == "extracted":
            copy_extracted(cells)
        shared = digest(SHARED_FILES)
    except (RuntimeError, OSError) as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1
    devices = sorted(set(re.findall(r"sky130_fd_pr__\w+", (cells / "quad.spice").read_text())))
    log(f"two_tone: cells copied to {cells}, quad device {', '.join(devices)}, core {arguments.view}")

    # run the corners two at a time, each in its own process
    # Each corner runs in a process of its own, so that the CPU time of its ngspice children
    # can be read from that process's resource usage.
    results = {}
    failures = []
    with ProcessPoolExecutor(max_workers=PARALLEL_CORNERS) as pool:
        jobs = {pool.submit(measure_corner, name, levels, work, cells, shared, arguments.view): name for name in names}
        for job in as_completed(jobs):
            name = jobs[job]
            try:
                results[name] = job.result()
            except Exception as error:
                failures.append(name)
                log(f"{name}: FAILED: {type(error).__name__}: {error}")
                continue
            log(f"{name}: done")

    # print figures in the order asked
    ordered = [results[name] for name in names if name in results]
    for result in ordered:
        print_figures(result)
    print_summary(ordered, limit, arguments.view)
    if failures:
        print(f"two_tone: {len(failures)} of {len(names)} corners failed: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
