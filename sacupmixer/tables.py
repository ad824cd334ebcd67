# Device tables

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from sacupmixer import kit, sideband, spice

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"

# Process, supply and temperature of each locked corner
CORNERS = {name: (corner.process, corner.vdd, corner.temp) for name, corner in kit.corners().items()}
# Table key, kit model, instance prefix and swept lengths of each device
DEVICES = {
    "nfet": ("nfet_01v8", "xn", (0.15, 0.25, 0.35, 0.5)),
    "pfet": ("pfet_01v8", "xp", (0.15, 0.25, 0.35, 0.5)),
    "nfet_lvt": ("nfet_01v8_lvt", "xv", (0.35, 0.5, 0.6, 0.75)),
}
TABLE_WIDTH = 10.0
GATE_STEP = 0.01
DIFFUSION = 0.29

INVERTER_N = 0.42
INVERTER_P = 0.84
INVERTER_L = 0.15
FANOUT = 4
EDGE = 20e-12

DEVICE_COLUMNS = (
    "w_um", "l_um", "vgs_v", "vds_v", "id_a", "gm_s", "gds_s", "gm_id_per_v",
    "vth_v", "cgg_f", "cgg_total_f", "cbd_f", "ft_hz",
)
INVERTER_COLUMNS = ("vdd_v", "temp_c", "edge_s", "fanout", "rise_delay_s", "fall_delay_s")
OPERATING_POINT = ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo", "capbd")


def junction(width, fingers):
    # Drains take the inner shared diffusions, sources the rest including both ends.
    if width <= 0:
        raise ValueError(f"width {width} must be positive")
    if fingers != 1 and (fingers < 2 or fingers % 2):
        raise ValueError(f"{fingers} fingers: must be 1 or even")
    finger = width / fingers
    area = finger * DIFFUSION
    perimeter = 2 * (finger + DIFFUSION)
    drains = 1 if fingers == 1 else fingers // 2
    sources = 1 if fingers == 1 else fingers // 2 + 1
    return {
        "ad": drains * area,
        "as": sources * area,
        "pd": drains * perimeter,
        "ps": sources * perimeter,
    }


def instance(name, drain, gate, source, bulk, device, width, length, fingers=1):
    geometry = junction(width, fingers)
    return (
        f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{DEVICES[device][0]} "
        f"w={width:g} l={length:g} nf={fingers} "
        + " ".join(f"{key}={value:.6g}" for key, value in geometry.items())
    )


def vector(path, device, quantity):
    return f"@m.{path}.msky130_fd_pr__{DEVICES[device][0]}[{quantity}]"


def device_vectors(device):
    _, prefix, lengths = DEVICES[device]
    return [
        vector(f"{prefix}{index}", device, quantity)
        for index in range(len(lengths))
        for quantity in OPERATING_POINT
    ]


def swept_bank(drain, gate, source, device):
    """One table-width device of each swept length, sharing drain, gate and source."""
    _, prefix, lengths = DEVICES[device]
    return [
        instance(f"{prefix}{index}", drain, gate, source, source, device, TABLE_WIDTH, length)
        for index, length in enumerate(lengths)
    ]


def corner_deck(corner):
    process, vdd, temp = CORNERS[corner]
    half = vdd / 2
    low = 100e-12
    high = low + EDGE + 500e-12
    lines = [
        f"* Device tables, {corner}",
        f".lib {spice.library()} {process}",
        f".temp {temp}",
        "",
        "* NMOS, gate swept with Vds = vdd/2",
        f"VDN dn 0 {half:g}",
        "VGN gn 0 0",
    ]
    lines += swept_bank("dn", "gn", "0", "nfet")
    lines += swept_bank("dn", "gn", "0", "nfet_lvt")
    lines += [
        "",
        "* pfet, source and bulk at vdd",
        f"VSP sp 0 {vdd:g}",
        f"VDP dp 0 {half:g}",
        f"VGP gp 0 {vdd:g}",
    ]
    lines += swept_bank("dp", "gp", "sp", "pfet")
    lines += [
        "",
        "* Minimum inverter into fan-out 4",
        f"VDDI vddi 0 {vdd:g}",
        f"VIN in 0 pwl(0 0 {low:g} 0 {low + EDGE:g} {vdd:g} {high:g} {vdd:g} {high + EDGE:g} 0)",
        instance("XIN", "out", "in", "0", "0", "nfet", INVERTER_N, INVERTER_L),
        instance("XIP", "out", "in", "vddi", "vddi", "pfet", INVERTER_P, INVERTER_L),
    ]
    for index in range(FANOUT):
        lines += [
            instance(f"XL{index}N", f"load{index}", "out", "0", "0", "nfet", INVERTER_N, INVERTER_L),
            instance(f"XL{index}P", f"load{index}", "out", "vddi", "vddi", "pfet", INVERTER_P, INVERTER_L),
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* inverter delays",
        "save v(in) v(out)",
        f"tran 0.2p {high + EDGE + 500e-12:g}",
        f"meas tran fall_delay trig v(in) val={half:g} rise=1 targ v(out) val={half:g} fall=1",
        f"meas tran rise_delay trig v(in) val={half:g} fall=1 targ v(out) val={half:g} rise=1",
        'echo "$&rise_delay $&fall_delay" > inverter.txt',
        "",
        "* device sweeps",
        "save " + " ".join(vector for device in DEVICES for vector in device_vectors(device)),
        f"dc VGN 0 {vdd + GATE_STEP / 2:g} {GATE_STEP:g}",
        "wrdata nfet.txt " + " ".join(device_vectors("nfet")),
        "wrdata nfet_lvt.txt " + " ".join(device_vectors("nfet_lvt")),
        f"dc VGP 0 {vdd + GATE_STEP / 2:g} {GATE_STEP:g}",
        "wrdata pfet.txt " + " ".join(device_vectors("pfet")),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_rows(sweep, columns, device, vdd):
    _, prefix, lengths = DEVICES[device]
    # pfet rows hold magnitudes, so every table reads the same way
    gate = vdd - sweep if device == "pfet" else sweep
    order = np.argsort(gate)
    rows = []
    for index, length in enumerate(lengths):
        values = {
            quantity: np.abs(columns[vector(f"{prefix}{index}", device, quantity)][order])
            for quantity in OPERATING_POINT
        }
        # ngspice's BSIM4 cgg leaves out the overlap capacitances, so they are added for fT
        total = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        for point, vgs in enumerate(np.clip(gate[order], 0.0, None)):
            current = values["id"][point]
            rows.append([
                TABLE_WIDTH, length, vgs, vdd / 2, current, values["gm"][point], values["gds"][point],
                values["gm"][point] / current if current > 0 else 0.0, values["vth"][point],
                values["cgg"][point], total[point], values["capbd"][point],
                values["gm"][point] / (2 * math.pi * total[point]),
            ])
    return rows


def write_csv(path, columns, rows):
    temporary = path.with_suffix(".tmp")
    with temporary.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.8g}" for value in row])
    temporary.replace(path)


