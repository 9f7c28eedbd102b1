import numpy as np
import pytest

from kokab import bench
from kokab.ngspice import SimulationError


def session_log(states):
    """A session log with one marker and one state block per code."""
    lines = ["Circuit: kokab ac_codes", "Note: Starting dynamic gmin stepping"]
    for code, offset in states.items():
        lines.append(f"trim code {code}")
        lines += [f"{name} = {offset:g}" for name in bench.STATE]
        lines.append("No. of Data Rows : 270")
    return "\n".join(lines) + "\n"


# SECTIONS BY CODE
def test_each_code_keeps_its_own_state():
    sections = bench.code_sections(session_log({3: 0.0012, 12: -0.0034}))
    assert sorted(sections) == [3, 12]
    assert "state_cm_a1 = 0.0012" in sections[3] and "-0.0034" not in sections[3]
    assert "state_gp_a2 = -0.0034" in sections[12] and "0.0012" not in sections[12]


def test_marker_inside_a_line_is_not_a_section():
    assert bench.code_sections("echo trim code 4 = 1\nstate = 1\n") == {}


# STATE CHECK PER CODE
def test_code_out_of_regulation_fails_alone():
    sections = bench.code_sections(session_log({0: 0.002, 1: 0.05}))
    bench.check_state(sections[0], "ac_code0")
    with pytest.raises(SimulationError, match="ac_code1 settled out of regulation"):
        bench.check_state(sections[1], "ac_code1")


def test_missing_code_fails():
    sections = bench.code_sections(session_log({0: 0.002}))
    with pytest.raises(SimulationError, match="missing"):
        bench.check_state(sections.get(7, ""), "ac_code7")


def test_repeated_codes_are_refused():
    with pytest.raises(ValueError, match="repeated"):
        bench.biquad_sweep(None, [2, 2])


# DRAWN CELLS
EXTRACTED = ".subckt ota_core inp inn\nX0 a b c d sg13_lv_nmos w=1u l=1u\n.ends ota_core\n"
EXTRACTED_A2 = EXTRACTED.replace("ota_core", "ota_core_a2")
SCHEMATIC = ".subckt ota_shift xp xn\n.ends ota_shift\n"


def test_drawn_cells_come_from_layout_keys():
    assert bench.drawn_cells(bench.CONFIG) == ["ota_core", "ota_core_a2"]


def test_netlist_without_a_drawn_cell_is_found():
    assert bench.missing_cells(SCHEMATIC, ["ota_core"]) == ["ota_core"]
    assert bench.missing_cells(EXTRACTED + SCHEMATIC, ["ota_core"]) == []
    assert bench.missing_cells(".subckt ota_core_a2 a\n.ends\n", ["ota_core"]) == ["ota_core"]


def test_run_fails_on_a_netlist_that_lacks_a_drawn_cell(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit, match="drawn cells ota_core, ota_core_a2 "):
        bench.Run(bench.CONFIG)
    netlist.write_text(EXTRACTED + SCHEMATIC)
    with pytest.raises(SystemExit, match="drawn cells ota_core_a2 "):
        bench.Run(bench.CONFIG)
    netlist.write_text(EXTRACTED + EXTRACTED_A2 + SCHEMATIC)
    assert bench.Run(bench.CONFIG).netlist == netlist


# OP-AMP MAP
def test_each_opamp_is_its_wrapper_in_kokab_and_holds_its_core():
    kokab = (bench.ROOT / "cells" / "kokab.spice").read_text()
    for opamp in bench.OPAMPS.values():
        line = next(line for line in kokab.splitlines() if line.split()[:1] == [opamp.instance])
        pins = line.split(";")[0].split()
        assert pins[-1] == opamp.wrapper
        assert tuple(pins[3:5]) == opamp.inputs and tuple(pins[5:7]) == opamp.outputs
        wrapper = (bench.ROOT / "cells" / f"{opamp.wrapper}.spice").read_text()
        core = next(line for line in wrapper.splitlines() if line.startswith("xcore "))
        assert core.split(";")[0].split()[-1] == opamp.core


def test_check_step_takes_a_fine_window():
    time = np.concatenate([np.arange(0, 4e-6, 100e-9), np.arange(4e-6, 5e-6 + 1e-12, 0.5e-9)])
    assert bench.check_step(time, 4e-6, 1e-9) == pytest.approx(0.5e-9)


def test_check_step_fails_a_coarse_window():
    time = np.arange(0, 5e-6 + 1e-12, 100e-9)
    with pytest.raises(SimulationError):
        bench.check_step(time, 4e-6, 1e-9)


def test_shift_probes_follow_the_opamps(monkeypatch):
    import sys
    sys.path.insert(0, str(bench.ROOT / "benches"))
    import gain

    moved = {"a1": bench.OPAMPS["a1"]._replace(instance="xfirst"),
             "a2": bench.OPAMPS["a2"]._replace(instance="xsecond")}
    monkeypatch.setattr(bench, "OPAMPS", moved)
    probes = dict(gain.shift_probes())
    assert set(probes) == {"gn1", "gp1", "gn2", "gp2"}
    assert "xdut.xfirst.gpp" in probes["gp1"] and "xdut.xsecond.gnn" in probes["gn2"]
