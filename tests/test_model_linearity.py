# Model linearity and command-line tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sacupmixer.model import (
    arguments,
    conversion_gain,
    intercept_volts,
    peak_volts,
    power_dbm,
    slope,
    switched_third_order,
    taylor_grid,
    third_order,
)

ROOT = Path(__file__).resolve().parents[1]
CYCLES = 8
POINTS = 256 * CYCLES


def square_lo():
    angle = 2 * np.pi * CYCLES * np.arange(POINTS) / POINTS
    a = (np.cos(angle) > 0).astype(float)
    return a, 1 - a


# the paper's third-order coefficient
def test_square_law_pair_has_no_third_order_without_ro():
    k, overdrive = 2e-3, 0.3
    g1, g2, g3 = 2 * k * overdrive, k, 0.0
    assert third_order(g1, g2, g3, 0.0) == 0.0


def test_square_law_pair_with_ro_has_the_papers_term():
    k, overdrive, ro = 2e-3, 0.3, 10.0
    g1, g2 = 2 * k * overdrive, k
    assert third_order(g1, g2, 0.0, ro) == pytest.approx(-4e-6 * 10 / 1.024, rel=1e-12)
    assert third_order(g1, g2, -1e-3, ro) == pytest.approx(-0.25e-3 - 4e-6 * 10 / 1.024, rel=1e-12)


def test_third_order_refuses_a_negative_ro():
    with pytest.raises(ValueError, match="Ro"):
        third_order(1e-3, 1e-3, 0.0, -1.0)


# Taylor coefficients from a sweep grid
def test_taylor_grid_recovers_a_known_polynomial():
    gate = np.linspace(-0.1, 0.1, 41)
    drain = np.linspace(-0.6, 0.6, 49)
    x, y = np.meshgrid(gate, drain, indexing="ij")
    known = {(0, 0): 3e-3, (1, 0): 20e-3, (2, 0): 30e-3, (3, 0): -40e-3, (0, 1): 0.2e-3, (0, 2): -0.05e-3,
             (0, 3): 0.01e-3, (1, 1): 0.6e-3, (2, 1): 2e-3, (1, 2): -0.3e-3, (4, 0): 50e-3, (2, 2): 1e-3}
    current = sum(value * x ** i * y ** j for (i, j), value in known.items())
    fit = taylor_grid(gate, drain, current)
    for (i, j), value in known.items():
        assert fit[i][j] == pytest.approx(value, rel=1e-6, abs=1e-12)
    assert abs(fit[3][1]) < 1e-9


def test_taylor_grid_of_a_square_law_device():
    k, overdrive, lam = 2e-3, 0.25, 0.1
    gate = np.linspace(-0.1, 0.1, 41)
    drain = np.linspace(-0.6, 0.6, 49)
    x, y = np.meshgrid(gate, drain, indexing="ij")
    fit = taylor_grid(gate, drain, k * (overdrive + x) ** 2 * (1 + lam * (1.8 + y)))
    assert fit[1][0] == pytest.approx(2 * k * overdrive * (1 + lam * 1.8), rel=1e-9)
    assert fit[2][0] == pytest.approx(k * (1 + lam * 1.8), rel=1e-9)
    assert abs(fit[3][0]) < 1e-9
    assert fit[2][1] == pytest.approx(k * lam, rel=1e-9)
    assert abs(fit[0][3]) < 1e-9


@pytest.mark.parametrize("shape", [(40, 49), (41, 48)])
def test_taylor_grid_refuses_a_grid_of_the_wrong_shape(shape):
    with pytest.raises(ValueError, match="does not match"):
        taylor_grid(np.linspace(-1, 1, 41), np.linspace(-1, 1, 49), np.zeros(shape))


def test_taylor_grid_refuses_nan():
    current = np.zeros((41, 49))
    current[3, 4] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        taylor_grid(np.linspace(-1, 1, 41), np.linspace(-1, 1, 49), current)


# third order along a square LO
def square_table(matrix):
    sources = np.array([-0.3, 0.0, 1.8, 2.1])
    table = np.array([matrix, matrix, np.zeros((4, 4)), np.zeros((4, 4))])
    a, b = square_lo()
    return sources, table, 1.8 * (1 - a), 1.8 * (1 - b)


def test_square_lo_gives_the_papers_expression():
    matrix = np.zeros((4, 4))
    matrix[1][0], matrix[2][0], matrix[3][0] = 20e-3, 30e-3, -20e-3
    sources, table, cs_a, cs_b = square_table(matrix)
    k1, _, terms = switched_third_order(sources, table, cs_a, cs_b, 500.0, 6.5, CYCLES)
    assert abs(k1) == pytest.approx(20e-3 * 4 / math.pi, rel=1e-3)
    total = terms["g3"] + terms["ro"]
    assert total.real == pytest.approx(third_order(20e-3, 30e-3, -20e-3, 6.5) / 20e-3, rel=1e-3)
    assert abs(total.imag) < 1e-6
    assert terms["c21"] == 0 and terms["c12"] == 0 and terms["c03"] == 0


def test_drain_terms_of_a_square_lo_match_the_hand_values():
    matrix = np.zeros((4, 4))
    matrix[1][0], matrix[1][2], matrix[2][1], matrix[0][3] = 20e-3, 0.3e-3, 2e-3, 0.05e-3
    sources, table, cs_a, cs_b = square_table(matrix)
    k1, swing, terms = switched_third_order(sources, table, cs_a, cs_b, 500.0, 0.0, CYCLES)
    assert swing == pytest.approx(500.0 * 20e-3 * 4 / math.pi / 2, rel=1e-3)
    assert terms["c12"].real == pytest.approx(0.3e-3 * swing ** 2 / 6 / 20e-3, rel=1e-3)
    assert terms["c21"].real == pytest.approx(-math.pi * 2e-3 * swing / 16 / 20e-3, rel=1e-3)
    assert terms["c03"].real == pytest.approx(-3 * math.pi * 0.05e-3 * swing ** 3 / 64 / 20e-3, rel=1e-3)
    assert all(abs(value.imag) < 1e-6 for value in terms.values())


