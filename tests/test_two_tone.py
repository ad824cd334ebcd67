# Two-tone intercept tests

import math

import numpy as np
import pytest

from sacupmixer.two_tone import (
    check_unchanged,
    digest,
    im3_slope,
    intercept,
    level_tag,
    peak_volts,
    power_dbm,
    products,
    read_record,
    worse_side,
)

F_LOW = 9.5e6
F_HIGH = 10.5e6
START = 50e-9
WINDOW = 2e-6
STOP = START + WINDOW + 20e-9


def uneven_time(mean_step, stop=STOP, seed=3):
    # draw steps between 0.4 and 1.6 of the mean, as a simulator would
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.4, 1.6, int(1.2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def two_tones(time, amplitude):
    return amplitude * (np.cos(2 * np.pi * F_LOW * time + 0.4) + np.cos(2 * np.pi * F_HIGH * time + 1.3))


def polynomial(x, a1, a3):
    return a1 * x + a3 * x ** 3


def hand_iip3_dbm(a1, a3):
    # input amplitude where the extrapolated lines cross, into 50 ohm
    return power_dbm(math.sqrt(4 / 3 * abs(a1 / a3)))


def measured_iip3(a1, a3, amplitude, f_lo=0.0, mean_step=0.1e-9):
    time = uneven_time(mean_step)
    source = two_tones(time, amplitude)
    output = polynomial(source, a1, a3)
    if f_lo:
        output = output * np.cos(2 * np.pi * f_lo * time)
    return intercept(products(time, output, source, f_lo, F_LOW, F_HIGH, START, WINDOW))


def write_wrdata(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


# levels

def test_level_and_power_round_trip():
    assert peak_volts(-10) == pytest.approx(0.1, rel=1e-9)
    assert power_dbm(peak_volts(-16)) == pytest.approx(-16, abs=1e-9)
    assert level_tag(-16) == "n16dbm"
    assert level_tag(2.5) == "2p5dbm"


# intercept of a known polynomial

def test_polynomial_matches_hand_value():
    a1, a3 = 3.0, -4.0
    hand = hand_iip3_dbm(a1, a3)
    amplitude = peak_volts(hand - 25)
    figures = measured_iip3(a1, a3, amplitude)
    print(f"hand {hand:.3f} dBm, low {figures['iip3_low_dbm']:.3f}, high {figures['iip3_high_dbm']:.3f}")
    assert figures["iip3_low_dbm"] == pytest.approx(hand, abs=0.1)
    assert figures["iip3_high_dbm"] == pytest.approx(hand, abs=0.1)
    assert figures["iip3_dbm"] == pytest.approx(hand, abs=0.1)
    assert figures["pin_low_dbm"] == pytest.approx(hand - 25, abs=0.01)
    # the fundamental carries (9/4) a3 A^3 besides a1 A
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(a1 + 9 / 4 * a3 * amplitude ** 2), abs=0.01)


def test_twice_the_linear_term_moves_three_db():
    amplitude = peak_volts(-15)
    base = measured_iip3(3.0, -4.0, amplitude)["iip3_dbm"]
    doubled = measured_iip3(6.0, -4.0, amplitude)["iip3_dbm"]
    print(f"a1 = 3: {base:.3f} dBm, a1 = 6: {doubled:.3f} dBm")
    assert doubled - base == pytest.approx(10 * math.log10(2), abs=0.1)


@pytest.mark.parametrize("a3", [-4.0, 4.0])
def test_sign_of_the_cubic_term_moves_a_strong_drive(a3):
    # At 10 dB below the intercept the fundamental carries (9/4) a3 A^3, so a compressing
    # polynomial reads low and an expanding one high, each by its closed form.
    a1 = 3.0
    amplitude = peak_volts(hand_iip3_dbm(a1, a3) - 10)
    expected = power_dbm(math.sqrt(4 / 3 * (a1 + 9 / 4 * a3 * amplitude ** 2) / abs(a3)))
    figures = measured_iip3(a1, a3, amplitude)
    other = measured_iip3(a1, -a3, amplitude)
    print(f"a3 = {a3:g}: {figures['iip3_dbm']:.3f} dBm, expected {expected:.3f}, swapped {other['iip3_dbm']:.3f}")
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert abs(figures["iip3_dbm"] - other["iip3_dbm"]) > 2


def test_products_are_read_beside_the_lo():
    a1, a3 = 3.0, -4.0
    hand = hand_iip3_dbm(a1, a3)
    amplitude = peak_volts(hand - 25)
    figures = measured_iip3(a1, a3, amplitude, f_lo=200e6, mean_step=0.05e-9)
    print(f"with a 200 MHz LO: {figures['iip3_dbm']:.3f} dBm, gain {figures['gain_low_db']:.3f} dB")
    assert figures["iip3_dbm"] == pytest.approx(hand, abs=0.1)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10((a1 + 9 / 4 * a3 * amplitude ** 2) / 2), abs=0.01)


