# Model tests

import math

import numpy as np
import pytest

from sacupmixer.model import (
    BOLTZMANN,
    drawn_gate_resistance,
    REFERENCE_KELVIN,
    SOURCE_OHMS,
    gate_resistance,
    noise_groups,
    noise_terms,
    pair_waveforms,
    read_raw,
    ssb_gain,
    switching_terms,
    tank_term,
)

CYCLES = 8
POINTS = 256 * CYCLES


def phase():
    return (np.arange(POINTS) / POINTS * CYCLES) % 1.0


def window(start, stop):
    """1 where the cycle phase lies in [start, stop), taken modulo one period."""
    return (((phase() - start) % 1.0) < stop - start) * 1.0


# ideal square LO
def test_square_lo_gives_the_textbook_terms():
    a = window(0.0, 0.5)
    terms = switching_terms(a, 1 - a, CYCLES)
    print(f"square: c {terms['c']:.5f}, alpha_s/c2 {terms['alpha_s'] / terms['c'] ** 2:.5f}")
    assert terms["c"] == pytest.approx(2 / math.pi, rel=1e-4)
    assert terms["e"] == pytest.approx(1.0, rel=1e-4)
    assert terms["alpha_s"] / terms["c"] ** 2 == pytest.approx(math.pi ** 2 / 4, rel=1e-4)
    assert terms["alpha_d"] == pytest.approx(1.0)
    assert terms["flicker_weight"] == pytest.approx(0.5, rel=1e-6)
    assert terms["overlap"] == 0 and terms["gap"] == 0


def test_square_lo_terms_do_not_depend_on_which_pair_leads():
    a = window(0.0, 0.5)
    forward = switching_terms(a, 1 - a, CYCLES)
    swapped = switching_terms(1 - a, a, CYCLES)
    for key in ("c", "alpha_s", "alpha_d", "flicker_weight"):
        assert forward[key] == pytest.approx(swapped[key], rel=1e-9)


# three levels: both pairs on for a share of the period
# edges on whole samples: 256 a cycle
@pytest.mark.parametrize("overlap", [0.125, 0.25])
def test_overlap_matches_the_hand_values(overlap):
    a = window(-overlap / 4, 0.5 + overlap / 4)
    b = window(0.5 - overlap / 4, 1.0 + overlap / 4)
    terms = switching_terms(a, b, CYCLES)
    c = 2 * math.cos(math.pi * overlap / 2) / math.pi
    print(f"overlap {overlap}: c {terms['c']:.5f} against {c:.5f}")
    assert terms["c"] == pytest.approx(c, rel=1e-3)
    assert terms["alpha_s"] == pytest.approx(1 - overlap, rel=1e-3)
    assert terms["alpha_d"] == pytest.approx(1 + overlap, rel=1e-3)
    assert terms["flicker_weight"] == pytest.approx(0.5, rel=1e-3)
    assert terms["overlap"] == pytest.approx(overlap, rel=1e-2)
    assert terms["alpha_s"] / terms["c"] ** 2 < math.pi ** 2 / 4


def test_a_gap_between_the_pairs_is_reported():
    a = window(0.0625, 0.5)
    b = window(0.5625, 1.0)
    terms = switching_terms(a, b, CYCLES)
    assert terms["gap"] == pytest.approx(0.125, rel=1e-6)
    assert terms["overlap"] == 0
    assert terms["alpha_d"] == pytest.approx(0.875, rel=1e-6)


# finite edges: a trapezoid with linear ramps
def test_finite_edges_match_the_hand_values():
    ramp = 0.1
    value = phase()
    rising = np.clip((value + ramp / 2) / ramp, 0, 1)
    falling = np.clip((0.5 + ramp / 2 - value) / ramp, 0, 1)
    a = np.minimum(rising, falling) + np.clip((value - 1 + ramp / 2) / ramp, 0, 1)
    terms = switching_terms(a, 1 - a, CYCLES)
    c = 2 / math.pi * math.sin(math.pi * ramp) / (math.pi * ramp)
    print(f"edges: c {terms['c']:.5f} against {c:.5f}, e {terms['e']:.4f}")
    assert terms["c"] == pytest.approx(c, rel=1e-3)
    assert terms["e"] == pytest.approx(math.pi * c / 2, rel=1e-3)
    assert terms["alpha_s"] == pytest.approx(1 - 4 * ramp / 3, rel=1e-3)
    assert terms["alpha_d"] == pytest.approx(1.0, rel=1e-3)


