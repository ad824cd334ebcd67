# Sideband measurement tests

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sacupmixer.sideband import (
    conversion_gain_db,
    feedthrough_dbc,
    read_wrdata,
    sideband_amplitude,
    tone_amplitude,
    worst,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

F_LO = 2.44e9
F_BB = 10e6
START = 50e-9
WINDOW = 100e-9


def uneven_time(stop=200e-9, mean_step=5e-12, seed=1):
    # draw steps between 0.4 and 1.6 of the mean, as a simulator would
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.4, 1.6, int(1.2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tone(time, amplitude, frequency, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def write_wrdata(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


# tone level

def test_tone_level_on_uneven_grid():
    time = uneven_time()
    values = 0.9 + tone(time, 0.1, F_BB) + tone(time, 0.3, 30e6, 1.1) + tone(time, 0.2, F_LO)
    assert tone_amplitude(time, values, F_BB, START, WINDOW) == pytest.approx(0.1, rel=0.005)
    assert tone_amplitude(time, values, F_LO, START, WINDOW) == pytest.approx(0.2, rel=0.005)


# sideband choice

@pytest.mark.parametrize("wanted, other", [("upper", "lower"), ("lower", "upper")])
def test_swapped_sideband(wanted, other):
    time = uneven_time()
    frequency = F_LO + F_BB if wanted == "upper" else F_LO - F_BB
    out_p = 0.9 + tone(time, 0.1, frequency)
    out_n = 0.9 - tone(time, 0.1, frequency)
    assert sideband_amplitude(time, out_p, out_n, F_LO, F_BB, START, WINDOW, wanted) == pytest.approx(0.2, rel=0.005)
    assert sideband_amplitude(time, out_p, out_n, F_LO, F_BB, START, WINDOW, other) < 1e-3


# differential sign

def test_common_mode_and_swapped_outputs():
    time = uneven_time()
    upper = F_LO + F_BB
    common = 0.9 + tone(time, 0.3, upper)
    assert sideband_amplitude(time, common, common.copy(), F_LO, F_BB, START, WINDOW) < 1e-6

    out_p = common + tone(time, 0.05, upper, 1.0)
    out_n = common - tone(time, 0.05, upper, 1.0)
    forward = sideband_amplitude(time, out_p, out_n, F_LO, F_BB, START, WINDOW)
    swapped = sideband_amplitude(time, out_n, out_p, F_LO, F_BB, START, WINDOW)
    assert forward == pytest.approx(0.1, rel=0.005)
    assert swapped == pytest.approx(forward, rel=1e-9)


# gain and feedthrough

def test_conversion_gain():
    time = uneven_time()
    bb_p = 0.9 + tone(time, 0.05, F_BB)
    bb_n = 0.9 - tone(time, 0.05, F_BB)
    output = tone(time, 0.25, F_LO + F_BB) + tone(time, 0.05, F_LO - F_BB, 2.0)
    out_p = 1.2 + output / 2
    out_n = 1.2 - output / 2

    upper = conversion_gain_db(time, out_p, out_n, bb_p, bb_n, F_LO, F_BB, START, WINDOW, "upper")
    lower = conversion_gain_db(time, out_p, out_n, bb_p, bb_n, F_LO, F_BB, START, WINDOW, "lower")
    assert upper == pytest.approx(20 * math.log10(2.5), abs=0.05)
    assert lower == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_feedthrough():
    time = uneven_time()
    leakage = 0.02 + tone(time, 0.01, F_LO) + tone(time, 0.05, 2 * F_LO, 0.7)
    dbc = feedthrough_dbc(time, 0.9 + leakage / 2, 0.9 - leakage / 2, F_LO, START, 0.1)
    assert dbc == pytest.approx(-20.0, abs=0.05)


# window checks

def test_partial_cycles_fail():
    time = uneven_time()
    values = tone(time, 0.1, F_BB)
    with pytest.raises(ValueError, match="cycles"):
        tone_amplitude(time, values, F_BB, START, 95e-9)
    with pytest.raises(ValueError, match="cycles"):
        sideband_amplitude(time, values, 0 * values, F_LO, F_BB, START, 100.1e-9)


@pytest.mark.parametrize("start", [150e-9, -10e-9])
def test_window_outside_record_fails(start):
    time = uneven_time()
    with pytest.raises(ValueError, match="outside"):
        tone_amplitude(time, tone(time, 0.1, F_BB), F_BB, start, WINDOW)


# worst pick

@pytest.mark.parametrize(
    "values, kind, expected",
    [
        ([1.0, 3.0], "max", (1, 3.0)),
        ([3.0, 1.0], "max", (0, 3.0)),
        ([1.0, 3.0], "min", (0, 1.0)),
        ([3.0, 1.0], "min", (1, 1.0)),
        ([-2.0, 4.0, -7.0], "min", (2, -7.0)),
    ],
)
def test_worst(values, kind, expected):
    assert worst(values, kind) == expected


@pytest.mark.parametrize("values, kind", [([], "max"), ([1.0, float("nan")], "min"), ([1.0], "mean")])
def test_worst_bad_input_fails(values, kind):
    with pytest.raises(ValueError):
        worst(values, kind)


# wrdata reader

@pytest.mark.parametrize(
    "text",
    [
        "",
        "time v(out_p)\n0 1\n1e-9 x\n2e-9 3\n",
        "time v(out_p)\n0 1\n1e-9\n2e-9 3\n",
        "time v(out_p)\n0 1\n1e-9 nan\n2e-9 3\n",
        "time v(out_p)\n0 1\n2e-9 2\n1e-9 3\n",
        "time v(out_p)\n",
    ],
    ids=["empty", "garbled", "short", "nan", "time_order", "no_rows"],
)
def test_read_bad_file_fails(tmp_path, text):
    path = tmp_path / "bad.wrdata"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["out_p"])


def test_read_missing_file_and_column_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.wrdata", ["out_p"])
    path = tmp_path / "good.wrdata"
    path.write_text("time v(out_p)\n0 1\n1e-9 2\n")
    with pytest.raises(ValueError, match="out_n"):
        read_wrdata(path, ["out_p", "out_n"])


def test_read_ngspice_rc_case(tmp_path):
    # ngspice writes the record here, so no waveform is kept in the repository
    deck = tmp_path / "rc_10mhz.cir"
    deck.write_text((CASES / "rc_10mhz.cir").read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    time, columns = read_wrdata(tmp_path / "rc_10mhz.wrdata", ["in", "v(out)"])
    assert time[0] == 0.0 and time[-1] == pytest.approx(200e-9)
    assert np.ptp(np.diff(time)) > 0

    # compare with the RC of the deck, 1 kohm and 10 pF
    attenuation = 1 / math.hypot(1, 2 * math.pi * 10e6 * 1e3 * 10e-12)
    source = tone_amplitude(time, columns["in"], 10e6, 100e-9, 100e-9)
    output = tone_amplitude(time, columns["v(out)"], 10e6, 100e-9, 100e-9)
    assert source == pytest.approx(0.1, rel=0.005)
    assert output == pytest.approx(0.1 * attenuation, rel=0.01)


# command line

def run_cli(path, *options):
    command = [sys.executable, "-m", "sacupmixer.sideband", str(path),
               "--lo", "250e6", "--bb", "10e6", "--start", "50e-9", "--window", "100e-9", *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_cli_good_file(tmp_path):
    time = uneven_time(mean_step=40e-12)
    bb = tone(time, 0.05, 10e6)
    output = tone(time, 0.2, 260e6) + tone(time, 0.02, 240e6)
    path = tmp_path / "mixer.wrdata"
    write_wrdata(path, ["time", "v(out_p)", "v(out_n)", "bb_p", "bb_n"],
                 [time, 1.2 + output / 2, 1.2 - output / 2, 0.9 + bb, 0.9 - bb])

    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines)
    assert list(figures) == ["sideband_v", "cg_db"]
    assert float(figures["sideband_v"]) == pytest.approx(0.2, rel=0.005)
    assert float(figures["cg_db"]) == pytest.approx(6.0206, abs=0.05)

    lower = run_cli(path, "--side", "lower")
    assert lower.returncode == 0, lower.stderr
    gain = float(lower.stdout.splitlines()[1].split(" = ")[1])
    assert gain == pytest.approx(20 * math.log10(0.2), abs=0.05)


def test_cli_garbled_file(tmp_path):
    path = tmp_path / "garbled.wrdata"
    path.write_text("time v(out_p) v(out_n) v(bb_p) v(bb_n)\n0 1 1 1 1\n1e-9 1 1 oops 1\n")
    result = run_cli(path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "cg_db" not in result.stdout
