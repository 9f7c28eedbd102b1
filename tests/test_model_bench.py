import numpy as np
import pytest

from benches import model as bench_model
from kokab import bench, ngspice

REGULATED = "state_cm_a1 = -0.0017\nstate_gn_a1 = 0.0012\nstate_gp_a1 = 0.0011\n"


# STAGE STATE
def test_regulated_stage_passes():
    found = bench_model.check_stage(REGULATED, "a1", "dc_a1")
    assert found == {"state_cm_a1": -0.0017, "state_gn_a1": 0.0012, "state_gp_a1": 0.0011}
    limits = bench.state_limits()
    assert all(0 < abs(value) <= limits[name] for name, value in found.items())


@pytest.mark.parametrize("log", [
    REGULATED.replace("state_gn_a1 = 0.0012", "state_gn_a1 = -0.25"),
    REGULATED.replace("state_cm_a1 = -0.0017", "state_cm_a1 = 0.6"),
    REGULATED.replace("state_gp_a1 = 0.0011\n", ""),
    REGULATED.replace("0.0011", "nan"),
])
def test_unregulated_or_garbled_stage_fails(log):
    with pytest.raises(ngspice.SimulationError):
        bench_model.check_stage(log, "a1", "dc_a1")


def test_other_amplifier_names_do_not_count():
    with pytest.raises(ngspice.SimulationError):
        bench_model.check_stage(REGULATED, "a2", "dc_a2")


# STAGE DECKS
def test_stage_uses_the_cells_resistors():
    deck = bench_model.stage("a1")
    assert "xrinp ip gn 0 rppd w=2e-06 l=1.91e-05" in deck
    assert "xrfp outp gn 0 rppd w=2e-06 l=1.91e-05" in deck
    assert "xrlp outp vcm 0 rppd w=2e-06 l=7.7e-05" in deck
    assert "xclp outp 0 cap_cmim w=1.4e-05 l=1.4e-05" in deck
    assert "xa vdd 0 gp gn outp outn vcm ib ota" in deck
    assert "l=3.8e-05" in bench_model.stage("a2")


def test_noise_stage_is_noiseless_but_for_the_amplifier():
    values = dict.fromkeys(["rin", "rf", "r_bp", "r_lp"], 2500.0)
    deck = bench_model.stage("a1", values)
    assert "rppd" not in deck
    resistors = [line for line in deck.splitlines() if line.startswith("r")]
    assert len(resistors) == 8
    assert all(line.endswith("noisy=0") for line in resistors)
    assert "xa vdd 0 ap an outp outn vcm ib ota" in deck


def test_twins_must_match():
    found = {"xrqp": (["a", "b", "vss"], {"w": 2e-6, "l": 76.7e-6}),
             "xrqn": (["c", "d", "vss"], {"w": 2e-6, "l": 38e-6})}
    with pytest.raises(ValueError):
        bench_model.twin(found, ("xrqp", "xrqn"))
    with pytest.raises(ValueError):
        bench_model.twin(found, ("xrqp", "xrqm"))


# ONE SET OF BLOCK RUNS PER OP-AMP
TWO_WRAPPERS = {
    "a1": bench.Opamp("xa1", "ota_one", "core_one", ("vg1p", "vg1n"), ("bpp", "bpn")),
    "a2": bench.Opamp("xa2", "ota_two", "core_two", ("vg2p", "vg2n"), ("lpp", "lpn")),
}
# Made-up op-amps, told apart by their DC fit and noise
WRAPPER_DATA = {"ota_one": {"a0": 300.0, "k3": 0.05, "noise": 9e-9},
                "ota_two": {"a0": 200.0, "k3": 0.08, "noise": 4e-9}}


class Folder:
    def __init__(self, folder):
        self.folder = folder

    def deck(self, title, body, control, reltol=None):
        return f"{title}\n{body}\n.control\n{control}.endc\n"


def simulated(decks, folder):
    """ngspice.run for the stage decks: writes each run's outputs from its wrapper's data."""

    def run(deck, where, name="run", measures=(), outputs=(), transient_op=False):
        decks[name] = deck
        wrappers = [wrapper for wrapper in WRAPPER_DATA if f"ib {wrapper}\n" in deck]
        assert len(wrappers) == 1, f"{name} instantiates {wrappers}"
        data = WRAPPER_DATA[wrappers[0]]
        label = name.split("_")[1]
        if name.startswith("dc_"):
            vout = np.linspace(-0.5, 0.5, 105)
            vid = (vout + data["k3"] * vout**3) / data["a0"]
            rows = [f"{v:.12e} {v:.12e} {v:.12e} {x:.12e}" for v, x in zip(vout, vid)]
            (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")
        else:
            freq = np.geomspace(5e3, 10e6, 50)
            (folder / f"{name}.txt").write_text(
                "".join(f"{f:.12e} {data['noise'] * data['a0']:.12e}\n" for f in freq))
            (folder / f"{name}_gain.txt").write_text(
                "".join(f"{f:.12e} {data['a0']:.12e} 0\n" for f in freq))
        return "".join(f"{state} = 0.001\n" for state in bench_model.stage_state(label))

    return run


def test_each_opamp_runs_in_its_own_wrapper(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "OPAMPS", TWO_WRAPPERS)
    decks = {}
    monkeypatch.setattr(ngspice, "run", simulated(decks, tmp_path))
    values = dict.fromkeys(["rin", "rf", "r_bp", "r_lp"], 2500.0)
    fits, noises = bench_model.opamp_runs(Folder(tmp_path), values)

    assert sorted(decks) == ["dc_a1", "dc_a2", "noise_a1", "noise_a2"]
    for label, wrapper in (("a1", "ota_one"), ("a2", "ota_two")):
        assert f"ib {wrapper}\n" in decks[f"dc_{label}"]
        assert f"ib {wrapper}\n" in decks[f"noise_{label}"]
        assert fits[label]["k3"] == pytest.approx(WRAPPER_DATA[wrapper]["k3"], rel=1e-6)
        assert fits[label]["a0"] == pytest.approx(WRAPPER_DATA[wrapper]["a0"], rel=1e-6)
        assert noises[label][1] == pytest.approx(WRAPPER_DATA[wrapper]["noise"], rel=1e-9)

    # Each stage keeps the load of its own op-amp's outputs
    assert "l=7.7e-05" in decks["dc_a1"] and "l=3.8e-05" in decks["dc_a2"]


def test_gain_probes_follow_the_opamps():
    probes = dict(bench.gain_probes())
    assert probes == {"a1": "(v(bpp) - v(bpn)) / (v(xdut.vg1p) - v(xdut.vg1n))",
                      "a2": "(v(lpp) - v(lpn)) / (v(xdut.vg2p) - v(xdut.vg2n))"}


def test_stage_without_a_load_raises(monkeypatch):
    monkeypatch.setattr(bench, "OPAMPS", {**TWO_WRAPPERS, "a2": TWO_WRAPPERS["a2"]._replace(outputs=("lpp", "bpn"))})
    with pytest.raises(ValueError, match="loads on the outputs lpp, bpn of a2"):
        bench_model.stage("a2")
