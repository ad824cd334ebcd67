# Low-current mode bench

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sacupmixer import conversion, model, sideband
from sacupmixer.spice import run

F_LO = conversion.F_LO
TONE = "10m"
# The power bench's window: 20 LO cycles from 10 ns, after the source rails have settled
POWER_START = 10e-9
POWER_CYCLES = 20
POWER_STOP = 20e-9
POWER_STEP = 5e-12


def log(message):
    print("low: %s" % message, file=sys.stderr, flush=True)


def power_deck(header, netlist):
    return "\n".join([
        "* sacupmixer supply power, lp high",
        conversion.fixture(header, netlist),
        "",
        "* Supply power in mW",
        "BPOWER power 0 V={-i(VDD)*vdd*1e3}",
        "",
        ".save v(power) i(VDD) i(l.xdut.xl.l1)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=16",
        *conversion.current_mode(True),
        "reset",
        "",
        "* Operating point with pair A held on by the LO's first level",
        "* The coil's out_p half carries M1's drain current alone while pair A is on.",
        "op",
        "let quad_on_ma = abs(i(l.xdut.xl.l1))*1e3",
        'echo "$&quad_on_ma" > quad.txt',
        "",
        "* LO running with the baseband at bias",
        "tran %g %g 0 %g" % (POWER_STEP, POWER_STOP, POWER_STEP),
        "wrdata power.txt v(power)",
        ".endc",
        ".end",
        "",
    ])


def read_quad(path):
    """Return the quad's on-current in mA, the one number that the power deck writes."""
    path = Path(path)
    if not path.is_file():
        raise ValueError("%s: no such file" % path)
    fields = path.read_text().split()
    try:
        (value,) = (float(field) for field in fields)
    except ValueError:
        raise ValueError("%s: expected one number, found %r" % (path, " ".join(fields))) from None
    if not np.isfinite(value) or not value > 0:
        raise ValueError("%s: on-current %g mA is not a positive number" % (path, value))
    return value


def window_average(time, values, start, cycles, frequency):
    """Return the mean of a record over whole cycles from start, by the trapezoid rule on its own time points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise ValueError("the record needs one time column and values of the same length")
    if not cycles > 0 or not frequency > 0:
        raise ValueError("%s cycles at %s Hz: both must be positive" % (cycles, frequency))
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise ValueError("window %.4g to %.4g s is outside the record, %.4g to %.4g s" % (start, stop, time[0], time[-1]))

    # take the record's points inside the window, with both ends interpolated
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def supply_power(folder, header, netlist):
    """Run the power deck with lp high; return the quad's on-current in mA and the supply power in mW."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("quad.txt", "power.txt"):
        (folder / name).unlink(missing_ok=True)
    # Take dynamic gmin and source stepping (a count of 1 selects them), because the fixed spice3 steps find no
    # operating point at ff_1v98_n40C with lp high and the pseudo-transient fallback stops before the gates settle
    run(power_deck(header, netlist), folder, name="power", limits={"gminsteps": 1, "srcsteps": 1})
    quad = read_quad(folder / "quad.txt")
    time, columns = sideband.read_wrdata(folder / "power.txt", ["v(power)"])
    return quad, window_average(time, columns["v(power)"], POWER_START, POWER_CYCLES, F_LO)


def main():
    env = model.environment()
    work = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"])
    netlist = Path(env["SIGNOFF_NETLIST"])

    # Search the trim with lp high, as the conversion bench does
    code = model.trim_code(work / "model", header, netlist, low=True)

    # Convert the 10 MHz tone on the transistors and take the supply power beside the model's runs
    # Both need only the code, so they run in ngspice processes of their own, the tone as two half cycles.
    f_bb, window = conversion.TONES[TONE]
    log("%g MHz tone in two half cycles, code %d, and the supply power over %d LO cycles from %g ns, beside the model"
        % (f_bb / 1e6, code, POWER_CYCLES, POWER_START * 1e9))
    with ThreadPoolExecutor(max_workers=2) as pool:
        tone = pool.submit(conversion.half_cycle_gain, work / "tone", header, netlist, code, f_bb, window, True)
        supply = pool.submit(supply_power, work / "power", header, netlist)
        figures = model.estimate(work / "model", header, netlist, float(env["SIGNOFF_TEMP"]) + model.CELSIUS,
                                 float(env["SIGNOFF_VDD"]), low=True, code=code)
        gain, (quad, power) = tone.result(), supply.result()
    modelled = 20 * math.log10(figures["gains"][TONE])

    log("the NF figures are estimates from frozen-LO .noise and the simulated switching function")
    for name, value in model.report(figures).items():
        print("%s = %s" % (name, value))
    print("cg_10m_db = %.3f" % gain)
    print("cg_error_db = %.3f" % abs(modelled - gain))
    print("power_mw = %.3f" % power)
    print("quad_on_ma = %.4f" % quad)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print("low: %s" % error, file=sys.stderr)
        sys.exit(1)
