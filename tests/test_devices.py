import importlib.util
from pathlib import Path

import pytest

from kokab import bench, devices

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


OPAMPS = {
    "a1": bench.Opamp("xa1", "ota", "ota_core", ("vg1p", "vg1n"), ("bpp", "bpn")),
    "a2": bench.Opamp("xa2", "ota_a2", "ota_core_a2", ("vg2p", "vg2n"), ("lpp", "lpn")),
}

# A2's core differs from A1's in its output device only (6 um in three fingers, against 4 um in two)
DRAWN = """
.subckt ota vdd vss inp inn outp outn vtail vcasc
xcore inp inn inp inn outp outn xp xn gnp vtail vcasc tail vdd vss ota_core
xbias vtail vdd vss ota_bias
.ends ota
.subckt ota_a2 vdd vss inp inn outp outn vtail vcasc
xcore inp inn inp inn outp outn xp xn gnp vtail vcasc tail vdd vss ota_core_a2
xbias vtail vdd vss ota_bias
.ends ota_a2
.subckt ota_bias vtail vdd vss
xm1 vtail vtail vss vss sg13_lv_nmos w=4u l=1u
xr1 vdd vtail vss rppd w=1u l=10u
.ends ota_bias
.subckt ota_core inp inn ffp ffn outp outn xp xn gnp vtail vcasc tail vdd vss
xinput inp inn xp xn vtail vcasc tail vss ota_input
xff ffp ffn outp outn vtail vss ota_ff
xoutput outp gnp vss ota_output
.ends ota_core
.subckt ota_core_a2 inp inn ffp ffn outp outn xp xn gnp vtail vcasc tail vdd vss
xinput inp inn xp xn vtail vcasc tail vss ota_input
xff ffp ffn outp outn vtail vss ota_ff
xoutput outp gnp vss ota_output_a2
.ends ota_core_a2
.subckt ota_input inp inn xp xn vtail vcasc tail vss
xm1a dp inp tail vss sg13_lv_nmos w=20u l=1u ng=2  ; pair
xm1b dn inn tail vss sg13_lv_nmos w=20u l=1u ng=2
xm5a xp vcasc dp vss sg13_lv_nmos w=8u l=0.3u
xm5b xn vcasc dn vss sg13_lv_nmos w=8u l=0.3u
xm2 tail vtail vss vss sg13_lv_nmos
+ w=8u l=1u ng=2
.ends ota_input
.subckt ota_ff ffp ffn outp outn vtail vss
xm4a outn ffp tailff vss sg13_lv_nmos w=8u l=0.5u
xm4b outp ffn tailff vss sg13_lv_nmos w=8u l=0.5u
xm5 tailff vtail vss vss sg13_lv_nmos w=8u l=1u ng=2
.ends ota_ff
.subckt ota_output outp gnp vss
xmnp outp gnp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends ota_output
.subckt ota_output_a2 outp gnp vss
xmnp outp gnp vss vss sg13_lv_nmos w=6u l=0.13u ng=3
.ends ota_output_a2
"""

COMMON = """X1 xinput_dp inp tail vss sg13_lv_nmos w=10u l=1u
X2 tail inp xinput_dp vss sg13_lv_nmos w=10u l=1u
X3 xinput_dn inn tail vss sg13_lv_nmos w=10u l=1u
X4 xinput_dn inn tail vss sg13_lv_nmos w=10u l=1u
X5 xp vcasc xinput_dp vss sg13_lv_nmos w=8u l=0.3u
X6 xinput_dn vcasc xn vss sg13_lv_nmos w=8u l=0.3u
X7 tail vtail vss vss sg13_lv_nmos w=4u l=1u
X8 vss vtail tail vss sg13_lv_nmos w=4u l=1u
X9 outn ffp xff_tailff vss sg13_lv_nmos w=8u l=0.5u
X10 xff_tailff ffn outp vss sg13_lv_nmos w=8u l=0.5u
X11 xff_tailff vtail vss vss sg13_lv_nmos w=4u l=1u
X12 xff_tailff vtail vss vss sg13_lv_nmos w=4u l=1u
X13 tail tail tail vss sg13_lv_nmos w=4u l=1u
"""

EXTRACTED = f"""* ota_core, extracted by Magic
.subckt ota_core inp inn ffp ffn outp outn xp xn gnp vtail vcasc tail vdd vss
{COMMON}X14 vss gnp outp vss sg13_lv_nmos w=2u l=0.13u
X15 outp gnp vss vss sg13_lv_nmos w=2u l=0.13u
C0 gnp vss 1f
.ends ota_core
* ota_core_a2, extracted by Magic
.subckt ota_core_a2 inp inn ffp ffn outp outn xp xn gnp vtail vcasc tail vdd vss
{COMMON}X20 outp gnp vss vss sg13_lv_nmos w=2u l=0.13u
X21 vss gnp outp vss sg13_lv_nmos w=2u l=0.13u
X22 outp gnp vss vss sg13_lv_nmos w=2u l=0.13u
.ends ota_core_a2
"""


def drawn():
    return devices.definitions(DRAWN)


def test_each_opamp_takes_its_own_core():
    found = devices.core_devices(EXTRACTED, drawn(), OPAMPS)
    assert devices.find(found["a1"], "xoutput.xmnp").fingers == ("xcore.x14", "xcore.x15")
    assert devices.find(found["a2"], "xoutput.xmnp").fingers == ("xcore.x20", "xcore.x21", "xcore.x22")


def test_fingers_group_by_nets_in_either_order():
    found = {device.name: device for device in devices.core_devices(EXTRACTED, drawn(), OPAMPS)["a1"]}
    assert found["xcore.xinput.xm1a"].fingers == ("xcore.x1", "xcore.x2")
    assert found["xcore.xff.xm5"].fingers == ("xcore.x11", "xcore.x12")
    assert all("xcore.x13" not in device.fingers for device in found.values())
    assert {name: device.group for name, device in found.items() if device.group} == {
        "xcore.xinput.xm1a": "pair", "xcore.xinput.xm1b": "pair",
        "xcore.xinput.xm5a": "cascode", "xcore.xinput.xm5b": "cascode",
        "xcore.xinput.xm2": "tail", "xcore.xff.xm5": "tail",
        "xcore.xff.xm4a": "ff", "xcore.xff.xm4b": "ff"}


def test_schematic_core_keeps_its_paths():
    found = devices.core_devices(DRAWN, drawn(), OPAMPS)
    assert devices.find(found["a2"], "xinput.xm2").fingers == ("xcore.xinput.xm2",)


def test_leaf_devices_leave_the_core_out():
    found = devices.leaf_devices(drawn(), OPAMPS)
    assert [device.fingers for device in found["a2"]] == [("xbias.xm1",)]


def test_core_missing_from_the_netlist_fails():
    one = EXTRACTED.split("* ota_core_a2")[0]
    with pytest.raises(ValueError, match="ota_core_a2, the core of a2"):
        devices.core_devices(one, drawn(), OPAMPS)


def test_finger_on_other_nets_fails():
    with pytest.raises(ValueError, match="matches no schematic device"):
        devices.core_devices(EXTRACTED.replace("X15 outp gnp vss", "X15 outp gnp xn"), drawn(), OPAMPS)


def test_missing_finger_fails():
    with pytest.raises(ValueError, match="add up to 2 um, not 4 um"):
        devices.core_devices(EXTRACTED.replace("X15 outp gnp vss vss", "X15 vss vss vss vss"), drawn(), OPAMPS)
