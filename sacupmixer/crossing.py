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
PROJECT = Path("signoff/sacupmixer.toml")
WORK = Path("build/crossing")
PAGE = Path("doc/crossing.md")
COMMAND = "make crossing"
PARALLEL_RUNS = 2

BENCHES = ("power", "startup", "conversion", "model", "stress")
TITLES = {"power": "Power", "startup": "Start-up", "conversion": "Conversion", "model": "Model",
          "stress": "Device voltages"}

# Figures shown beside the ones that the specification's rows use
SHOWN = {
    "power": ["power_mw", "quad_on_ma", "cs_low_mv", "replica_rs_mv", "en_low_ua"],
    "startup": ["settle_fast_ns", "settle_slow_ns", "settle_ns"],
    "conversion": ["trim_code", "f_code0_ghz", "f_code4_ghz", "f_code7_ghz", "cg_10m_db", "cg_40m_db", "flatness_db"],
    "model": ["trim_code", "gm_on_ms", "overlap_pct", "nf_1m_db", "nf_ssb_db"],
    "stress": ["trim_code", "tone_v", "swing_max_v", "other_max_v", "junction_forward_v"],
}

# Device-voltage bench
STRESS_BENCH = "stress"
STRESS_CLASSES = ("swing", "other", "junction")

# The SkyWater SKY130 PDK documentation (Device Details, the pages of the 1.8V NMOS FET, the
# 1.8V low-VT NMOS FET and the 1.8V PMOS FET) gives 0 to 1.95 V of V_DS and V_GS as the range
# where the models are valid. The kit under PDK_ROOT carries no voltage table of its own.
RATING_V = 1.95
RATING_SOURCE = (
    "the SkyWater SKY130 PDK documentation, Device Details, in the pages of the 1.8V NMOS FET, "
    "the 1.8V low-VT NMOS FET and the 1.8V PMOS FET, under Operating Voltages where SPICE models are valid"
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"^([a-z_]\w*)=({NUMBER}|none|\S+)$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
VIEW_LINE = re.compile(r"^Not a sign-off\. (.*?); runs in ")
DEVICE_LINE = re.compile(rf"^stress (swing|other|junction): ({NUMBER}) V "
                         r"(drain-source|gate-drain|gate-source|forward) on (\S+) (\S+) (\S+) (d=\S+ g=\S+ s=\S+)$")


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
    devices: dict = field(default_factory=dict)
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


def stress_rows(settings):
    """Return {figure: row} of the project's own device-voltage rows, each with a max."""
    rows = {row["figure"].split(".", 1)[1]: row for row in settings.get("spec", [])
            if row.get("figure", "").startswith(STRESS_BENCH + ".")}
    for figure in ("swing_max_v", "other_max_v"):
        if "max" not in rows.get(figure, {}):
            raise ValueError(f"no row with a max on {STRESS_BENCH}.{figure}")
    return rows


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


def read_stress_log(path):
    """Return {class: [device]} of the worst-device lines in a stress bench log."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    found = {kind: [] for kind in STRESS_CLASSES}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not re.match(r"^stress (swing|other|junction):", line):
            continue
        match = DEVICE_LINE.match(line)
        if not match or (match[1] == "junction") != (match[3] == "forward"):
            raise ValueError(f"{path}:{number}: unparsed device line {line!r}")
        kind, volts, pair, name, model, size, nets = match.groups()
        found[kind].append({"volts": float(volts), "pair": pair, "name": name.removeprefix("xdut."),
                            "model": model, "size": size, "nets": nets, "text": line.split(": ", 1)[1]})
    absent = [kind for kind, devices in found.items() if not devices]
    if absent:
        raise ValueError(f"{path}: no 'stress {absent[0]}:' line")
    return found


def worst_device(devices):
    """Return the device with the largest voltage."""
    if not devices:
        raise ValueError("no device")
    return max(devices, key=lambda device: device["volts"])


def row_value(values, row, corner):
    entries = [entry for entry in values.get(row, []) if entry[0] == corner]
    if len(entries) != 1:
        raise ValueError(f"values.csv holds {len(entries)} figures of row {row} at {corner}, not one")
    return entries[0][1]


# Runs

def output_folder(corner, bench):
    return WORK / corner / bench


def signoff_sim(bench, corner):
    """Run one bench at one corner, and return the stdout of signoff sim, or raise."""
    folder = output_folder(corner, bench)
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    (ROOT / WORK / corner).mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    log(f"crossing: {bench} at {corner} started")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / WORK / corner / f"{bench}.log").write_text(
        " ".join(command) + "\n\n" + result.stdout + "\n" + result.stderr)
    log(f"crossing: {bench} at {corner} ended after {time.monotonic() - started:.0f} s, exit {result.returncode}")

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


def run_bench(bench, corner, rows):
    try:
        stdout = signoff_sim(bench, corner)
    except (RuntimeError, OSError) as error:
        return [Run(bench, corner, problems=[f"did not run: {error}"])]
    return collect(bench, corner, stdout, rows, ROOT / output_folder(corner, bench) / "spec" / "values.csv")


def run_stress(bench, corner, rows):
    """Run the device-voltage bench, and read its worst devices from the bench's own log."""
    runs = run_bench(bench, corner, rows)
    if runs[0].figures:
        path = ROOT / output_folder(corner, bench) / "spec" / bench / corner / "command.log"
        try:
            runs[0].devices = read_stress_log(path)
        except ValueError as error:
            runs[0].problems.append(str(error))
    return runs


def brief_detail(detail):
    """Return signoff's reason for a row without its count of runs and its list of printed names."""
    detail = re.sub(r"^\d+ of \d+ runs gave no value: at [^,]+, ", "", detail)
    return detail.split(" (only:")[0]


# Page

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


def stress_notes(runs, names, limits):
    """Return the device-voltage section's notes and its table of the worst devices."""
    swing, other = limits["swing_max_v"], limits["other_max_v"]
    where = ", ".join(swing.get("corners", [])) or "the locked corners"
    lines = [
        "The bench runs the conversion bench's 10 MHz tone, differential from 25 ohm a leg, at the trim code of its "
        "own search at each corner, and probes every MOS of the netlists. `swing_max_v` is the largest "
        "drain-source, gate-drain or gate-source voltage of any MOS whose drain or source carries the output "
        "swing, `other_max_v` the same for every other MOS, and `junction_forward_v` the most forward bias of "
        "any drain or source junction.",
        "",
        f"The project's own rows hold these figures to {swing['max']:g} V ({swing['name']}) and {other['max']:g} V "
        f"({other['name']}) at {where} only. signoff does not judge "
        "them here, so the figures show where the crossings stand against them. For comparison, the kit's "
        f"rating for its 1.8 V devices is {RATING_V:g} V, taken from {RATING_SOURCE}.",
        "",
        "| Corner | Worst swing-carrying MOS | Worst other MOS | Most forward junction |",
        "|---|---|---|---|",
    ]
    for corner in names:
        run = runs.get((STRESS_BENCH, corner))
        if run is None:
            continue
        cells = [worst_device(run.devices[kind])["text"] if run.devices.get(kind) else "not printed"
                 for kind in STRESS_CLASSES]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "Each bench log lists the worst device of every model and size under "
              f"`{WORK}/CORNER/{STRESS_BENCH}/spec/{STRESS_BENCH}/CORNER/command.log`.", ""]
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


