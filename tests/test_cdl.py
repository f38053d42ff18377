# ==============================================================================
# test_cdl.py : reader of the cells' CDL
# ==============================================================================

import pytest

from ucslice import cdl, rules


def write(tmp_path, text, name="ucONE"):
    path = tmp_path / f"{name}.cdl"
    path.write_text(text)
    return path


def test_inverter_schematic():
    cell = cdl.read(rules.ROOT / "cells" / "ucINV_X1.cdl")
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.pininfo == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert cell.device("MN0").um("w") == 0.74
    assert cell.device("MP0").um("w") == 1.12
    assert cell.device("MP0").um("l") == 0.13
    assert cell.storage == []


@pytest.mark.parametrize("text, um", [("740.00n", 0.74), ("1.12u", 1.12), ("0.13e-6", 0.13),
                                      ("130n", 0.13)])
def test_sizes_in_um(text, um):
    device = cdl.Device("M0", ["D", "G", "S", "B"], "sg13_lv_nmos", {"w": text})
    assert device.um("w") == pytest.approx(um)


def test_continuation_and_storage(tmp_path):
    path = write(tmp_path, ".SUBCKT ucONE A Z\n*.STORAGE Z X Z\nM0 X A VSS VSS sg13_lv_nmos\n"
                           "+ w=0.5u l=0.13u\n.ENDS\n")
    cell = cdl.read(path)
    assert cell.device("M0").um("w") == 0.5
    assert cell.storage == ["Z", "X"]


@pytest.mark.parametrize("text, message", [
    (".SUBCKT ucONE A\nM0 A A VSS VSS sg13_lv_nmos w\n.ENDS\n", "cannot read 'w'"),
    (".SUBCKT ucONE A\nM0 A A VSS\n.ENDS\n", "cannot read the device line"),
    (".SUBCKT ucONE A\nR0 A B 1k\n.ENDS\n", "cannot read"),
    (".SUBCKT ucONE A\n*.PININFO A:Q\n.ENDS\n", "PININFO entry 'A:Q'"),
    (".SUBCKT ucONE A\nM0 A A VSS VSS sg13_lv_nmos w=1x\n.ENDS\n", "cannot read the value"),
    (".SUBCKT ucONE A\n", "is not closed by .ENDS"),
    (".SUBCKT ucTWO A\n.ENDS\n", "no .SUBCKT ucONE"),
])
def test_garbled_schematic_fails(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(cdl.CdlError, match=message):
        cell = cdl.read(path)
        cell.device("M0").um("w")


def test_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="missing"):
        cdl.read(tmp_path / "ucNONE.cdl")


def test_missing_size_fails():
    device = cdl.Device("M0", ["D", "G", "S", "B"], "sg13_lv_nmos", {})
    with pytest.raises(cdl.CdlError, match="has no w"):
        device.um("w")
