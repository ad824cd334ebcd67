# Crossing runs

import csv
import datetime
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("benches/crossing.toml")
LIMITS = Path("signoff/sacupmixer.limits.toml")
WORK = Path("build/crossing")
PAGE = Path("doc/crossing.md")
COMMAND = "make crossing"
PARALLEL_RUNS = 2

BENCHES = ("power", "startup", "conversion", "model")
TITLES = {"power": "Power", "startup": "Start-up", "conversion": "Conversion", "model": "Model"}

# Figures shown beside the ones that the specification's rows use
SHOWN = {
    "power": ["power_mw", "quad_on_ma", "cs_low_mv", "replica_rs_mv", "en_low_ua"],
    "startup": ["settle_fast_ns", "settle_slow_ns", "settle_ns"],
    "conversion": ["trim_code", "f_code0_ghz", "f_code4_ghz", "f_code7_ghz", "cg_10m_db", "cg_40m_db", "flatness_db"],
    "model": ["trim_code", "gm_on_ms", "overlap_pct", "nf_1m_db", "nf_ssb_db"],
}

# Device-voltage record
# The record runs on the configured netlists, and once more on the schematic for the switch gates,
# because the chain's drive node keeps its name on the schematic only.
STRESS_BENCH = "stress"
STRESS_CORNER = "ff_1v98_n40C"
STRESS_TONES = (0.0, 0.05, 0.1, 0.2, 0.3, 0.4)
REFERENCE_TONE = 0.1
SWITCH_GATES = ("msn_dg", "msn_gs", "msp_dg", "msp_gs")

# The SkyWater SKY130 PDK documentation (Device Details, the pages of the 1.8V NMOS FET, the
# 1.8V low-VT NMOS FET and the 1.8V PMOS FET) gives 0 to 1.95 V of V_DS and V_GS as the range
# where the models are valid. The kit under PDK_ROOT carries no voltage table of its own.
RATING_V = 1.95
RATING_SOURCE = (
    "the SkyWater SKY130 PDK documentation, Device Details, in the pages of the 1.8V NMOS FET, "
    "the 1.8V low-VT NMOS FET and the 1.8V PMOS FET, under Operating Voltages where SPICE models are valid"
)

DEVICES = {
    "m1": "XM1 (pair A, out_p, g_p)",
    "m2": "XM2 (pair A, out_n, g_n)",
    "m3": "XM3 (pair B, out_n, g_p)",
    "m4": "XM4 (pair B, out_p, g_n)",
    "msn": "XMSN (chain A, NMOS)",
    "msp": "XMSP (chain A, PMOS)",
}
VOLTAGES = {"ds": "drain-source", "dg": "drain-gate", "gs": "gate-source"}
DRAINS = {"out_p_b": "out_p to substrate (XM1, XM4)", "out_n_b": "out_n to substrate (XM2, XM3)"}
GROUPS = {"quad": ["m1", "m2", "m3", "m4"], "switch": ["msn", "msp"]}
GROUP_TITLES = {"quad": "Quad", "switch": "Source switch"}
VOLTAGE_NAMES = [f"{device}_{kind}" for device in DEVICES for kind in VOLTAGES] + list(DRAINS)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"^([a-z_]\w*)=({NUMBER}|none|\S+)$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
VIEW_LINE = re.compile(r"^Not a sign-off\. (.*?); runs in ")


def log(message):
    print(message, file=sys.stderr, flush=True)


@dataclass
class Run:
    bench: str
    corner: str
    conditions: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    view: str = ""
    cut: bool = False
    problems: list = field(default_factory=list)


# Configuration

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such configuration")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def corners_of(settings):
    """Return {name: corner} of a configuration's own [[corner]] entries, without its includes."""
    corners = {}
    for entry in settings.get("corner", []):
        name = entry.get("name")
        if not name or name in corners:
            raise ValueError(f"corner entry {entry} has no name or repeats one")
        corners[name] = entry
    return corners


def rows_of(bench, rows):
    return [row for row in rows if row.get("figure", "").split(".", 1)[0] == bench]


