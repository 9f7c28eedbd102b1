from types import SimpleNamespace

import pytest

from kokab import bench, devices, ngspice
from test_devices import EXTRACTED, OPAMPS, drawn, load

im3 = load("im3")


@pytest.fixture
def two_cores(monkeypatch):
    monkeypatch.setattr(bench, "OPAMPS", OPAMPS)
    monkeypatch.setattr(devices, "schematic", drawn)


def test_headroom_reads_each_core(two_cores):
    fingers = im3.headroom_fingers(EXTRACTED)
    assert len(fingers) == 2 * 12
    log = "\n".join(f"{label}_min = {0.001 * number:.6e} at= 5e-06" for number, label in enumerate(fingers))
    margins = im3.headroom(log, fingers)
    assert margins["all"][:3] == (0.0, "a1", "xcore.xinput.xm1a")
    assert margins["tail"][1:] == ("a1", "xcore.xinput.xm2", "xcore.x7")
    assert margins["ff"][0] == pytest.approx(8.0)


def test_headroom_needs_every_value(two_cores):
    fingers = im3.headroom_fingers(EXTRACTED)
    with pytest.raises(ngspice.SimulationError, match="missing: margin23_min"):
        im3.headroom("\n".join(f"{label}_min = 0.1" for label in list(fingers)[:-1]), fingers)


def fake_run(monkeypatch, step):
    """A run whose two-tone transient took a given largest step, every margin at 10 mV."""
    fingers = im3.headroom_fingers(EXTRACTED)
    log = "\n".join(f"{label}_min = 0.01 at= 5e-06" for label in fingers)
    result = {"im3_dbc": -70.0, "im3_2f1_f2_dbc": -80.0, "im3_2f2_f1_dbc": -70.0, "tone1_vpp": 0.4,
              "tone2_vpp": 0.4, "step": step, "log": log}
    monkeypatch.setattr(bench, "best_code", lambda run: (8, 5e6, 4.0))
    monkeypatch.setattr(bench, "two_tone", lambda *arguments, **options: result)
    return SimpleNamespace(netlist=SimpleNamespace(read_text=lambda: EXTRACTED))


def test_bench_prints_headroom(two_cores, monkeypatch):
    figures = im3.measure(fake_run(monkeypatch, bench.TONE_STEP))
    assert figures["headroom_mv"] == pytest.approx(10.0)
    assert figures["headroom_tail_mv"] == pytest.approx(10.0)
    assert figures["max_step_ns"] == pytest.approx(1e9 * bench.TONE_STEP)


def test_bench_fails_on_a_longer_step(two_cores, monkeypatch):
    with pytest.raises(ValueError, match="more than the 1 ns"):
        im3.measure(fake_run(monkeypatch, 1.01 * bench.TONE_STEP))