def test_switching_terms_refuse_bad_waveforms():
    a = window(0.0, 0.5)
    with pytest.raises(ValueError, match="shapes"):
        switching_terms(a, a[:-1], CYCLES)
    with pytest.raises(ValueError, match="NaN"):
        switching_terms(np.where(a > 0, np.nan, 0.0), 1 - a, CYCLES)
    with pytest.raises(ValueError, match="no fundamental"):
        switching_terms(a, a, CYCLES)


# pair waveforms through the gm curve
def test_pair_waveforms_follow_the_gm_curve():
    f_lo = 1e9
    time = np.linspace(0, 10e-9, 20001)
    cs_a = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * f_lo * time))
    cs_b = 1.8 - cs_a
    source = np.linspace(-0.3, 2.1, 241)
    gm = np.clip(0.5 - source, 0, None) * 0.04
    a, b = pair_waveforms(time, cs_a, cs_b, source, gm, 0.02, f_lo, 2e-9, 8)
    assert set(np.round(np.unique(a), 6)) <= {0.0, 1.0}
    assert np.mean(a) == pytest.approx(0.5, abs=0.01)
    assert np.allclose(a + b, 1.0, atol=1e-9) or np.mean(a + b) == pytest.approx(1.0, abs=0.01)
    with pytest.raises(ValueError, match="outside the record"):
        pair_waveforms(time, cs_a, cs_b, source, gm, 0.02, f_lo, 5e-9, 8)
    with pytest.raises(ValueError, match="swept source range"):
        pair_waveforms(time, cs_a + 1.0, cs_b, source, gm, 0.02, f_lo, 2e-9, 8)


# noise terms
def test_noise_terms_of_a_square_lo():
    a = window(0.0, 0.5)
    switch = switching_terms(a, 1 - a, CYCLES)
    shares = {"quad_white": 3.0, "quad_flicker": 2.0, "bias": 1.5, "other": 0.1}
    terms = noise_terms(switch, shares, 0.2, 1.0, REFERENCE_KELVIN)
    assert terms["source"] == pytest.approx(math.pi ** 2 / 4, rel=1e-4)
    assert terms["white"] == pytest.approx(3.2 * math.pi ** 2 / 4, rel=1e-4)
    assert terms["flicker"] == pytest.approx(1.0, rel=1e-4)
    assert terms["gate"] == pytest.approx(1.5)
    assert terms["tank"] == 1.0
    hot = noise_terms(switch, shares, 0.2, 1.0, 2 * REFERENCE_KELVIN)
    assert hot["source"] == pytest.approx(terms["source"])
    assert hot["gate"] == pytest.approx(2 * terms["gate"])


def test_tank_term_and_gain():
    gain = ssb_gain(0.02, {"c": 2 / math.pi}, 450.0)
    assert gain == pytest.approx(0.02 * 450 / math.pi)
    noise = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS * gain ** 2
    assert tank_term(noise, gain) == pytest.approx(1.0)
    assert tank_term(noise, 2 * gain) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        tank_term(noise, 0.0)


def test_gate_resistance_of_a_finger_array():
    # 32 fingers of 3.75 um at 0.35 um on 48.2 ohm/sq, contacted at one end: R/3 per finger
    assert gate_resistance(120, 0.35, 32) == pytest.approx(48.2 * 3.75 / 0.35 / 3 / 32)
    assert gate_resistance(120, 0.35, 32, ends=2) == pytest.approx(gate_resistance(120, 0.35, 32) / 4)
    with pytest.raises(ValueError):
        gate_resistance(120, 0.35, 0)


# ngspice raw files and noise groups
RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
{variables}
Values:
 0\t{values}
