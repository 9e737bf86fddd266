import pytest

from nepta.devices import NetlistError, transistors

FLAT = """* gm_cell, extracted by Magic
.subckt gm_cell inp outp rng vdd vss
X0 outp inp xota_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=9 l=2.25
X1 outp rng vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=1.7 l=0.35
X2 xota_r vss vss sky130_fd_pr__res_high_po_0p69 l=1
.ends
"""

NESTED = """* gm_cell
.subckt gm_cell inp outp rng vdd vss
xota inp outp rng vdd vss ota_cm
.ends gm_cell
.subckt ota_cm a y r vdd vss
XM1 y a tail vss sky130_fd_pr__nfet_01v8_lvt L=2.25 W=9 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
XMS y r vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.7
.ends
"""


def test_flat_cell(tmp_path):
    (tmp_path / "c.spice").write_text(FLAT)
    devices = transistors(tmp_path / "c.spice", "gm_cell")
    assert [(d.path, d.drain, d.gate, d.source) for d in devices] == [
        ("x0", "outp", "inp", "xota_tail"), ("x1", "outp", "rng", "vdd")]
    assert devices[0].parameter("xip.xg1", "vds") == "@m.xip.xg1.x0.msky130_fd_pr__nfet_01v8_lvt[vds]"


def test_nested_cell_names_nets_as_the_cell_does(tmp_path):
    (tmp_path / "c.spice").write_text(NESTED)
    devices = transistors(tmp_path / "c.spice", "gm_cell")
    assert [(d.path, d.drain, d.gate, d.source) for d in devices] == [
        ("xota.xm1", "outp", "inp", "xota/tail"), ("xota.xms", "outp", "rng", "vdd")]


@pytest.mark.parametrize("text", ["", FLAT.replace(".ends", ""), FLAT + FLAT, FLAT.replace("X0 outp inp", "X0 outp")])
def test_missing_open_twice_or_short_fails(tmp_path, text):
    (tmp_path / "c.spice").write_text(text)
    with pytest.raises(NetlistError):
        transistors(tmp_path / "c.spice", "gm_cell")
