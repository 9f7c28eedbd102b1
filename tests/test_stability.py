import importlib.util
import re
import types
from pathlib import Path

import numpy as np
import pytest

from kokab import bench, ngspice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("stability", ROOT / "benches" / "stability.py")
stability = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stability)

CMFB_RUN = types.SimpleNamespace(netlist=ROOT / "cells" / "ota_cmfb.spice")


def subckt_names(text):
    return re.findall(r"^\.subckt (\S+)", text, re.M)


# ONE WRAPPER FOR BOTH
@pytest.fixture
def one_wrapper(tmp_path, monkeypatch):
    """Cells in which A2 takes A1's wrapper ota and core ota_core, as before A2 had its own."""
    cells = ROOT / "cells"
    kokab = (cells / "kokab.spice").read_text()
    kokab = re.sub(r"^(xa2 .*) ota_a2$", r"\1 ota", kokab, flags=re.M)
    assert re.search(r"^xa2 .* ota$", kokab, re.M)
    (tmp_path / "ota.spice").write_text((cells / "ota.spice").read_text())
    (tmp_path / "kokab.spice").write_text(kokab)
    monkeypatch.setattr(stability, "CELLS", tmp_path)
    opamps = dict(bench.OPAMPS)
    opamps["a2"] = opamps["a2"]._replace(wrapper="ota", core="ota_core")
    monkeypatch.setattr(bench, "OPAMPS", opamps)
    return opamps


def test_one_wrapper_gives_one_copy_for_both_opamps(one_wrapper):
    text, _ = stability.broken_cells(CMFB_RUN)
    assert subckt_names(text) == ["ota_cmfb_break", "ota_break", "kokab_break"]
    for opamp in bench.OPAMPS.values():
        assert stability.master(text, "kokab_break", opamp.instance) == "ota_break"


def test_each_wrapper_is_broken_in_its_own_copy():
    text, ports = stability.broken_cells(CMFB_RUN)
    assert subckt_names(text) == ["ota_cmfb_break", "ota_break", "ota_a2_break", "kokab_break"]
    assert stability.master(text, "kokab_break", "xa1") == "ota_break"
    assert stability.master(text, "kokab_break", "xa2") == "ota_a2_break"
    assert stability.master(text, "ota_break", "xcore") == "ota_core"
    assert stability.master(text, "ota_a2_break", "xcore") == "ota_core_a2"

    # Both copies carry every break, and every probe lands on a port of kokab_break
    for copy in ("ota_break", "ota_a2_break"):
        body = stability.subckt(text, copy)
        assert "ota_cmfb_break" in body and "xp_xinputcm_xhold_xshift" in body
    top = stability.subckt(text, "kokab_break").splitlines()[0].split()[2:]
    for site, (x, y) in stability.sites().items():
        assert x in top and y in top, site
    assert set(ports) <= set(top)


def test_wrapper_that_holds_another_core_is_refused(monkeypatch):
    opamps = dict(bench.OPAMPS)
    opamps["a2"] = opamps["a2"]._replace(core="ota_core")
    monkeypatch.setattr(bench, "OPAMPS", opamps)
    with pytest.raises(ValueError, match="ota_core_a2 as xcore"):
        stability.broken_cells(CMFB_RUN)


# FIRST-STAGE COMMON-MODE PROBE
def test_every_reader_of_xp_and_xn_leaves_the_core():
    # A reader left on the core's side would keep a common-mode loop closed past the probe
    text, _ = stability.broken_cells(CMFB_RUN)
    original = stability.subckt((ROOT / "cells" / "ota.spice").read_text(), "ota").splitlines()[1:-1]
    broken = stability.subckt(text, "ota_break").splitlines()[1:-1]
    for net in ("xp", "xn"):
        readers = {line.split()[0] for line in original if net in stability.code_part(line).split()[1:]}
        assert readers == {"xcore", *stability.READERS}
        kept = {line.split()[0] for line in broken if net in stability.code_part(line).split()[1:]}
        assert kept == {"xcore"}


def test_stage1_probe_drives_both_sides_in_phase_from_the_core():
    loops = stability.loops()
    sites = stability.sites()
    for amplifier, opamp in bench.OPAMPS.items():
        assert loops[f"stage1_cm_{amplifier}"] == {f"{amplifier}_xp": 1, f"{amplifier}_xn": 1}
        assert sites[f"{amplifier}_xp"] == (f"{opamp.instance}_xp", f"{opamp.instance}_xp_xinputcm_xhold_xshift")