def trim_source(corner, corners, candidates):
    """Return the candidate whose trim search matches the corner's: same process, res and cap."""
    def passives(entry):
        return entry.get("process"), entry.get("res", "typical"), entry.get("cap", "typical")

    wanted = passives(corners[corner])
    for name in candidates:
        if passives(corners[name]) == wanted:
            return name
    raise ValueError(f"no crossing corner shares the trim search of {corner} (process, res, cap {wanted})")


# What signoff prints

def parse_summary(text):
    """Return ({name: value}, [problems], cut) of a summary 'a=1, b=2', or raise ValueError for a fault.

    cut is true where signoff left figures out of the summary, past its thirtieth.
    """
    text = text.strip()
    if text == "no line 'name = number' was printed":
        return {}, ["no figure was printed"], False
    truncated = re.search(r" and (\d+) more$", text)
    if truncated:
        text = text[:truncated.start()]
    figures, problems = {}, []
    for word in text.split(", "):
        match = PAIR.match(word)
        if not match:
            raise ValueError(text)
        name, value = match.groups()
        if re.fullmatch(NUMBER, value):
            figures[name] = float(value)
        elif value == "none":
            problems.append(f"{name} was printed with no value (a failed measure)")
        else:
            problems.append(f"{name} was printed more than once ({value})")
    return figures, problems, bool(truncated)


def parse_output(text, bench):
    """Return the summaries, row verdicts and netlist view that signoff sim printed for a bench."""
    summaries, rows, view = [], {}, ""
    for line in text.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            label, summary = line.split(": ", 1)
            words = label.split()[1:]
            conditions = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            summaries.append((words[0], conditions, summary))
        elif match := ROW_LINE.match(line):
            rows[match.group(1)] = (match.group(2).split(" on the ")[0], match.group(3))
        elif match := VIEW_LINE.match(line):
            view = match.group(1)
    return summaries, rows, view


def read_values(path):
    """Return {row: [(where, value, netlist)]} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: signoff left no values.csv")
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: header is not row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(table[1:], 2):
        if len(line) != 5 or not re.fullmatch(NUMBER, line[2]):
            raise ValueError(f"{path}:{number}: unparsed line {line}")
        values.setdefault(line[0], []).append((line[1], float(line[2]), line[4]))
    return values


def row_value(values, row, corner):
    entries = [entry for entry in values.get(row, []) if entry[0] == corner]
    if len(entries) != 1:
        raise ValueError(f"values.csv holds {len(entries)} figures of row {row} at {corner}, not one")
    return entries[0][1]


# Runs

def output_folder(corner, bench):
    return WORK / corner / bench


def signoff_sim(bench, corner, at=(), schematic=False, label=None):
    """Run one bench at one corner, and return the stdout of signoff sim, or raise."""
    label = label or bench
    folder = output_folder(corner, label)
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    command += ["--schematic"] * schematic
    for name, values in at:
        command += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    (ROOT / WORK / corner).mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    log(f"crossing: {label} at {corner} started")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / WORK / corner / f"{label}.log").write_text(
        " ".join(command) + "\n\n" + result.stdout + "\n" + result.stderr)
    log(f"crossing: {label} at {corner} ended after {time.monotonic() - started:.0f} s, exit {result.returncode}")

    # exit 1 is also a missed row, so only higher codes stop here
    if result.returncode > 1:
        last = (result.stderr.strip().splitlines() or result.stdout.strip().splitlines() or ["no output"])[-1]
        raise RuntimeError(f"signoff sim exited {result.returncode}: {last}")
    return result.stdout


def collect(bench, corner, stdout, rows, values_path):
    """Return the Runs that one signoff sim printed, with its problems listed in each."""
    summaries, verdicts, view = parse_output(stdout, bench)
    if not summaries:
        return [Run(bench, corner, problems=["signoff printed no summary for the bench"])]
    runs = []
    for where, conditions, summary in summaries:
        run = Run(bench, where, conditions=conditions, view=view)
        try:
            run.figures, run.problems, run.cut = parse_summary(summary)
        except ValueError:
            run.problems = [f"did not run: {summary}"]
        runs.append(run)

    # take the rows' figures and verdicts
    own = rows_of(bench, rows)
    if not own:
        return runs
    run = runs[0]
    try:
        values = read_values(values_path)
    except ValueError as error:
        run.problems.append(str(error))
        return runs
    for row in own:
        if row["name"] not in verdicts:
            run.problems.append(f"signoff printed no verdict for row {row['name']}")
            continue
        run.rows[row["name"]] = verdicts[row["name"]]
        if verdicts[row["name"]][0] in ("met", "missed"):
            try:
                run.figures[row["figure"].split(".", 1)[1]] = row_value(values, row["name"], corner)
            except ValueError as error:
                run.problems.append(str(error))
    return runs


def run_bench(bench, corner, rows, at=(), schematic=False, label=None):
    try:
        stdout = signoff_sim(bench, corner, at, schematic, label)
    except (RuntimeError, OSError) as error:
        return [Run(bench, corner, problems=[f"did not run: {error}"])]
    return collect(bench, corner, stdout, rows, ROOT / output_folder(corner, label or bench) / "spec" / "values.csv")


def run_stress(conversion, source, rows, schematic):
    """Run the device-voltage record at the trim code that the conversion bench chose at source."""
    runs = conversion.result()
    code = runs[0].figures.get("trim_code") if runs else None
    if code is None:
        return [Run(STRESS_BENCH, STRESS_CORNER, problems=[f"not run: the conversion bench at {source} chose no trim code"])]
    at = [("stress_tone", STRESS_TONES), ("stress_trim", [int(code)]), ("stress_drive", [int(schematic)])]
    label = STRESS_BENCH + "_schematic" * schematic
    return run_bench(STRESS_BENCH, STRESS_CORNER, rows, at, schematic, label)


# Device voltages

def worst_of(figures, names):
    """Return (value, name) of the largest figure among names."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")
    name = max(names, key=lambda one: figures[one])
    return figures[name], name


