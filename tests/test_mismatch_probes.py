import pytest

from kokab import bench, devices
from test_devices import EXTRACTED, OPAMPS, drawn, load

mismatch = load("mismatch")


@pytest.fixture
def two_cores(monkeypatch):
    monkeypatch.setattr(bench, "OPAMPS", OPAMPS)
    monkeypatch.setattr(devices, "schematic", drawn)
    monkeypatch.setattr(mismatch, "OUTPUT_DEVICES", {"mnp": "nmos"})


def test_each_opamp_probes_its_own_core(two_cores):
    assert mismatch.output_fingers(EXTRACTED) == {"a1": {"mnp": ("xcore.x14", "xcore.x15")},
                                                 "a2": {"mnp": ("xcore.x20", "xcore.x21", "xcore.x22")}}


def test_probe_sums_every_finger(two_cores):
    quantities = {label: (expression, vectors) for label, _, expression, vectors in mismatch.probes(mismatch.output_fingers(EXTRACTED))}
    expression, vectors = quantities["a2_mnp"]
    assert vectors == [f"@n.xdut.xa2.xcore.x{index}.nsg13_lv_nmos[ids]" for index in (20, 21, 22)]
    assert expression == " + ".join(vectors)
    assert quantities["a1_mnp"][1][0] == "@n.xdut.xa1.xcore.x14.nsg13_lv_nmos[ids]"


def test_schematic_devices_keep_their_paths():
    schematic = "".join((bench.ROOT / "cells" / f"{cell}.spice").read_text()
                        for cell in ("ota_core", "ota_core_a2", "ota_input", "ota_input_a2", "ota_ff", "ota_output"))
    assert mismatch.output_fingers(schematic)["a2"]["mpn"] == ("xcore.xoutput.xmpn",)


def test_core_without_an_output_finger_fails(two_cores):
    with pytest.raises(ValueError, match="no finger of xoutput.xmnp"):
        mismatch.output_fingers(EXTRACTED.replace("X20 outp gnp vss", "X20 vss vss vss")
                                .replace("X21 vss gnp outp", "X21 vss vss vss").replace("X22 outp gnp vss", "X22 vss vss vss"))


def test_netlist_without_the_core_fails():
    with pytest.raises(ValueError, match="does not define ota_core"):
        mismatch.output_fingers(".subckt ota_shift a b\n.ends ota_shift\n")
