# Corner header tests

import pytest

from sacupmixer import kit


def include_names(lines):
    return [line.split("/")[-1] for line in lines if line.startswith(".include")]


# corners from the limits

def test_corners_come_from_the_limits():
    corners = kit.corners()
    assert set(corners) == {"tt_1v80_27C", "ss_1v62_85C", "ss_1v62_n40C", "ff_1v98_n40C"}
    assert corners["ff_1v98_n40C"] == kit.Corner("ff_1v98_n40C", "ff", 1.98, -40, "low", "low")


def test_process_names_one_corner():
    assert kit.corner_for_process("ff").name == "ff_1v98_n40C"
    assert kit.corner_for_process("tt").name == "tt_1v80_27C"
    assert kit.lookup("ff").name == "ff_1v98_n40C"
    assert kit.lookup("ss_1v62_85C").name == "ss_1v62_85C"


def test_ambiguous_process_fails():
    with pytest.raises(kit.KitError, match="ambiguous"):
        kit.corner_for_process("ss")
    with pytest.raises(kit.KitError, match="ambiguous"):
        kit.lookup("ss")


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.corner("xx_1v50_99C")
    with pytest.raises(kit.KitError):
        kit.lookup("xx")


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]]\nname = \"tt_1v80_27C\"\nprocess = \n")
    with pytest.raises(kit.KitError):
        kit.corners(limits)
    limits.write_text("[[corner]]\nname = \"tt_1v80_27C\"\nprocess = \"tt\"\n")
    with pytest.raises(kit.KitError, match="incomplete"):
        kit.corners(limits)
    with pytest.raises(kit.KitError, match="no such"):
        kit.corners(tmp_path / "missing.toml")


# header

def test_fast_cold_header():
    lines = kit.header_lines(kit.corner("ff_1v98_n40C"))
    print("\n".join(lines))
    assert lines[0] == "* run at ff, 1.98 V, -40 C, res low, cap low"
    names = include_names(lines)
    assert "parameters_fet_ff.spice" in names
    assert "ff.spice" in names
    assert "parameters_res_low.spice" in names
    assert "parameters_cap_low.spice" in names
    assert "res_low__cap_low.spice" in names
    assert ".temp -40" in lines
    assert ".param vdd=1.98" in lines
    assert not any("_tt" in name or "_ss" in name or "high" in name or "nom" in name for name in names)


def test_typical_header_has_nominal_res_and_cap():
    lines = kit.header_lines(kit.corner("tt_1v80_27C"))
    names = include_names(lines)
    assert lines[0] == "* run at tt, 1.8 V, 27 C"
    assert "parameters_res_nom.spice" in names
    assert "res_typical__cap_typical__lin.spice" in names
    assert ".temp 27" in lines and ".param vdd=1.8" in lines


def test_header_is_written(tmp_path):
    path = kit.write_header(kit.corner("ss_1v62_85C"), tmp_path / "header.spice")
    text = path.read_text()
    assert ".temp 85\n" in text and ".param vdd=1.62\n" in text
    assert "res_high__cap_high.spice" in text


# missing kit

def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.header_lines(kit.corner("tt_1v80_27C"))


def test_folder_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not hold"):
        kit.header_lines(kit.corner("tt_1v80_27C"))
    with pytest.raises(kit.KitError, match="does not hold the nokit kit"):
        kit.header_lines(kit.corner("tt_1v80_27C"), kit="nokit")


def test_kit_with_a_file_missing_fails(tmp_path):
    folder = tmp_path / "nokit" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_fet_tt.spice").write_text("* empty\n")
    with pytest.raises(kit.KitError, match="parameters_res_nom.spice"):
        kit.header_lines(kit.corner("tt_1v80_27C"), pdk_root=tmp_path, kit="nokit")