"""


def write_raw(path, vectors):
    variables = "\n".join(f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors))
    values = "\n\t".join(f"{value:.15e}" for value in vectors.values())
    path.write_text(RAW.format(count=len(vectors), variables=variables, values=values))
    return path


def noise_vectors(source=1e-9, white=2e-9, flicker=1e-9, bias=0.5e-9, other=0.1e-9):
    vectors = {
        "frequency": 1e6,
        "onoise_rbp_thermal": source / math.sqrt(2),
        "onoise_rbp_1overf": 0.0,
        "onoise_rbn_thermal": source / math.sqrt(2),
        "onoise.m.xc.xq.xm1.msky130_fd_pr__nfet_01v8_lvt.id": white,
        "onoise.m.xc.xq.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": flicker,
        "onoise_r.xb.xrgp.rbody_thermal": bias,
        "onoise.m.xc.xla.xmsn.msky130_fd_pr__nfet_01v8.id": other,
    }
    total = math.sqrt(source ** 2 + white ** 2 + flicker ** 2 + bias ** 2 + other ** 2)
    vectors["onoise_spectrum"] = total
    return vectors


def test_noise_groups_split_by_origin(tmp_path):
    vectors = read_raw(write_raw(tmp_path / "noise.raw", noise_vectors()))
    groups = noise_groups(vectors, "xc", "xb", ("rbp", "rbn"), "nfet_01v8_lvt")
    assert groups["source"] == pytest.approx(1e-18)
    assert groups["quad_white"] == pytest.approx(4e-18)
    assert groups["quad_flicker"] == pytest.approx(1e-18)
    assert groups["bias"] == pytest.approx(0.25e-18)
    assert groups["other"] == pytest.approx(0.01e-18)


def test_noise_groups_fail_when_the_parts_miss_the_total(tmp_path):
    vectors = noise_vectors()
    vectors["onoise_spectrum"] *= 2
    with pytest.raises(ValueError, match="add up"):
        noise_groups(read_raw(write_raw(tmp_path / "noise.raw", vectors)), "xc", "xb", ("rbp", "rbn"), "nfet_01v8_lvt")


def test_noise_groups_fail_without_quad_or_source(tmp_path):
    vectors = read_raw(write_raw(tmp_path / "noise.raw", noise_vectors()))
    with pytest.raises(ValueError, match="channel noise"):
        noise_groups(vectors, "xc", "xb", ("rbp", "rbn"), "pfet_01v8")
    with pytest.raises(ValueError, match="source resistors"):
        noise_groups(vectors, "xc", "xb", ("rsrc",), "nfet_01v8_lvt")


def test_read_raw_complex(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(
        "Title: * ac\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\n"
        "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(sense)\tvoltage\nValues:\n"
        " 0\t1.0e+07,0.0e+00\n\t3.0e-02,4.0e-02\n"
    )
    vectors = read_raw(path)
    assert abs(vectors["v(sense)"][0]) == pytest.approx(0.05)


@pytest.mark.parametrize("text, message", [
    ("", "no Values"),
    ("Flags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tx\tv\nValues:\n 0\t1.0\t2.0\n", "value fields"),
    ("Flags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tx\tv\nValues:\n 0\tnope\n", "not a number"),
    ("Flags: real\nNo. Points: 1\nVariables:\n\t0\tx\tv\nValues:\n 0\t1.0\n", "No. Variables"),
    ("Flags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tx\tv\nValues:\n 0\tnan\n", "bad value"),
])
def test_read_raw_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "bad.raw"
    path.write_text("Title: * bad\n" + text)
    with pytest.raises(ValueError, match=message):
        read_raw(path)


def test_read_raw_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_raw(tmp_path / "absent.raw")


# drawn gate resistance
def test_drawn_gate_resistance_takes_the_worst_device(tmp_path):
    path = tmp_path / "core_resistance.json"
    path.write_text('{"r_gate_ohm": {"XM1": 5.1, "XM2": 5.4, "XM3": 5.0, "XM4": 5.2}}')
    assert drawn_gate_resistance(path) == pytest.approx(5.4)


@pytest.mark.parametrize("text", ['{"r_gate_ohm": {"XM1": 5.1}}', "not json", '{"r_gate_ohm": {"XM1": 1, "XM2": 1, "XM3": 1, "XM4": -1}}'])
def test_drawn_gate_resistance_refuses_a_bad_file(tmp_path, text):
    path = tmp_path / "core_resistance.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        drawn_gate_resistance(path)


def test_drawn_gate_resistance_needs_the_layout(tmp_path):
    with pytest.raises(ValueError, match="draw the core"):
        drawn_gate_resistance(tmp_path / "absent.json")
