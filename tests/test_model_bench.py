import pytest

from benches import model as bench_model
from kokab import ngspice

REGULATED = "state_cm_a1 = -0.0017\nstate_gn_a1 = 0.0012\nstate_gp_a1 = 0.0011\n"


# STAGE STATE
def test_regulated_stage_passes():
    bench_model.check_stage(REGULATED, "a1", "dc_a1")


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
