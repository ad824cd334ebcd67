# Tests of the device-voltage bench and the netlist reader

import numpy as np
import pytest

from sacupmixer import spice, stress

CELLS = """* cells
.subckt core out_p out_n g cs vdd vss
XM1 d_p g cs vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.6
XK1 out_p vdd d_p vss sky130_fd_pr__nfet_01v8 w=5
+ l=0.15
XC1 out_n bottom sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XS1 bottom trim far vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ bank switch
XR1 far level vss sky130_fd_pr__res_high_po w=0.35 l=50
XI1 trim en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends core
.subckt sacupmixer bb_p bb_n lo_p lo_n trim0 trim1 trim2 en lp out_p out_n vdd vss
XC core_p core_n bb_p lo_p vdd vss core
.ends sacupmixer
"""


def devices():
    cells = spice.subcircuits(CELLS)
    return cells, spice.flatten(cells, "sacupmixer", stress.FIXTURE_NETS, "xdut")


def test_continuations_and_comments_are_read():
    cells, found = devices()
    assert cells["core"][0] == ["out_p", "out_n", "g", "cs", "vdd", "vss"]
    cascode = next(device for device in found if device[0] == "xdut.xc.xk1")
    assert cascode[2] == ["xdut.core_p", "vdd", "xdut.xc.d_p", "0"]
    assert cascode[3] == {"w": "5", "l": "0.15"}


def test_a_missing_subcircuit_fails():
    cells = spice.subcircuits(CELLS.replace("lo_p vdd vss core", "lo_p vdd vss nocell"))
    with pytest.raises(ValueError, match="no subcircuit nocell"):
        spice.flatten(cells, "sacupmixer", stress.FIXTURE_NETS, "xdut")


def test_a_port_count_mismatch_fails():
    cells = spice.subcircuits(CELLS)
    with pytest.raises(ValueError, match="ports"):
        spice.flatten(cells, "sacupmixer", stress.FIXTURE_NETS[:-1], "xdut")


def test_the_swing_passes_cascodes_and_capacitors_only():
    cells, found = devices()
    outputs = stress.output_nets(cells)
    assert outputs == {"xdut.core_p", "xdut.core_n"}
    nets = stress.swing_nets(found, outputs)
    assert nets == {"xdut.core_p", "xdut.core_n", "xdut.xc.d_p", "xdut.xc.bottom"}
    classes = {device["name"]: device["swing"] for device in stress.mos_devices(found, nets)}
    assert classes == {"xdut.xc.xm1": True, "xdut.xc.xk1": True, "xdut.xc.xs1": True, "xdut.xc.xi1": False}


def test_peaks_take_each_pair_and_the_forward_junction():
    device = {"name": "m", "model": "sky130_fd_pr__nfet_01v8", "size": "1/0.15", "type": "n",
              "nodes": ["d", "g", "s", "b"], "swing": True}
    phase = np.linspace(0, 2 * np.pi, 401)
    waves = {"d": 1.0 + 0.5 * np.sin(phase), "g": np.full(401, 1.8), "s": np.zeros(401), "b": np.full(401, -0.2)}
    result = stress.peaks([device], waves)[0]
    assert result["peak"]["ds"] == pytest.approx(1.5, abs=1e-4)
    assert result["peak"]["gd"] == pytest.approx(1.3, abs=1e-4)
    assert result["peak"]["gs"] == pytest.approx(1.8)
    assert result["forward"] == pytest.approx(-0.2)

    # a PMOS junction is forward where a terminal rises above the body
    flipped = dict(device, type="p")
    waves["b"] = np.full(401, 1.2)
    assert stress.peaks([flipped], waves)[0]["forward"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_device_of_a_class_leads_in_either_order(order):
    results = [
        {"model": "n", "size": "1/1", "swing": True, "peak": {"ds": 1.2, "gd": 0.4, "gs": 0.9}},
        {"model": "n", "size": "2/1", "swing": True, "peak": {"ds": 0.3, "gd": 2.1, "gs": 0.9}},
    ]
    ranked = stress.worst([results[index] for index in order], True)
    assert [(volts, pair) for volts, pair, _ in ranked] == [(2.1, "gd"), (1.2, "ds")]


def test_an_empty_class_fails():
    results = [{"model": "n", "size": "1/1", "swing": False, "peak": {"ds": 1.0, "gd": 1.0, "gs": 1.0}}]
    with pytest.raises(ValueError, match="no swing-carrying MOS"):
        stress.worst(results, True)


def test_a_short_record_fails(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("time v(a)\n0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(ValueError, match="before the window"):
        stress.waveforms(path, ["a"], stress.SETTLE)


def test_a_missing_net_fails(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("time v(a)\n0 1\n1e-9 1\n")
    with pytest.raises(ValueError, match="no column"):
        stress.waveforms(path, ["a", "b"], 0.0)
