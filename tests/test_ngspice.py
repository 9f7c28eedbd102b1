from pathlib import Path

import numpy as np
import pytest

from kokab import ngspice
from kokab.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"


# WRDATA
def test_reads_complex_vectors():
    freq, vectors = ngspice.read_wrdata(CASES / "two_vectors.dat", ["v(x)", "i(vprobe)"])
    assert freq == pytest.approx([1e3, 1.04712855e3, 1.0964782e3])
    assert vectors["v(x)"][0] == pytest.approx(9.995005e-01 - 3.1415908e-06j)
    assert vectors["i(vprobe)"][2] == pytest.approx(-2.49750224e-08 - 1.72446979e-10j)


def test_complex_file_read_as_real_raises():
    with pytest.raises(SimulationError, match="scale of b differs"):
        ngspice.read_wrdata(CASES / "two_vectors.dat", ["a", "b", "c"])


@pytest.mark.parametrize("name, message", [
    ("absent.dat", "missing"),
    ("empty.dat", "empty"),
    ("ragged.dat", "line 2 has 5 columns"),
    ("garbled.dat", "line 2 is not numeric"),
])
def test_bad_file_raises(name, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.read_wrdata(CASES / name, ["v(x)", "i(vprobe)"])


def test_wrong_column_count_raises():
    with pytest.raises(SimulationError, match="has 6 columns, expected 8"):
        ngspice.read_wrdata(CASES / "two_vectors.dat", ["a", "b", "c", "d"])


# PRINTED FIGURES
def test_values_and_require():
    text = "gain_db = -0.25\npeak                =  7.176662e-01 at=  3.000000e-06\nq = nan\nv(out) = 1\n"
    found = ngspice.values(text)
    assert found["gain_db"] == -0.25
    assert found["peak"] == pytest.approx(0.7176662)
    assert ngspice.require(found, ["gain_db", "peak"]) == {"gain_db": -0.25, "peak": found["peak"]}
    with pytest.raises(SimulationError, match="not a number: q"):
        ngspice.require(found, ["gain_db", "q"])
    with pytest.raises(SimulationError, match="missing: f0"):
        ngspice.require(found, ["f0"])


# DECKS
@pytest.mark.parametrize("deck, message", [
    ("unknown_subcircuit.sp", "exited 1.*unknown subckt"),
    ("missing_vector.sp", "no such vector"),
])
def test_broken_deck_raises(tmp_path, deck, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.run((CASES / deck).read_text(), tmp_path, "broken")
    assert (tmp_path / "broken.log").is_file()


def test_failed_measure_raises_only_when_asked(tmp_path):
    deck = (CASES / "failed_measure.sp").read_text()
    log = ngspice.run(deck, tmp_path, "step", measures=["peak"])
    assert ngspice.values(log)["peak"] == pytest.approx(1 - np.exp(-1), rel=0.02)
    with pytest.raises(SimulationError, match="measure rise failed"):
        ngspice.run(deck, tmp_path, "step", measures=["peak", "rise"])


def test_stale_output_is_removed(tmp_path):
    (tmp_path / "out.dat").write_text(" 0 1\n")
    deck = "divider without wrdata\nv1 in 0 dc 1\nr1 in 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="wrote no out.dat"):
        ngspice.run(deck, tmp_path, "divider", outputs=["out.dat"])
    assert not (tmp_path / "out.dat").exists()


def test_unknown_corner_raises():
    with pytest.raises(SimulationError, match="unknown corner"):
        ngspice.header("typical")


def test_recovered_singular_matrix_passes():
    log = ("Warning: singular matrix:  check node xdut.xa1.tref\n"
           "Note: Dynamic gmin stepping failed\n"
           "Note: Starting source stepping\n"
           "Note: Source stepping completed\n")
    assert ngspice.failure(log) is None


def test_transient_operating_point_fails():
    log = ("Warning: singular matrix:  check node xdut.xa1.tref\n"
           "Note: Source stepping failed\n"
           "Note: Transient op started\n"
           "Note: Transient op finished successfully\n")
    assert "Transient op started" in ngspice.failure(log)
    assert ngspice.failure(log, transient_op=True) is None