# GROUPED MARGINS
def pole_pair(freq, second):
    s = 2j * np.pi * freq
    return 1000 / ((1 + s / (2 * np.pi * 10e3)) * (1 + s / (2 * np.pi * second)))


def test_reference_figure_is_the_lowest_of_three(capsys):
    freq = np.logspace(3, 9, 301)
    gains = {f"{name}_a1": pole_pair(freq, second)
             for name, second in (("refn", 40e6), ("refp", 10e6), ("refb", 20e6))}
    figures = stability.summary(freq, gains)
    assert figures["pm_ref_a1_deg"] == pytest.approx(figures["pm_refp_a1_deg"])
    assert figures["pm_ref_a1_deg"] < min(figures["pm_refn_a1_deg"], figures["pm_refb_a1_deg"])

    # A reference loop with no crossover leaves the figure out and says why
    gains["refb_a1"] = 1e-4 * gains["refb_a1"]
    figures = stability.summary(freq, gains)
    assert "pm_ref_a1_deg" not in figures
    printed = capsys.readouterr().out
    assert "no crossover in loop refb_a1" in printed
    assert "pm_ref_a1_deg not given, no crossover in refb_a1" in printed


# COMMON-MODE PROBE IN NGSPICE
GM1, R1, C1 = 1e-3, 100e3, 10e-12
GM2, R2, C2 = 1e-3, 20e3, 100e-15
R3, C3 = 20e3, 60e-15
GD, RD = 5e-3, 2e3  # differential path and load, which a common-mode probe must not see


def pair_deck():
    # Two halves of the transconductor loop of the loop tests. The first stage's mean drives
    # both second stages, and a differential path and load are added between the halves.
    lines = ["pair of loops broken by two Tian probes"]
    for side in ("p", "n"):
        lines += [f"g1{side} 0 a{side} y{side} 0 {GM1}", f"r1{side} a{side} 0 {R1}", f"c1{side} a{side} 0 {C1}",
                  f"gm{side}p x{side} 0 ap 0 {GM2 / 2}", f"gm{side}n x{side} 0 an 0 {GM2 / 2}",
                  f"r2{side} x{side} 0 {R2}", f"c2{side} x{side} 0 {C2}",
                  f"r3{side} y{side} 0 {R3}", f"c3{side} y{side} 0 {C3}",
                  f"vprobe_{side} x{side} y{side} dc 0 ac 0", f"iprobe_{side} 0 x{side} dc 0 ac 0"]
    lines += [f"gdp xp 0 ap an {GD}", f"gdn xn 0 an ap {GD}", f"rd xp xn {RD}"]

    control, previous = [".control"], None
    for side in ("p", "n"):
        for kind in ("v", "i"):
            source = f"{kind}probe_{side}"
            if previous:
                control.append(f"alter {previous} acmag=0")
            control += [f"alter {source} acmag=1", "ac dec 50 1k 10g",
                        f"wrdata {side}_{kind}.dat v(xp) i(vprobe_p) v(xn) i(vprobe_n)"]
            previous = source
    return "\n".join(lines + control + [".endc", ".end", ""])


def half_loop(f):
    s = 2j * np.pi * f
    return GM1 * R1 / (1 + s * R1 * C1) * GM2 / (1 / R2 + 1 / R3 + s * (C2 + C3))


def test_common_mode_probe_sees_the_common_mode_loop_alone(tmp_path):
    outputs = [f"{side}_{kind}.dat" for side in ("p", "n") for kind in ("v", "i")]
    ngspice.run(pair_deck(), tmp_path, "pair", outputs=outputs)
    columns = ["v_p", "i_p", "v_n", "i_n"]
    responses = {}
    for side in ("p", "n"):
        for kind in ("v", "i"):
            freq, responses[side, kind] = ngspice.read_wrdata(tmp_path / f"{side}_{kind}.dat", columns)

    found = stability.combined(responses, columns, {"p": 1, "n": 1})
    assert np.allclose(found, half_loop(freq), rtol=1e-3)

    # One side alone, or the two in antiphase, reads a different loop
    assert not np.allclose(stability.combined(responses, columns, {"p": 1}), half_loop(freq), rtol=0.05)
    assert not np.allclose(stability.combined(responses, columns, {"p": 1, "n": -1}), half_loop(freq), rtol=0.05)
