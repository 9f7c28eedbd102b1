import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kokab import bench, model, ngspice
from sweeps.environment import BUILD, ROOT, bench_module, commit, prepare, record, show

model_bench = bench_module("model")

LEVEL_VPPD = 0.4
SETTLE = 6e-6
LINE = np.arange(1.5e6, 8.01e6, 0.1e6)   # lower tone of the model line, upper 1 MHz above

# Transistor points: tones, record (whole periods of the common frequency), samples
POINTS = [
    ((2e6, 3e6), 4e-6, 4000),
    ((3e6, 4e6), 4e-6, 4000),
    ((4e6, 5e6), 4e-6, 4000),
    ((4.8e6, 4.9e6), 10e-6, 10000),
    ((5e6, 6e6), 4e-6, 4000),
    ((7e6, 8e6), 4e-6, 4000),
]


def sweep(corner, tree):
    run = prepare("im3_tones", corner)
    figures = model_bench.measure(run)
    circuit = model.load(run.folder / "model_parameters.json")
    code = int(figures["code"])
    rows = []

    # Model line
    for low in LINE:
        found = circuit.im3(low, low + 1e6, LEVEL_VPPD)
        rows.append({"corner": corner, "commit": tree, "source": "model", "code": code,
                     "f1_mhz": low / 1e6, "f2_mhz": low / 1e6 + 1, "im3_dbc": found["im3_dbc"]})

    # Transistor points, with the model at the same tones
    for tones, length, samples in POINTS:
        result = bench.two_tone(run, code, tones, LEVEL_VPPD, SETTLE, length, samples)
        predicted = circuit.im3(*tones, LEVEL_VPPD)["im3_dbc"]
        for source, value in (("schematic", result["im3_dbc"]), ("model at point", predicted)):
            rows.append({"corner": corner, "commit": tree, "source": source, "code": code,
                         "f1_mhz": tones[0] / 1e6, "f2_mhz": tones[1] / 1e6, "im3_dbc": value})
        show(f"{corner}_{tones[0] / 1e6:g}_{tones[1] / 1e6:g}_mhz_schematic_dbc", result["im3_dbc"])
        show(f"{corner}_{tones[0] / 1e6:g}_{tones[1] / 1e6:g}_mhz_model_dbc", predicted)
    return rows, False


def plot(rows, tree):
    drawing, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    for index, corner in enumerate(sorted({row["corner"] for row in rows})):
        colour = f"C{index}"
        line = [row for row in rows if row["corner"] == corner and row["source"] == "model"]
        points = [row for row in rows if row["corner"] == corner and row["source"] == "schematic"]
        axis.plot([row["f1_mhz"] for row in line], [row["im3_dbc"] for row in line], color=colour,
                  label=f"model, {corner}")
        axis.plot([row["f1_mhz"] for row in points], [row["im3_dbc"] for row in points], "o",
                  color=colour, label=f"transistors, {corner}")
    axis.axhline(-60, color="black", linewidth=0.8)
    axis.set_xlabel("lower tone (MHz); upper tone 1 MHz above, 0.1 MHz at 4.8")
    axis.set_ylabel("IM3 (dBc)")
    axis.set_title(f"IM3 at 0.4 Vppd per tone, model and schematic, {tree}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    drawing.tight_layout()
    drawing.savefig(ROOT / "doc" / "im3_tones.png")


def main(corners):
    if not corners:
        print("usage: python3 sweeps/im3_tones.py CORNER...", file=sys.stderr)
        return 2
    tree = commit()
    print(f"commit {tree}")
    collected = []

    def measure(corner):
        rows, broken = sweep(corner, tree)
        collected.extend(rows)
        return rows, broken

    status = record(corners, measure, lambda corner, error: {"corner": corner, "commit": tree, "error": error},
                    BUILD / "im3_tones.csv")
    if collected:
        plot(collected, tree)
    return status


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"im3_tones failed: {error}")
