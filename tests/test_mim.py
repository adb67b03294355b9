# ==============================================================================
# test_mim.py    Shielded top-plate capacitance of the MIM units
# ==============================================================================

from pathlib import Path

import pytest

from ciegm import mim
from layout import core

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """* intcap, extracted
.subckt ota inp inn out vbp vdd vss
Cw0 plate vss 9e-12
.ends ota
.subckt intcap top vss
X0 plate vss sky130_fd_pr__cap_mim_m3_1 l=30.58 w=30.58
Cw4 top vss 2.9e-15
Cw5 plate vss 1.25e-12
.ends intcap
"""


def capacitor(text, name):
    return next(line.split()[3] for line in text.splitlines() if line.startswith(name + " "))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_area_term_is_taken_from_the_plate_capacitor():
    # 10 000 um2 at 84.03 aF/um2 is 0.8403 pF.
    corrected, removed = mim.shielded(NETLIST, 10000.0)
    assert removed == pytest.approx(0.8403e-12, rel=1e-12)
    assert float(capacitor(corrected, "Cw5")) == pytest.approx(0.4097e-12, rel=1e-5)
    assert capacitor(corrected, "Cw4") == "2.9e-15"
    assert capacitor(corrected, "Cw0") == "9e-12"


def test_either_node_order_and_suffixed_values():
    text = NETLIST.replace("Cw5 plate vss 1.25e-12", "Cw5 vss plate 1.25p")
    corrected, _ = mim.shielded(text, 10000.0)
    assert float(capacitor(corrected, "Cw5")) == pytest.approx(0.4097e-12, rel=1e-5)
    assert mim.farads("820f") == pytest.approx(0.82e-12)
    assert mim.farads("1.25pF") == pytest.approx(1.25e-12)


def test_schematic_intcap_has_no_plate_capacitor():
    schematic = NETLIST.replace("Cw5 plate vss 1.25e-12\n", "")
    assert mim.plate_capacitors(schematic)[1] == []
    lines, found = mim.plate_capacitors(NETLIST)
    assert [lines[k].split()[0] for k in found] == ["Cw5"]


def test_drawn_area_is_the_top_plates_over_capm(tmp_path, monkeypatch):
    monkeypatch.setattr(core, "OUT", tmp_path)
    core.draw_intcap()
    plates = core.MIM_UNITS * (core.MIM_SIDE - 2 * core.MIM_TOP) ** 2
    area = mim.shielded_area(tmp_path / "intcap.gds")
    # the plates, and the ends of the straps between them over capm
    assert plates < area < 1.01 * plates


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_missing_cell_fails():
    with pytest.raises(mim.MimError, match="0 subcircuits"):
        mim.shielded(NETLIST.replace("intcap", "other"), 10000.0)


def test_missing_or_doubled_capacitor_fails():
    with pytest.raises(mim.MimError, match="0 capacitors"):
        mim.shielded(NETLIST.replace("Cw5 plate vss", "Cw5 plate top"), 10000.0)
    with pytest.raises(mim.MimError, match="2 capacitors"):
        mim.shielded(NETLIST.replace("Cw4 top vss", "Cw4 plate vss"), 10000.0)


def test_garbled_value_fails():
    with pytest.raises(mim.MimError, match="not a capacitance"):
        mim.shielded(NETLIST.replace("1.25e-12", "1.2x5"), 10000.0)


def test_term_larger_than_the_capacitor_fails():
    with pytest.raises(mim.MimError, match="less than"):
        mim.shielded(NETLIST, 20000.0)


def test_unreadable_or_empty_drawing_fails(tmp_path):
    with pytest.raises(mim.MimError):
        mim.shielded_area(tmp_path / "none.gds")
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(mim.MimError, match="no met4 over capm"):
        mim.shielded_area(tmp_path / "empty.gds")
