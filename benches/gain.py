import numpy as np

from kokab import bench


def shift_probes():
    """Gain of each shifter from the first-stage outputs to its gate pair."""
    probes = []
    for label, opamp in bench.OPAMPS.items():
        node = f"xdut.{opamp.instance}"
        for side, gates in (("gn", ("gnp", "gnn")), ("gp", ("gpp", "gpn"))):
            probes.append((f"{side}{label[1:]}",
                           f"(v({node}.{gates[0]}) - v({node}.{gates[1]})) / (v({node}.xp) - v({node}.xn))"))
    return probes


def measure(run):
    code, _, _ = bench.best_code(run)
    probes = bench.gain_probes() + shift_probes()
    freq, data = bench.biquad_ac(run, code, probes, name="gain")
    figures = {"code": code}
    for label in bench.OPAMPS:
        value = bench.at_focus(freq, data[label])
        figures[f"{label}_db"] = 20 * np.log10(abs(value))
        figures[f"{label}_phase_deg"] = np.degrees(np.angle(value))
    for label, _ in shift_probes():
        value = bench.at_focus(freq, data[label])
        figures[f"shift_{label}"] = abs(value)
        figures[f"shift_{label}_phase_deg"] = np.degrees(np.angle(value))
    return figures


if __name__ == "__main__":
    bench.main(measure)