def write_page(path, corners, crossing, runs, rows, limits, problems, cpu_seconds, wall_seconds, date, views, cells):
    source_words = view_text(views, cells)
    lines = [
        "# Crossing corners",
        "",
        f"This page is generated. `{COMMAND}` (`python -m sacupmixer.crossing`) wrote it from the run of {date}, "
        "and rewrites it on every run, so do not edit it by hand.",
        "",
        "The four locked corners hold the specification's rows at the typical point and at three extremes of "
        "supply (1.62 to 1.98 V), temperature (-40 to 85 C) and process. The crossing runs put the shortest "
        "bench of each block and the device-voltage bench at the crossings of those ranges that the locked "
        "corners leave out, and set the resistors and capacitors against the transistors, which moves the trim "
        "range and the bias current. "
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
        if bench == STRESS_BENCH:
            lines += stress_notes(runs, crossing, limits)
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

    # read the corners, the specification's rows and the project's device-voltage rows
    try:
        settings = read_toml(ROOT / CONFIG)
        limits = read_toml(ROOT / LIMITS)
        stress_limits = stress_rows(read_toml(ROOT / PROJECT))
        crossing = list(corners_of(settings))
        cells = settings["library"]["cells"] + [entry["name"] for entry in settings.get("cell", [])]
        corners = corners_of(limits) | corners_of(settings)
        rows = limits.get("spec", [])
        if not crossing:
            raise ValueError(f"{CONFIG} holds no crossing corner")
    except (ValueError, KeyError) as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1
    log(f"crossing: {len(crossing)} corners, {len(BENCHES)} benches")

    # start the two longest benches first
    order = sorted(BENCHES, key=lambda bench: bench not in ("model", STRESS_BENCH))
    jobs = [(bench, corner) for bench in order for corner in crossing]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {job: pool.submit(run_stress if job[0] == STRESS_BENCH else run_bench, *job, rows) for job in jobs}
        runs = {job: future.result()[0] for job, future in futures.items()}

    # gather what failed
    problems = []
    for run in runs.values():
        problems += [f"{run.bench} at {run.corner}: {problem}" for problem in run.problems]
        absent = "not in signoff's summary, which was cut" if run.cut else "not printed"
        problems += [f"{run.bench} at {run.corner}: {name} {absent}" for name in SHOWN[run.bench] if name not in run.figures]
        problems += [f"{run.bench} at {run.corner}: row {name} not measured, " + brief_detail(detail)
                     for name, (status, detail) in run.rows.items() if status == "not measured"]

    # write the page
    views = {run.view for run in runs.values() if run.view}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = usage.ru_utime + usage.ru_stime
    wall_seconds = time.monotonic() - started
    write_page(ROOT / PAGE, corners, crossing, runs, rows, stress_limits, problems, cpu_seconds, wall_seconds, date,
               views, cells)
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