# floor beside the products

def test_slow_drift_raises_the_floor():
    a1, a3 = 3.0, -4.0
    time = uneven_time(0.1e-9)
    source = two_tones(time, peak_volts(hand_iip3_dbm(a1, a3) - 25))
    clean = polynomial(source, a1, a3)
    drifting = clean * (1 + 0.005 * (time - START) / WINDOW)
    margins = {}
    for name, output in (("clean", clean), ("drifting", drifting)):
        figures = intercept(products(time, output, source, 0.0, F_LOW, F_HIGH, START, WINDOW))
        margins[name] = min(figures["im3_low_over_floor_db"], figures["im3_high_over_floor_db"])
    print(f"IM3 over floor: clean {margins['clean']:.1f} dB, with 0.5 % drift {margins['drifting']:.1f} dB")
    assert margins["clean"] > 40
    assert margins["drifting"] < 30


# slope

def test_third_order_slope_is_three():
    a1, a3 = 3.0, -4.0
    hand = hand_iip3_dbm(a1, a3)
    quiet = measured_iip3(a1, a3, peak_volts(hand - 30))
    loud = measured_iip3(a1, a3, peak_volts(hand - 24))
    for first, second in ((quiet, loud), (loud, quiet)):
        slopes = im3_slope(first, second)
        assert slopes["low"] == pytest.approx(3, abs=0.05)
        assert slopes["high"] == pytest.approx(3, abs=0.05)
    with pytest.raises(ValueError):
        im3_slope(quiet, quiet)


# worse side

@pytest.mark.parametrize("low, high, side", [(6.5, 9.0, "low"), (9.0, 6.5, "high")])
def test_worse_side_in_both_orders(low, high, side):
    assert worse_side(low, high) == (side, 6.5)


@pytest.mark.parametrize("weaker, side", [("im3_high", "low"), ("im3_low", "high")])
def test_intercept_reports_the_lower_side(weaker, side):
    amplitudes = {
        "in_low": 0.05, "in_high": 0.05, "out_low": 0.15, "out_high": 0.15,
        "im3_low": 1e-4, "im3_high": 1e-4, "floor_low": 1e-7, "floor_high": 1e-7,
    }
    amplitudes[weaker] = 1e-5
    figures = intercept(amplitudes)
    assert figures["worse_side"] == side
    assert figures["iip3_dbm"] == pytest.approx(min(figures["iip3_low_dbm"], figures["iip3_high_dbm"]))
    assert abs(figures["iip3_low_dbm"] - figures["iip3_high_dbm"]) == pytest.approx(10, abs=1e-9)


# refused inputs

def test_window_of_partial_cycles_fails():
    time = uneven_time(0.1e-9)
    source = two_tones(time, 0.05)
    with pytest.raises(ValueError, match="cycles"):
        products(time, polynomial(source, 3.0, -4.0), source, 0.0, F_LOW, F_HIGH, START, 1.95e-6)


def test_zero_product_fails():
    time = uneven_time(0.1e-9)
    source = two_tones(time, 0.05)
    amplitudes = products(time, 3.0 * source, source, 0.0, F_LOW, F_HIGH, START, WINDOW)
    amplitudes["im3_low"] = 0.0
    with pytest.raises(ValueError):
        intercept(amplitudes)


def test_record_reads_differences(tmp_path):
    time = uneven_time(1e-9)
    path = tmp_path / "two_tone.txt"
    write_wrdata(path, ["time", "v(out_p)", "v(out_n)", "v(bb_p)", "v(bb_n)"],
                 [time, 1.8 + 0.2 * np.ones_like(time), 1.8 - 0.1 * np.ones_like(time),
                  0.04 * np.ones_like(time), -0.01 * np.ones_like(time)])
    read_time, output, source = read_record(path)
    assert np.allclose(read_time, time)
    assert np.allclose(output, 0.3)
    assert np.allclose(source, 0.05)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_record(tmp_path / "two_tone.txt")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "two_tone.txt"
    path.write_text(" time v(out_p) v(out_n) v(bb_p) v(bb_n)\n 0 1.8 1.8 0 0\n 1e-12 1.8 garbled 0 0\n")
    with pytest.raises(ValueError, match="not a number"):
        read_record(path)
    path.write_text(" time v(out_p) v(bb_p)\n 0 1.8 0\n 1e-12 1.8 0\n")
    with pytest.raises(ValueError, match="no column"):
        read_record(path)


def test_a_file_changed_during_the_run_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("* core\n")
    expected = digest([path])
    check_unchanged(expected)
    path.write_text("* core, edited\n")
    with pytest.raises(RuntimeError, match="changed during the run"):
        check_unchanged(expected)
