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
