# -----------------------------------------------------------------------------
# test_kit.py: kit header reader and model sections
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from urvary import kit

CASES = Path(__file__).parent / "cases" / "kit"
GOOD = (CASES / "header_good.lib").read_text()


def test_header_fields():
    header = kit.parse_header(GOOD)
    assert header["library"] == "nokit_cells__tt_025C_1v80"
    assert header["capacitive_load_unit"] == [1.0, "pf"]
    assert header["slew_upper_threshold_pct_rise"] == 80.0
    assert header["operating_conditions"]["voltage"] == 1.8
    assert header["voltage_map"] == {"VGND": 0.0, "VPWR": 1.8}
    assert header["driver_waveform"]["values"][1] == [0.0, 0.41666667, 0.83333333]
    assert kit.ramp_fraction(header) == pytest.approx(0.6)


def test_garbled_line_fails():
    text = GOOD.replace("time_unit : \"1ns\";", "time_unit = 1ns")
    with pytest.raises(kit.KitError, match="unparsed header line"):
        kit.parse_header(text)


def test_unknown_statement_fails():
    text = GOOD.replace("technology(\"cmos\");", "technology(\"cmos\");\n    mystery(1, 2);")
    with pytest.raises(kit.KitError, match="unknown statement"):
        kit.parse_header(text)


@pytest.mark.parametrize("field", ["slew_derate_from_library", "slew_lower_threshold_pct_rise",
                                   "nom_voltage", "time_unit"])
def test_missing_field_fails(field):
    text = "\n".join(line for line in GOOD.splitlines() if not line.strip().startswith(field))
    with pytest.raises(kit.KitError, match=field):
        kit.parse_header(text)


def test_missing_cell_fails():
    text = GOOD.split("    cell (")[0]
    with pytest.raises(kit.KitError, match="no cell group"):
        kit.parse_header(text)


def test_bent_driver_waveform_fails():
    header = kit.parse_header(GOOD.replace("0.4166666700, 0.8333333300", "0.5000000000, 0.8333333300"))
    with pytest.raises(kit.KitError, match="straight ramp"):
        kit.ramp_fraction(header)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="nokit"):
        kit.liberty_path(kit="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.model_section("tt", kit="nokit")


def test_kit_header_and_sections(tmp_path):
    header = kit.setup(tmp_path)
    assert header["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header["slew_derate_from_library"] == 1.0
    assert kit.ramp_fraction(header) == pytest.approx(0.6)
    mismatch = (tmp_path / "kit" / "models_tt_mm.spice").read_text()
    assert ".param MC_MM_SWITCH=1" in mismatch
    assert ".lib" not in mismatch.replace(".lib.spice", "")
    plain = (tmp_path / "kit" / "models_tt.spice").read_text()
    assert ".param MC_MM_SWITCH=0" in plain
    for line in plain.splitlines():
        if line.startswith(".include"):
            assert Path(line.split()[1]).is_file()


def test_missing_section_fails():
    with pytest.raises(kit.KitError, match="no section"):
        kit.model_section("nosuchcorner")


def test_cell_area_from_lef():
    assert kit.cell_area("sky130_fd_sc_hd__dlxtp_1") == pytest.approx(5.52 * 2.72)
    with pytest.raises(kit.KitError):
        kit.cell_area("sky130_fd_sc_hd__nocell_1")
