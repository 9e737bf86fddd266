import pytest

from nepta.netlist import NetlistError, source

EXTRACTED = "* The cells of bench cutoff\n* gm_cell, extracted by Magic\n.subckt gm_cell a b vdd vss\nX0 a b vss vss n\n.ends\n"
SCHEMATIC = "* The cells of bench cutoff\n* gm_cell\n.subckt gm_cell a b vdd vss\nxota a b ota_cm\n.ends\n"
# a schematic whose own subcircuits stand between its heading and its .subckt
NESTED = ("* The cells of bench cutoff\n* gm_cell\n.subckt ota_cm a b\n* pair\nX1 a b n\n.ends ota_cm\n\n"
          ".subckt cmfb_dda a b\nX2 a b n\n.ends cmfb_dda\n\n.subckt gm_cell a b vdd vss\nxota a b ota_cm\n.ends\n")


def test_extracted_and_schematic(tmp_path):
    (tmp_path / "x.spice").write_text(EXTRACTED)
    (tmp_path / "s.spice").write_text(SCHEMATIC)
    assert source(tmp_path / "x.spice", "gm_cell") == "extracted by Magic"
    assert source(tmp_path / "s.spice", "gm_cell") == "schematic"
    (tmp_path / "n.spice").write_text(NESTED)
    assert source(tmp_path / "n.spice", "gm_cell") == "schematic"


@pytest.mark.parametrize("text", ["", SCHEMATIC + EXTRACTED, "* gm_cell\n* note\n.subckt gm_cell a b\n.ends\n",
                                  ".subckt gm_cell a b\n.ends\n", "* ota_cm\n.subckt ota_cm a b\n.ends\n",
                                  "* bias_dac\n.subckt ota_cm a b\n.ends\n.subckt gm_cell a b\n.ends\n",
                                  "* gm_cell\n.subckt ota_cm a b\n.ends\n* note\n.subckt gm_cell a b\n.ends\n"])
def test_missing_twice_or_unheaded_fails(tmp_path, text):
    (tmp_path / "c.spice").write_text(text)
    with pytest.raises(NetlistError):
        source(tmp_path / "c.spice", "gm_cell")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        source(tmp_path / "none.spice", "gm_cell")
