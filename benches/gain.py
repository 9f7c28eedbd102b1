import numpy as np

from kokab import bench

PROBES = [
    ("a1", "(v(bpp) - v(bpn)) / (v(xdut.vg1p) - v(xdut.vg1n))"),
    ("a2", "(v(lpp) - v(lpn)) / (v(xdut.vg2p) - v(xdut.vg2n))"),
    ("gn1", "(v(xdut.xa1.gnp) - v(xdut.xa1.gnn)) / (v(xdut.xa1.xp) - v(xdut.xa1.xn))"),
    ("gp1", "(v(xdut.xa1.gpp) - v(xdut.xa1.gpn)) / (v(xdut.xa1.xp) - v(xdut.xa1.xn))"),
    ("gn2", "(v(xdut.xa2.gnp) - v(xdut.xa2.gnn)) / (v(xdut.xa2.xp) - v(xdut.xa2.xn))"),
    ("gp2", "(v(xdut.xa2.gpp) - v(xdut.xa2.gpn)) / (v(xdut.xa2.xp) - v(xdut.xa2.xn))"),
]


def measure(run):
    code, _, _ = bench.best_code(run)
    freq, data = bench.biquad_ac(run, code, PROBES, name="gain")
    figures = {"code": code}
    for label in ("a1", "a2"):
        value = bench.at_focus(freq, data[label])
        figures[f"{label}_db"] = 20 * np.log10(abs(value))
        figures[f"{label}_phase_deg"] = np.degrees(np.angle(value))
    for label in ("gn1", "gp1", "gn2", "gp2"):
        value = bench.at_focus(freq, data[label])
        figures[f"shift_{label}"] = abs(value)
        figures[f"shift_{label}_phase_deg"] = np.degrees(np.angle(value))
    return figures


if __name__ == "__main__":
    bench.main(measure)