def tone_at_rating(tones, peaks, rating=RATING_V):
    """Return (kind, tone): 'below' the first tone, 'at' an interpolated tone, or 'beyond' the last."""
    if len(tones) != len(peaks) or not tones:
        raise ValueError(f"{len(tones)} tones against {len(peaks)} peaks")
    if any(later <= earlier for earlier, later in zip(tones, tones[1:])):
        raise ValueError("tones must rise")
    if peaks[0] >= rating:
        return "below", tones[0]
    for index in range(1, len(tones)):
        if peaks[index] >= rating:
            low, high = peaks[index - 1], peaks[index]
            share = (rating - low) / (high - low)
            return "at", tones[index - 1] + share * (tones[index] - tones[index - 1])
    return "beyond", tones[-1]


def stress_levels(runs, names):
    """Return {tone: {name: volts}} of the stress runs that printed every one of names."""
    levels = {}
    for run in runs:
        if "stress_tone" not in run.conditions or not run.figures:
            continue
        missing = [name for name in names if name not in run.figures]
        if missing:
            run.problems.append(f"printed no {', '.join(missing[:4])}")
            continue
        levels[float(run.conditions["stress_tone"])] = {name: run.figures[name] for name in names}
    return dict(sorted(levels.items()))


def merge_levels(configured, schematic):
    """Return the configured record with the switch gates from the schematic, at the tones that both hold."""
    return {tone: configured[tone] | schematic[tone] for tone in configured if tone in schematic}


def stress_code(runs):
    """Return the trim code that the stress runs were given, as signoff labelled them, or None."""
    codes = {float(run.conditions["stress_trim"]) for run in runs if "stress_trim" in run.conditions}
    if len(codes) > 1:
        raise ValueError(f"the stress runs were given trim codes {sorted(codes)}")
    return int(codes.pop()) if codes else None


def brief_detail(detail):
    """Return signoff's reason for a row without its count of runs and its list of printed names."""
    detail = re.sub(r"^\d+ of \d+ runs gave no value: at [^,]+, ", "", detail)
    return detail.split(" (only:")[0]


def reach_text(kind, tone):
    if kind == "below":
        return "with the LO alone" if tone == 0 else f"at or below {tone:g} V peak"
    if kind == "at":
        return f"{tone:.2f} V peak"
    return f"not within {tone:g} V peak"


# Page