def test_third_order_does_not_depend_on_which_pair_leads():
    matrix = np.zeros((4, 4))
    matrix[1][0], matrix[2][0], matrix[2][1], matrix[0][3] = 20e-3, 30e-3, 2e-3, 0.05e-3
    sources, table, cs_a, cs_b = square_table(matrix)
    _, _, forward = switched_third_order(sources, table, cs_a, cs_b, 500.0, 6.5, CYCLES)
    _, _, swapped = switched_third_order(sources, table, cs_b, cs_a, 500.0, 6.5, CYCLES)
    for name in forward:
        assert forward[name].real == pytest.approx(swapped[name].real, rel=1e-6, abs=1e-12)


def test_switched_third_order_refuses_bad_input():
    sources, table, cs_a, cs_b = square_table(np.eye(4) * 1e-3)
    with pytest.raises(ValueError, match="outside|leaves"):
        switched_third_order(sources, table, cs_a + 1.0, cs_b, 500.0, 6.5, CYCLES)
    with pytest.raises(ValueError, match="does not match"):
        switched_third_order(sources[:3], table, cs_a, cs_b, 500.0, 6.5, CYCLES)
    with pytest.raises(ValueError, match="Ro"):
        switched_third_order(sources, table, cs_a, cs_b, 500.0, -1.0, CYCLES)


# intercept on a known polynomial
def test_intercept_matches_a_two_tone_spectrum():
    k1, k3 = 20e-3, -4e-3
    count = 4096
    time = np.arange(count) / count
    amplitude = 0.01
    v = amplitude * (np.cos(2 * np.pi * 95 * time) + np.cos(2 * np.pi * 105 * time))
    spectrum = np.abs(np.fft.rfft(k1 * v + k3 * v ** 3)) * 2 / count
    tone, product = spectrum[95], spectrum[85]
    assert product == pytest.approx(0.75 * abs(k3) * amplitude ** 3, rel=1e-9)
    extrapolated = amplitude * math.sqrt(k1 * amplitude / product)
    assert intercept_volts(k1, k3) == pytest.approx(extrapolated, rel=1e-9)
    assert tone == pytest.approx(k1 * amplitude + 2.25 * k3 * amplitude ** 3, rel=1e-9)


def test_intercept_refuses_no_third_order():
    with pytest.raises(ValueError, match="no intercept"):
        intercept_volts(20e-3, 0.0)


def test_power_of_a_peak_into_50_ohm():
    assert power_dbm(0.1) == pytest.approx(-10.0, abs=1e-12)
    assert peak_volts(-10.0) == pytest.approx(0.1, rel=1e-12)
    with pytest.raises(ValueError):
        power_dbm(0.0)


def test_conversion_gain_of_a_square_lo():
    assert conversion_gain(0.02, 500.0, 1.0) == pytest.approx(10 / math.pi, rel=1e-12)
    assert conversion_gain(0.02, 500.0, 0.9) == pytest.approx(9 / math.pi, rel=1e-12)


def test_slope_of_a_resistor():
    current = np.linspace(0, 12e-3, 81)
    assert slope(current, 6.5 * current + 1e3 * current ** 2, 6e-3) == pytest.approx(6.5 + 12, rel=1e-9)


# command line
def model_command(*arguments, pdk_root=None):
    env = dict(os.environ)
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, "-m", "sacupmixer.model", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "xx_9v99_0C", "--two-tone", "9.5e6", "10.5e6"], "unknown corner"),
    (["--corner", "ff", "--two-tone", "9.5e6"], "two frequencies, 1 given"),
    (["--corner", "ff", "--two-tone", "9.5e6", "10.5e6", "11e6"], "two frequencies, 3 given"),
    (["--corner", "ff", "--two-tone", "-9.5e6", "10.5e6"], "positive"),
    (["--corner", "ff", "--two-tone", "0", "10.5e6"], "positive"),
    (["--corner", "ff", "--two-tone", "ten", "10.5e6"], "invalid float"),
    (["--corner", "ff", "--two-tone", "10e6", "10e6"], "differ"),
    (["--corner", "ff", "--two-tone", "3e6", "10e6"], "2 f1 - f2"),
    (["--two-tone", "9.5e6", "10.5e6"], "--corner"),
])
def test_command_line_refuses_bad_requests(arguments, message):
    result = model_command(*arguments)
    print(result.stderr)
    assert result.returncode == 1
    assert message in result.stderr
    assert "Traceback" not in result.stderr


def test_command_line_needs_the_kit(tmp_path):
    result = model_command("--corner", "ff", "--two-tone", "9.5e6", "10.5e6", pdk_root=tmp_path / "nokit")
    print(result.stderr)
    assert result.returncode == 1
    assert "does not hold" in result.stderr
    assert "Traceback" not in result.stderr


def test_command_line_takes_the_low_current_mode():
    options, tones = arguments(["--corner", "tt", "--low", "--two-tone", "10.5e6", "9.5e6"])
    assert options.low and tones == [9.5e6, 10.5e6]
    assert not arguments(["--corner", "tt"])[0].low
