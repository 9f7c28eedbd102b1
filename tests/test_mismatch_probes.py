import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("mismatch", Path(__file__).resolve().parent.parent / "benches" / "mismatch.py")
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)

FLAT = """* ota_core, extracted by Magic
.subckt ota_core inp inn outp outn xp xn gnp gnn gpp gpn vcm vtail vdd vss
X0 vss gnp outp vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
X1 outp gnp vss vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
X2 outn gnn vss vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
X3 vss vss vss vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
X4 outp gpp vdd vdd sg13_lv_pmos ad=0.57p w=3u l=0.13u
X5 vdd gpn outn vdd sg13_lv_pmos ad=0.57p w=3u l=0.13u
X6 outp gnp xp vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
Cw0 gnn gnp 5.8e-16
.ends ota_core
"""


def test_fingers_of_a_flat_core_in_either_order():
    found = mismatch.output_fingers(FLAT)
    assert found == {"mnp": ["x0", "x1"], "mnn": ["x2"], "mpp": ["x4"], "mpn": ["x5"]}


def test_schematic_devices_keep_their_paths():
    schematic = ".subckt ota_output outp outn gnp gnn gpp gpn vdd vss\n.ends ota_output\n"
    assert mismatch.output_fingers(schematic)["mpn"] == ["xoutput.xmpn"]


def test_probe_sums_every_finger():
    quantities = {label: (expression, vectors) for label, _, expression, vectors in mismatch.probes(mismatch.output_fingers(FLAT))}
    expression, vectors = quantities["a2_mnp"]
    assert vectors == ["@n.xdut.xa2.xcore.x0.nsg13_lv_nmos[ids]", "@n.xdut.xa2.xcore.x1.nsg13_lv_nmos[ids]"]
    assert expression == " + ".join(vectors)


def test_core_without_an_output_finger_fails():
    with pytest.raises(ValueError, match="no finger of mpn"):
        mismatch.output_fingers(FLAT.replace("X5 vdd gpn outn", "X5 vdd gpn xn"))


def test_netlist_without_the_core_fails():
    with pytest.raises(ValueError, match="neither"):
        mismatch.output_fingers(".subckt ota_shift a b\n.ends ota_shift\n")
