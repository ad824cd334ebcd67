# Sideband measurement

import argparse
import math
import sys
from pathlib import Path

import numpy as np

POINTS_PER_PERIOD = 64
MINIMUM_POINTS = 4096
CYCLE_TOLERANCE = 1e-6
FEEDTHROUGH_CYCLES = 50


def read_wrdata(path, names):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # split header and rows
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = [name.lower() for name in lines[0][1]]
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")

    # find requested columns
    columns = {}
    for name in names:
        index = _column_index(header, name)
        if index is None:
            raise ValueError(f"{path}: no column {name!r} in header {' '.join(lines[0][1])}")
        columns[name] = index

    # parse numbers
    data = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not np.all(np.isfinite(data[row])):
            raise ValueError(f"{path}:{number}: NaN or infinite value")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise ValueError(f"{path}:{number}: time is not strictly increasing")
    return time, {name: data[:, index].copy() for name, index in columns.items()}


def _column_index(header, name):
    name = name.lower()
    bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
    for candidate in (name, bare, f"v({bare})"):
        if candidate in header:
            return header.index(candidate)
    return None


def tone_amplitude(time, values, frequency, start, duration):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    _check_record(time, values)
    if not frequency > 0 or not duration > 0:
        raise ValueError(f"frequency {frequency} and duration {duration} must be positive")
    _check_whole_cycles(frequency, duration)

    # window inside the record
    stop = start + duration
    slack = 1e-9 * duration
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(
            f"window {start:.6g} s to {stop:.6g} s is outside the record "
            f"{time[0]:.6g} s to {time[-1]:.6g} s"
        )

    # resample onto a uniform grid
    # Linear interpolation loses about (pi f h)^2 / 3 of the amplitude for a simulator step h,
    # so the transient's maximum step must stay well below a period of the tone.
    cycles = frequency * duration
    count = max(MINIMUM_POINTS, math.ceil(POINTS_PER_PERIOD * cycles))
    grid = start + duration * np.arange(count) / count
    samples = np.interp(grid, time, values)

    # single-bin DFT
    phase = 2 * np.pi * frequency * (grid - start)
    return float(2 * abs(np.dot(samples, np.exp(-1j * phase))) / count)


def sideband_amplitude(time, out_p, out_n, f_lo, f_bb, start, duration, side="upper"):
    frequency = _sideband_frequency(f_lo, f_bb, side)
    _check_whole_cycles(f_lo, duration)
    _check_whole_cycles(f_bb, duration)
    difference = np.asarray(out_p, dtype=float) - np.asarray(out_n, dtype=float)
    return tone_amplitude(time, difference, frequency, start, duration)


def conversion_gain_db(time, out_p, out_n, bb_p, bb_n, f_lo, f_bb, start, duration, side="upper"):
    output = sideband_amplitude(time, out_p, out_n, f_lo, f_bb, start, duration, side)
    difference = np.asarray(bb_p, dtype=float) - np.asarray(bb_n, dtype=float)
    source = tone_amplitude(time, difference, f_bb, start, duration)
    if not source > 0 or not output > 0:
        raise ValueError(f"zero amplitude: sideband {output:.6g} V, input {source:.6g} V")
    return 20 * math.log10(output / source)


def feedthrough_dbc(time, out_p, out_n, f_lo, start, sideband_reference):
    if not f_lo > 0:
        raise ValueError(f"LO frequency {f_lo} must be positive")
    if not (sideband_reference > 0 and math.isfinite(sideband_reference)):
        raise ValueError(f"sideband reference {sideband_reference} must be a positive number")
    difference = np.asarray(out_p, dtype=float) - np.asarray(out_n, dtype=float)
    leakage = tone_amplitude(time, difference, f_lo, start, FEEDTHROUGH_CYCLES / f_lo)
    if not leakage > 0:
        raise ValueError("zero LO amplitude")
    return 20 * math.log10(leakage / sideband_reference)


def worst(values, kind):
    if kind not in ("max", "min"):
        raise ValueError(f"unknown kind {kind!r}, expected 'max' or 'min'")
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if np.any(np.isnan(values)):
        raise ValueError(f"NaN at index {int(np.argmax(np.isnan(values)))}")
    index = int(np.argmax(values) if kind == "max" else np.argmin(values))
    return index, float(values[index])


def _check_record(time, values):
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(f"time has shape {time.shape}, values {values.shape}")
    if time.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")


def _check_whole_cycles(frequency, duration):
    cycles = frequency * duration
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > CYCLE_TOLERANCE * cycles:
        raise ValueError(f"window of {duration:.6g} s holds {cycles:.6f} cycles of {frequency:.6g} Hz")


def _sideband_frequency(f_lo, f_bb, side):
    if not f_lo > 0 or not f_bb > 0:
        raise ValueError(f"LO {f_lo} and baseband {f_bb} frequencies must be positive")
    if side == "upper":
        return f_lo + f_bb
    if side == "lower":
        if f_bb >= f_lo:
            raise ValueError(f"baseband {f_bb} Hz is not below LO {f_lo} Hz")
        return f_lo - f_bb
    raise ValueError(f"unknown side {side!r}, expected 'upper' or 'lower'")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sacupmixer.sideband",
        description="Conversion gain from an ngspice wrdata file.",
    )
    parser.add_argument("file", type=Path)
    parser.add_argument("--lo", type=float, required=True, help="LO frequency in Hz")
    parser.add_argument("--bb", type=float, required=True, help="baseband frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--window", type=float, required=True, help="window length in s")
    parser.add_argument("--side", choices=("upper", "lower"), default="upper")
    arguments = parser.parse_args(argv)

    try:
        # read the waveforms
        print(f"reading {arguments.file}", file=sys.stderr)
        time, columns = read_wrdata(arguments.file, ["out_p", "out_n", "bb_p", "bb_n"])
        print(f"{time.size} rows, {time[0]:.6g} s to {time[-1]:.6g} s", file=sys.stderr)

        # measure the sideband and the gain
        print(
            f"{arguments.side} sideband of {arguments.lo:.6g} Hz and {arguments.bb:.6g} Hz "
            f"over {arguments.window:.6g} s from {arguments.start:.6g} s",
            file=sys.stderr,
        )
        sideband = sideband_amplitude(
            time, columns["out_p"], columns["out_n"], arguments.lo, arguments.bb,
            arguments.start, arguments.window, arguments.side,
        )
        gain = conversion_gain_db(
            time, columns["out_p"], columns["out_n"], columns["bb_p"], columns["bb_n"],
            arguments.lo, arguments.bb, arguments.start, arguments.window, arguments.side,
        )
    except (ValueError, OSError) as error:
        print(f"sideband: {error}", file=sys.stderr)
        return 1

    print(f"sideband_v = {sideband:.6g}")
    print(f"cg_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