def short_name(figure):
    return DEVICES[figure.rsplit("_", 1)[0]].split(" (")[0]


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def corner_table(corners, names):
    lines = ["| Corner | Process | vdd | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for name in names:
        entry = corners[name]
        lines.append(f"| {name} | {entry['process']} | {entry['vdd']:.2f} V | {entry['temp']} C | "
                     f"{entry.get('res', 'typical')} res, {entry.get('cap', 'typical')} cap |")
    return lines


def bench_table(bench, runs, rows, names):
    own = rows_of(bench, rows)
    figures = SHOWN[bench] + [row["figure"].split(".", 1)[1] for row in own
                              if row["figure"].split(".", 1)[1] not in SHOWN[bench]]
    figures = list(dict.fromkeys(figures))
    lines = ["| Corner | " + " | ".join(f"`{name}`" for name in figures) + " | Specification's rows |",
             "|---" * (len(figures) + 2) + "|"]
    for corner in names:
        run = runs.get((bench, corner))
        if run is None:
            continue
        entries = [number(run.figures[name]) if name in run.figures else "not printed" for name in figures]
        verdicts = []
        for row in own:
            status = run.rows.get(row["name"], ("not judged", ""))[0]
            verdicts.append(f"{row['name']} {status}" + " (stretch)" * bool(row.get("stretch")))
        lines.append(f"| {corner} | " + " | ".join(entries) + " | " + (", ".join(verdicts) or "none") + " |")

    # note the rows that the specification takes at fewer corners
    notes = []
    for row in own:
        if row.get("corners") and not row.get("stretch"):
            notes.append(f"The specification takes {row['name']} at {', '.join(row['corners'])} only, "
                         "so its mark here shows where the design stands at the crossing.")
    limits = [f"{row['name']} {limit_text(row)}" for row in own]
    if limits:
        notes.insert(0, "The rows' limits are: " + ", ".join(limits) + ".")
    return lines, notes


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {row.get('unit', '')}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {row.get('unit', '')}".strip())
    return " and ".join(parts)


def stress_section(levels, code, source, supply, source_words, gate_words):
    lines = [f"## Device voltages at {STRESS_CORNER}", ""]
    if not levels:
        return lines + ["The device-voltage record did not run, so no device voltage is known (see below).", ""]
    tones = list(levels)
    lines += [
        "The drains sit at vdd through the coil and swing above it, so the quad and the source switches are "
        f"held to the kit's rating for its 1.8 V devices, {RATING_V:g} V. The rating is taken from {RATING_SOURCE}. "
        "Those pages give it for V_DS and V_GS and give no drain-gate figure. The drain-gate voltage stresses the "
        "same gate oxide, so it is held to the same rating here. No voltage table was found in the kit under PDK_ROOT."
        + (f" Note that the corner's supply of {supply:g} V is itself above the rating, so every device that holds "
           "the full supply exceeds it." if supply > RATING_V else ""),
        "",
        f"The record is the conversion bench's 10 MHz tone, differential from 25 ohm a leg, at trim code {code}. "
        f"The conversion bench chose that code at {source}, whose trim search (1.8 V, 27 C, the corner's process, "
        f"res and cap) is the one for {STRESS_CORNER}. Each value is the peak magnitude over one baseband cycle "
        "after 20 ns of settling. The drains are probed at out_p and out_n, and the source rails at cs_a and cs_b. "
        f"{source_words} The switch gate is the chain's drive node, whose name holds on the schematic only, so the "
        "rows marked schematic come from a second run with `signoff sim --schematic` at the same trim code. "
        f"{gate_words}",
        "",
        "| Voltage | " + " | ".join(f"{tone:g} V peak" for tone in tones) + " |",
        "|---" * (len(tones) + 1) + "|",
    ]
    for device, title in DEVICES.items():
        for kind, words in VOLTAGES.items():
            name = f"{device}_{kind}"
            mark = " (schematic)" * (name in SWITCH_GATES)
            lines.append(f"| {title}, {words}{mark} | " + " | ".join(f"{levels[tone][name]:.3f} V" for tone in tones) + " |")
    for name, title in DRAINS.items():
        lines.append(f"| {title} | " + " | ".join(f"{levels[tone][name]:.3f} V" for tone in tones) + " |")

    # find the worst of each group and where it reaches the rating
    reference = min(tones, key=lambda tone: abs(tone - REFERENCE_TONE))
    lines += ["", f"| Voltage | Worst at {reference:g} V peak | Reaches {RATING_V:g} V |", "|---|---|---|"]
    everything = [f"{device}_{kind}" for device in DEVICES for kind in VOLTAGES]
    for group, devices in GROUPS.items():
        for kind, words in VOLTAGES.items():
            names = [f"{device}_{kind}" for device in devices]
            value, worst = worst_of(levels[reference], names)
            kind_found, tone = tone_at_rating(tones, [worst_of(levels[one], names)[0] for one in tones])
            lines.append(f"| {GROUP_TITLES[group]}, {words} | {value:.3f} V ({short_name(worst)}) | "
                         f"{reach_text(kind_found, tone)} |")
    value, worst = worst_of(levels[reference], everything)
    kind_found, tone = tone_at_rating(tones, [worst_of(levels[one], everything)[0] for one in tones])
    lines.append(f"| Every device, every voltage | {value:.3f} V ({short_name(worst)}, "
                 f"{VOLTAGES[worst.rsplit('_', 1)[1]]}) | {reach_text(kind_found, tone)} |")
    lines.append("")
    return lines


def missed_text(runs, rows):
    stretch = {row["name"] for row in rows if row.get("stretch")}
    missed = sorted({f"{name}" + " (a stretch row)" * (name in stretch) + f" at {run.corner}"
                     for run in runs.values() for name, (status, _) in run.rows.items() if status == "missed"})
    if not missed:
        return "No row of the specification is missed at these corners, on the runs that printed their figures."
    if len(missed) == 1:
        return f"One row of the specification is missed at the crossings: {missed[0]}."
    return f"Rows of the specification are missed at {len(missed)} points of the crossings: " + ", ".join(missed) + "."


def view_text(views, cells, what="Every figure in the bench tables"):
    """Say which netlists the figures come from, as signoff reported them."""
    prefix = "Schematic of "
    if len(views) != 1 or not next(iter(views)).startswith(prefix) or " more" in next(iter(views)):
        return f"signoff reported these netlists for the runs: {'; '.join(sorted(views) or ['none'])}."
    plain = next(iter(views))[len(prefix):].split(", ")
    extracted = [cell for cell in cells if cell not in plain]
    if not extracted:
        return f"{what} is from the schematic, as signoff reported for each run."
    return (f"{what} is from the extracted layout of {', '.join(extracted)} and the schematic of "
            f"{', '.join(plain)}, as signoff reported for each run.")


def write_page(path, corners, crossing, runs, rows, stress, code, source, problems, cpu_seconds, wall_seconds, date,
               views, stress_views, gate_views, cells):
    source_words = view_text(views, cells)
    lines = [
        "# Crossing corners",
        "",
        f"This page is generated. `{COMMAND}` (`python -m sacupmixer.crossing`) wrote it from the run of {date}, "
        "and rewrites it on every run, so do not edit it by hand.",
        "",
        "The four locked corners hold the specification's rows at the typical point and at three extremes of "
        "supply (1.62 to 1.98 V), temperature (-40 to 85 C) and process. The crossing runs put the shortest "
        "bench of each block at the crossings of those ranges that the locked corners leave out, and set the "
        "resistors and capacitors against the transistors, which moves the trim range and the bias current. "
        f"CI does not run them. {source_words}",
        "",
        *corner_table(corners, crossing),
        "",
        missed_text(runs, rows),
        "",
        "Each bench runs through `signoff sim benches/crossing.toml BENCH --corner NAME`, and every mark below is "
        "signoff's verdict on the specification's row at that corner.",
        "",
    ]
    for bench in BENCHES:
        table, notes = bench_table(bench, runs, rows, crossing)
        lines += [f"## {TITLES[bench]}", "", *table, ""]
        if notes:
            lines += [" ".join(notes), ""]
    lines += stress_section(stress, code, source, corners[STRESS_CORNER]["vdd"],
                            view_text(stress_views, cells, "Every other voltage in these tables"),
                            view_text(gate_views, cells, "That run"))
    lines += ["## What did not run or was not measured", ""]
    lines += [f"- {problem}" for problem in problems] or ["Every run finished and printed the figures above."]
    lines += [
        "",
        "## Run",
        "",
        f"The runs took {cpu_seconds / 60:.1f} CPU minutes in {wall_seconds / 60:.1f} minutes, two signoff "
        f"processes at a time with one simulation each. Their logs are under `{WORK}`.",
        "",
    ]
    path.write_text("\n".join(lines))


def main():
    started = time.monotonic()
    date = datetime.date.today().isoformat()

    # read the corners and the specification's rows
    try:
        settings = read_toml(ROOT / CONFIG)
        limits = read_toml(ROOT / LIMITS)
        crossing = list(corners_of(settings))
        cells = settings["library"]["cells"] + [entry["name"] for entry in settings.get("cell", [])]
        corners = corners_of(limits) | corners_of(settings)
        rows = limits.get("spec", [])
        if not crossing or STRESS_CORNER not in corners:
            raise ValueError(f"{CONFIG} holds no crossing corner, or {STRESS_CORNER} is unknown")
        source = trim_source(STRESS_CORNER, corners, crossing)
    except (ValueError, KeyError) as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1
    log(f"crossing: {len(crossing)} corners, {len(BENCHES)} benches and {STRESS_BENCH} at {STRESS_CORNER}")

    # run the conversions first, then the record, which waits for one of them
    # The record is the longest run, so it starts as early as its trim code allows.
    jobs = [("conversion", corner) for corner in crossing]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {job: pool.submit(run_bench, *job, rows) for job in jobs}
        conversion = futures[("conversion", source)]
        stress_future = pool.submit(run_stress, conversion, source, rows, False)
        gate_future = pool.submit(run_stress, conversion, source, rows, True)
        jobs += [(bench, corner) for bench in BENCHES if bench != "conversion" for corner in crossing]
        futures |= {job: pool.submit(run_bench, *job, rows) for job in jobs if job not in futures}
        results = {job: future.result() for job, future in futures.items()}
        stress_runs, gate_runs = stress_future.result(), gate_future.result()

    # gather the figures and what failed
    runs = {job: found[0] for job, found in results.items()}
    configured = stress_levels(stress_runs, [name for name in VOLTAGE_NAMES if name not in SWITCH_GATES])
    stress = merge_levels(configured, stress_levels(gate_runs, list(SWITCH_GATES)))
    code = stress_code(stress_runs + gate_runs)
    problems = []
    if len(stress) < len(STRESS_TONES):
        problems.append(f"{STRESS_BENCH} at {STRESS_CORNER}: device voltages at {len(stress)} of {len(STRESS_TONES)} tones")
    for run in [*runs.values(), *stress_runs, *gate_runs]:
        where = " ".join([run.corner, *(f"{key}={value}" for key, value in run.conditions.items())])
        problems += [f"{run.bench} at {where}: {problem}" for problem in run.problems]
    for run in runs.values():
        absent = "not in signoff's summary, which was cut" if run.cut else "not printed"
        problems += [f"{run.bench} at {run.corner}: {name} {absent}" for name in SHOWN[run.bench] if name not in run.figures]
        problems += [f"{run.bench} at {run.corner}: row {name} not measured, " + brief_detail(detail)
                     for name, (status, detail) in run.rows.items() if status == "not measured"]

    # write the page
    views = {run.view for run in runs.values() if run.view}
    stress_views = {run.view for run in stress_runs if run.view}
    gate_views = {run.view for run in gate_runs if run.view}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = usage.ru_utime + usage.ru_stime
    wall_seconds = time.monotonic() - started
    write_page(ROOT / PAGE, corners, crossing, runs, rows, stress, code, source, problems,
               cpu_seconds, wall_seconds, date, views, stress_views, gate_views, cells)
    log(f"crossing: wrote {PAGE}, {cpu_seconds / 60:.1f} CPU minutes in {wall_seconds / 60:.1f} minutes")

    # report the misses and failures
    missed = [f"{run.bench} at {run.corner}: {name}" for run in runs.values()
              for name, (status, _) in run.rows.items() if status == "missed"]
    for line in missed:
        log(f"crossing: row missed, {line}")
    for line in problems:
        log(f"crossing: {line}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
