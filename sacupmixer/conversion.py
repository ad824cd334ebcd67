# Conversion bench

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sacupmixer import sideband
from sacupmixer.spice import run

ROOT = Path(__file__).resolve().parents[1]
F_LO = 2.44e9
F_TRIM = 2.45e9
TRIM_VDD = 1.8
TRIM_TEMP = 27
SWEEP_START = 1.5e9
SWEEP_STOP = 3.5e9
SWEEP_POINTS = 201
# The tone's window opens 10 ns after the start: in the 10 and 40 MHz records of the signoff run of 2026-12-26
# (conversion, model and low benches, four corners) the gain read from 10 ns was within 0.001 dB of that
# read from 20 ns
SETTLE = 10e-9
TONES = {"10m": (10e6, 100e-9), "40m": (40e6, 25e-9)}
TONE_COLUMNS = ["v(out_p)", "v(out_n)", "v(bb_p)", "v(bb_n)"]
TONE_PEAK = 0.1
# Benches that take one tone cycle as two half cycles side by side run the second with its tone inverted
HALVES = {"first": 1, "second": -1}
# 5 ps steps gave the gain of 2 ps steps within 0.01 dB on the extracted core, in half the time, 10 ps gave
# that of 5 ps at tt_1v80_27C within 0.005 dB (flatness within 0.001 dB), in half again, and 20 ps gives that
# of 10 ps there within 0.04 dB at 10 MHz and 0.06 dB at 40 MHz (flatness within 0.03 dB), in half again
MAX_STEP = 20e-12


