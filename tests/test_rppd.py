import numpy as np
import pytest

from kokab import ngspice

BOLTZMANN = 1.380649e-23

# The 1 uA bias reads R from the operating point, and the current source adds no noise.
DECK = """lone rppd resistor in noise analysis
{header}
ibias 0 n dc 1u ac 1
xr n 0 0 rppd w=2u l=20u
.options sparse
.control
op
let r_op = v(n) / 1e-6
echo "r_op = $&r_op"
noise v(n) ibias dec 10 100k 10meg
setplot noise1
wrdata onoise.dat onoise_spectrum
.endc
.end
"""


def test_rppd_makes_thermal_noise(tmp_path):
    log = ngspice.run(DECK.format(header=ngspice.header("tt")), tmp_path, "rppd", outputs=["onoise.dat"])
    resistance = ngspice.require(ngspice.values(log), ["r_op"])["r_op"]
    freq, vectors = ngspice.read_wrdata(tmp_path / "onoise.dat", ["onoise_spectrum"])
    density = np.interp(1e6, freq, vectors["onoise_spectrum"])
    assert 1e3 < resistance < 1e4
    assert density == pytest.approx(np.sqrt(4 * BOLTZMANN * 300.15 * resistance), rel=0.05)