def build_corner(corner, tables=TABLES):
    process, vdd, temp = CORNERS[corner]
    folder = Path(tables) / corner
    simulation = spice.run(corner_deck(corner), folder / "sim", name="tables")

    # device tables
    for device in DEVICES:
        sweep, columns = sideband.read_wrdata(simulation / f"{device}.txt", device_vectors(device))
        if len(sweep) < round(vdd / GATE_STEP):
            raise RuntimeError(f"{corner} {device}: sweep has only {len(sweep)} points")
        write_csv(folder / f"{device}.csv", DEVICE_COLUMNS, device_rows(sweep, columns, device, vdd))

    # inverter table
    fields = (simulation / "inverter.txt").read_text().split() if (simulation / "inverter.txt").is_file() else []
    try:
        rise, fall = (float(field) for field in fields)
    except ValueError:
        raise RuntimeError(f"{corner}: inverter delays not measured ({' '.join(fields)!r})") from None
    if not (0 < rise < 1e-9 and 0 < fall < 1e-9):
        raise RuntimeError(f"{corner}: inverter delays out of range, rise {rise:g} s, fall {fall:g} s")
    write_csv(folder / "inverter.csv", INVERTER_COLUMNS, [[vdd, temp, EDGE, FANOUT, rise, fall]])
    return rise, fall


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such table, run make tables")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != tuple(columns):
        raise ValueError(f"{path}: header is not {','.join(columns)}")
    if len(rows) < 2:
        raise ValueError(f"{path}: no data rows")
    data = np.empty((len(rows) - 1, len(columns)))
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(columns)}")
        try:
            data[number - 2] = [float(field) for field in row]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {','.join(row)}") from None
        if not np.all(np.isfinite(data[number - 2])):
            raise ValueError(f"{path}:{number}: NaN or infinite value")
    return {name: data[:, index] for index, name in enumerate(columns)}


def read_device(path, lengths):
    table = read_csv(path, DEVICE_COLUMNS)
    curves = {}
    for length in lengths:
        select = np.isclose(table["l_um"], length)
        curve = {name: values[select] for name, values in table.items()}
        if len(curve["vgs_v"]) < 10 or np.any(np.diff(curve["vgs_v"]) <= 0):
            raise ValueError(f"{path}: L = {length} um curve missing, short or not sorted by Vgs")
        curves[length] = curve
    return curves


def read_inverter(path):
    table = read_csv(path, INVERTER_COLUMNS)
    if len(table["vdd_v"]) != 1:
        raise ValueError(f"{path}: expected one row")
    return {name: float(values[0]) for name, values in table.items()}


def read_corner(corner, tables=TABLES):
    folder = Path(tables) / corner
    tables = {device: read_device(folder / f"{device}.csv", lengths) for device, (_, _, lengths) in DEVICES.items()}
    tables["inverter"] = read_inverter(folder / "inverter.csv")
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice device and inverter-delay tables for each corner.")
    parser.add_argument("--tables", type=Path, default=TABLES, help="output folder")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="one corner (repeatable)")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(CORNERS)

    # two corners at a time, one ngspice process each
    failures = 0
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {pool.submit(build_corner, corner, arguments.tables): corner for corner in corners}
        for job in as_completed(jobs):
            corner = jobs[job]
            try:
                rise, fall = job.result()
            except (RuntimeError, ValueError) as error:
                failures += 1
                print(f"{corner}: FAILED: {error}", flush=True)
                continue
            print(
                f"{corner}: tables written to {arguments.tables / corner}, "
                f"FO4 rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps",
                flush=True,
            )
    if failures:
        print(f"{failures} of {len(corners)} corners failed", flush=True)
        return 1
    print(f"{len(corners)} corners done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