def log(message):
    print(message, file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff: %s unset" % ", ".join(missing))
    return {name: os.environ[name] for name in names}


def trim_header(header_text):
    """Return the corner's header moved to 1.8 V and 27 C, keeping its process, res and cap."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+\s*$", ".temp %g" % TRIM_TEMP, header_text)
    text, vdds = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", ".param vdd=%g" % TRIM_VDD, text)
    if temps != 1 or vdds != 1:
        raise RuntimeError("header has %d .temp and %d vdd lines, expected one of each" % (temps, vdds))
    return text


def cell_includes(header, netlist, load=True):
    """Model, cell and top-level includes; the core's schematic only while the netlist lacks one."""
    lines = [".include %s" % header, ".include %s" % netlist]
    if not re.search(r"^\s*\.subckt\s+core\s", Path(netlist).read_text(errors="replace"), re.I | re.M):
        lines.append(".include %s" % (ROOT / "cells" / "core.spice"))
    lines.append(".include %s" % (ROOT / "cells" / "sacupmixer.spice"))
    if load:
        lines.append(".include %s" % (ROOT / "benches" / "pa_load.spice"))
    return lines


def fixture(header, netlist):
    """Return the mixer in the benches' fixture, with its sources, loads and trim pins."""
    return "\n".join(cell_includes(header, netlist) + [".include %s" % (ROOT / "benches" / "fixture.spice")])


def current_mode(low):
    """The control line that raises lp for the low-current mode, or none for the normal mode."""
    return ["alterparam low=1"] if low else []


def search_deck(header, netlist, low=False):
    # The operating point holds the LO pulses at their first levels, lo_p low and lo_n high,
    # and the baseband sources at 0 V behind their 25 ohm, so each code is swept with pair A on.
    lines = [
        "* sacupmixer tank trim search" + (", lp high" if low else ""),
        fixture(header, netlist),
        "IAC out_n out_p DC 0 AC 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ] + current_mode(low)
    for code in range(8):
        lines += [
            "alterparam trim_code=%d" % code,
            "reset",
            "ac lin %d %g %g" % (SWEEP_POINTS, SWEEP_START, SWEEP_STOP),
            "let z = mag(v(out_p)-v(out_n))",
            "wrdata code%d.txt z" % code,
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tone_deck(header, netlist, code, f_bb, stop, low=False, peak=TONE_PEAK):
    return "\n".join([
        "* sacupmixer conversion at %g MHz" % (f_bb / 1e6) + (", lp high" if low else ""),
        fixture(header, netlist),
        "",
        ".save v(out_p) v(out_n) v(bb_p) v(bb_n)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "* Every digit of time: at nine, a record of a microsecond or more can repeat a time where",
        "* ngspice cuts its step at an edge, and the reader refuses it",
        "set numdgt=16",
        "",
        "* Baseband, %g V peak differential from 25 ohm a leg (negative: started inverted)" % abs(peak),
        "alterparam trim_code=%d" % code,
        "alterparam tone=%g" % peak,
        "alterparam f_bb=%g" % f_bb,
    ] + current_mode(low) + [
        "reset",
        "tran %g %g 0 %g" % (MAX_STEP, stop, MAX_STEP),
        "wrdata tone.txt v(out_p) v(out_n) v(bb_p) v(bb_n)",
        ".endc",
        ".end",
        "",
    ])


def read_sweep(path):
    frequency, columns = sideband.read_wrdata(path, ["z"])
    return frequency, columns["z"]


def peak_frequency(frequency, magnitude):
    """Return the resonance by a parabola through the largest point and its neighbours."""
    index = int(np.argmax(magnitude))
    if index == 0 or index == len(magnitude) - 1:
        raise RuntimeError("tank peak at the sweep's edge (%.3g Hz)" % frequency[index])
    y0, y1, y2 = np.log(magnitude[index - 1:index + 2])
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    step = frequency[index + 1] - frequency[index]
    return frequency[index] + shift * step


def response_at(frequency, magnitude, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise RuntimeError("%.4g Hz is outside the sweep" % target)
    return float(np.interp(target, frequency, magnitude))


def choose_code(responses):
    """Return the code with the largest tank response at the trim frequency."""
    index, _ = sideband.worst(responses, "max")
    return index


def trim_search(folder, header, netlist, low=False):
    """Sweep every code at 1.8 V and 27 C; return the chosen code, each response and each sweep."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    trimmed = folder / "header.spice"
    trimmed.write_text(trim_header(Path(header).read_text()))
    run(search_deck(trimmed, netlist, low), folder, name="search")
    sweeps = [read_sweep(folder / ("code%d.txt" % code)) for code in range(8)]
    responses = [response_at(frequency, magnitude, F_TRIM) for frequency, magnitude in sweeps]
    return choose_code(responses), responses, sweeps


def tone_gain(folder, header, netlist, code, f_bb, window, low=False):
    """Run one baseband tone at a code and return its conversion gain to the upper sideband in dB."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run(tone_deck(header, netlist, code, f_bb, SETTLE + window, low), folder, name="tone")
    time, columns = sideband.read_wrdata(folder / "tone.txt", TONE_COLUMNS)
    return sideband.conversion_gain_db(time, *(columns[name] for name in TONE_COLUMNS), F_LO, f_bb, SETTLE, window)


def half_window(f_bb, window):
    """Half of one tone cycle, which must hold a whole number of LO cycles for two halves to join as one."""
    half = window / 2
    lo_cycles = F_LO * half
    if abs(lo_cycles - round(lo_cycles)) > 1e-6 * lo_cycles:
        raise ValueError("half a cycle of %g Hz holds %.6f LO cycles, not a whole number" % (f_bb, lo_cycles))
    return half


def half_cycle_gain(folder, header, netlist, code, f_bb, window, low=False):
    """The gain of one whole tone cycle, run as two half cycles side by side.

    The second run's tone starts inverted, so at each time it stands half a tone cycle on from the first.
    Half a cycle holds a whole number of LO cycles, so the second record, moved half a cycle later,
    continues the first, and the two make one record of the whole cycle, read from SETTLE as tone_gain
    reads its own. On the extracted core the halves read 0.006 dB below one record at tt_1v80_27C
    (10.480 against 10.486 dB) and with lp high at ff_1v98_n40C (11.241 against 11.247 dB), in a little
    more than half the time a run.
    """
    half = half_window(f_bb, window)
    folder = Path(folder)

    def one_half(name, peak):
        part = folder / name
        part.mkdir(parents=True, exist_ok=True)
        run(tone_deck(header, netlist, code, f_bb, SETTLE + half, low, peak), part, name="tone")
        return sideband.read_wrdata(part / "tone.txt", TONE_COLUMNS)

    with ThreadPoolExecutor(max_workers=len(HALVES)) as pool:
        halves = [pool.submit(one_half, name, sign * TONE_PEAK) for name, sign in HALVES.items()]
        (time_a, first), (time_b, second) = (half_run.result() for half_run in halves)
    keep_a, keep_b = time_a <= SETTLE + half, time_b > SETTLE
    time = np.concatenate([time_a[keep_a], time_b[keep_b] + half])
    joined = {name: np.concatenate([first[name][keep_a], second[name][keep_b]]) for name in TONE_COLUMNS}
    return sideband.conversion_gain_db(time, *(joined[name] for name in TONE_COLUMNS), F_LO, f_bb, SETTLE, window)


def main():
    env = environment()
    work = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"])
    netlist = Path(env["SIGNOFF_NETLIST"])

    # Search the trim at 1.8 V and 27 C
    log("conversion: trim search at %g V, %g C" % (TRIM_VDD, TRIM_TEMP))
    code, responses, sweeps = trim_search(work / "trim", header, netlist)
    resonance = [peak_frequency(frequency, magnitude) for frequency, magnitude in sweeps]
    for index, (response, peak) in enumerate(zip(responses, resonance)):
        log("conversion: code %d, %.0f ohm at 2.45 GHz, peak at %.3f GHz" % (index, response, peak / 1e9))

    # Convert each tone at the corner
    gains = {}
    for name, (f_bb, window) in TONES.items():
        log("conversion: %g MHz tone, code %d" % (f_bb / 1e6, code))
        gains[name] = tone_gain(work / ("tone_" + name), header, netlist, code, f_bb, window)

    print("trim_code = %d" % code)
    print("f_code0_ghz = %.4f" % (resonance[0] / 1e9))
    print("f_code4_ghz = %.4f" % (resonance[4] / 1e9))
    print("f_code7_ghz = %.4f" % (resonance[7] / 1e9))
    print("cg_10m_db = %.3f" % gains["10m"])
    print("cg_40m_db = %.3f" % gains["40m"])
    print("flatness_db = %.3f" % abs(gains["40m"] - gains["10m"]))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print("conversion: %s" % error, file=sys.stderr)
        sys.exit(1)

