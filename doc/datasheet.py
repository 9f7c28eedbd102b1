import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kokab import biquad, ngspice, noise

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
SHEET = DOC / "datasheet.rst"
START, END = ".. electrical start", ".. electrical end"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "slow_cold_lowrc")

# Conditions of the start-up rows, as the start-up bench drives them
STARTUP = "supply ramp 100 ns and 10 us, vcm and input common mode rising to 0.6 V within 1 us after it"

# Parameter and conditions of each row; a row not named here shows its own name and reason
LABELS = {
    "function_tt": ("LP gain at 1 MHz", "0.4 Vppd, default code, tt"),
    "function": ("LP gain at 1 MHz", "0.4 Vppd, default code"),
    "f0": ("Pole frequency f0", "best trim code"),
    "q": ("Quality factor Q", "best trim code"),
    "gain_a1": ("Op-amp gain at 5 MHz, A1", "in the biquad"),
    "gain_a2": ("Op-amp gain at 5 MHz, A2", "in the biquad"),
    "pm_a1": ("Phase margin, A1", "loop broken at its output"),
    "pm_a2": ("Phase margin, A2", "loop broken at its output"),
    "pm_cmfb_a1": ("Output common-mode loop margin, A1", ""),
    "pm_cmfb_a2": ("Output common-mode loop margin, A2", ""),
    "pm_errn_a1": ("NMOS gate loop margin, A1", ""),
    "pm_errp_a1": ("PMOS gate loop margin, A1", ""),
    "pm_errn_a2": ("NMOS gate loop margin, A2", ""),
    "pm_errp_a2": ("PMOS gate loop margin, A2", ""),
    "startup_cm": ("Start-up common-mode error", STARTUP),
    "startup_gate": ("Start-up gate-level error", STARTUP),
    "im3": ("IM3, tones at 3 and 4 MHz", "0.4 Vppd each at LP"),
    "im3_tone_low": ("Lower tone level at LP", "IM3 bench"),
    "im3_tone_high": ("Upper tone level at LP", "IM3 bench"),
    "noise": ("Input noise, 10 kHz to 5 MHz", "referred to the input"),
    "offset_a1": ("Input offset sigma, A1", "20 mismatch samples"),
    "offset_a2": ("Input offset sigma, A2", "20 mismatch samples"),
    "iq_spread": ("Quiescent current spread", "worst branch, 20 samples"),
    "iq_spread_stretch": ("Quiescent current spread, stretch", "worst branch, 20 samples"),
    "power": ("Supply power", "1.2 V, 27 C"),
    "model_agreement": ("Model against transistors, IM3", "tones at 3 and 4 MHz"),
    "model_band_stretch": ("IM3 across the band, stretch", "model, tones 1.5 to 9 MHz, 1 MHz apart"),
    "startup_differential": ("Start-up differential output", f"{STARTUP}, no differential input"),
    "cm_step_recovery": ("Common-mode recovery to 10 mV", "after a 200 mV, 1 us dip of vcm"),
    "cm_step_ripple": ("Common-mode ripple, settled", "after a 200 mV, 1 us dip of vcm"),
    "im3_close_tones": ("IM3, tones at 4.8 and 4.9 MHz", "0.4 Vppd each at LP"),
    "im3_fast_hot_low": ("IM3, tones at 3 and 4 MHz", "ff, 85 C, 1.08 V, bcs passives"),
    "im3_tt_hot_low": ("IM3, tones at 3 and 4 MHz", "tt, 85 C, 1.08 V"),
    "startup_gate_fast_hot_low": ("Start-up gate-level error", f"ff, 85 C, 1.08 V, {STARTUP}"),
    "power_fast_hot_high": ("Supply power", "ff, 85 C, 1.32 V, bcs passives"),
}
EXTRACTED = re.compile(r"^\* (\S+), extracted by", re.MULTILINE)
MODEL_BENCHES = {"model"}


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def load(spec):
    with open(spec / "values.csv") as handle:
        values = list(csv.DictReader(handle))
    rows = tomllib.loads((ROOT / "signoff" / "kokab.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff" / "kokab.toml").read_text()).get("spec", [])
    rows = rows + [dict(row, own=True) for row in own]
    statuses = [line.split("|")[-2].strip() for line in (spec / "table.md").read_text().splitlines()[2:]]
    if len(statuses) != len(rows):
        raise ValueError("table.md and the configuration disagree on the rows")
    pending = {line.split()[0].split(":")[-1]
               for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.startswith("kokab:spec:")}
    return values, rows, statuses, pending


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.4g}"


def limit(row):
    bounds = [f"min {row['min']:g}" if "min" in row else "", f"max {row['max']:g}" if "max" in row else ""]
    return ", ".join(bound for bound in bounds if bound)


def source(spec, bench):
    """What the row's runs simulated, read from the cells each run was given."""
    files = sorted((spec / bench).glob("*/cells.spice"))
    if not files:
        raise ValueError(f"no run of the {bench} bench kept its cells")
    extracted = set()
    for path in files:
        extracted |= set(EXTRACTED.findall(path.read_text()))
    netlist = (f"{', '.join(sorted(extracted))} extracted, other blocks schematic" if extracted
               else "schematic")
    return f"model against {netlist}" if bench in MODEL_BENCHES else netlist


def electrical(spec, commit):
    values, rows, statuses, pending = load(spec)
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ (tt)", "     - Max",
             "     - Unit", "     - Limit", "     - Status", "     - Source"]
    misses = []
    for row, status in zip(rows, statuses):
        name = row["name"]
        label, conditions = LABELS.get(name, (name.replace("_", " "), row.get("reason", "")))
        found = [(corner_of(entry["where"]), float(entry["value"]))
                 for entry in values if entry["row"] == name and corner_of(entry["where"]) in CORNERS]
        typical = [value for corner, value in found if corner == "tt"]
        if found:
            low, high = min(value for _, value in found), max(value for _, value in found)
            if len(typical) > 1:
                middle = f"{number(min(typical))} to {number(max(typical))}"
            else:
                middle = number(typical[0]) if typical else "-"
            cells = [number(low), middle, number(high)]
            corners = sorted({corner for corner, _ in found}, key=CORNERS.index)
            where = "every corner" if len(corners) == len(CORNERS) else ", ".join(corners)
        else:
            cells, where = ["-", "-", "-"], "not measured"
        if name in pending:
            status += ", pending"
        if not status.startswith("met"):
            below = "min" in row and found and low < row["min"]
            worst = (f"{number(low if below or 'max' not in row else high)} {row.get('unit', '')}".strip()
                     if found else "no figure")
            misses.append(f"- {name}: {worst} against {limit(row)} {row.get('unit', '')} ({status})")
        title = label + (" (own row)" if row.get("own") else "")
        lines += [f"   * - {title}", f"     - {conditions}" if conditions else "     -",
                  *(f"     - {cell}" for cell in cells), f"     - {row.get('unit', '')}",
                  f"     - {limit(row)}", f"     - {status}",
                  f"     - {source(spec, row['figure'].split('.')[0])}, {where}"]
    summary = ("Rows not met in this run:\n\n" + "\n".join(misses)) if misses else "Every row is met in this run."
    return (f"Figures from ``signoff run signoff/kokab.toml`` on commit {commit} (CI run on a "
            "clean clone). Min and max are over the corners named in the source column, and "
            "over ramps, crossings and mismatch samples where the row has them. The source column "
            "names the blocks that each row's runs took as extracted from their layout, read from "
            "the cells that signoff gave those runs, and signoff calls a row schematic while any of "
            "its blocks is. Rows marked own are the project's own, outside the specification's.\n\n"
            + "\n".join(lines) + "\n\n" + summary)


# PLOTS

def best_code(folder):
    found = ngspice.values((folder / "command.log").read_text())
    if "code" not in found:
        raise ValueError(f"{folder / 'command.log'} gives no code")
    return int(found["code"])


def figure():
    return plt.subplots(figsize=(6, 3.6), dpi=80)


def lp_corners(spec, commit):
    drawing, axis = figure()
    for corner in CORNERS:
        folder = spec / "trim" / corner
        code = best_code(folder)
        freq, data = ngspice.read_wrdata(folder / f"ac_code{code}.txt", ["h"])
        axis.semilogx(freq / 1e6, 20 * np.log10(np.abs(data["h"])), label=f"{corner}, code {code}")
    axis.set_xlim(0.3, 50)
    axis.set_ylim(-40, 20)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("LP / input (dB)")
    axis.set_title(f"LP response, extracted cores, trim bench, {commit}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    drawing.tight_layout()
    drawing.savefig(DOC / "datasheet_lp.png")


def f0_codes(spec, commit):
    drawing, axis = figure()
    for corner in CORNERS:
        folder = spec / "trim" / corner
        codes = list(range(16))
        f0 = []
        for code in codes:
            freq, data = ngspice.read_wrdata(folder / f"ac_code{code}.txt", ["h"])
            f0.append(biquad.f0_q(freq, data["h"])[0] / 1e6)
        axis.plot(codes, f0, marker="o", markersize=3, label=corner)
    axis.axhspan(4.75, 5.25, color="green", alpha=0.1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("f0 (MHz)")
    axis.set_title(f"f0 against trim code, extracted cores, trim bench, {commit}")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    drawing.tight_layout()
    drawing.savefig(DOC / "datasheet_f0_code.png")


def im3_tones(spec, commit):
    from kokab import model

    drawing, axis = figure()
    for corner, colour in (("tt", "C0"), ("slow_hot", "C3")):
        folder = spec / "model" / corner
        circuit = model.load(folder / "model_parameters.json")
        starts = np.arange(1.5e6, 8.01e6, 0.25e6)
        line = [circuit.im3(f, f + 1e6, 0.4)["im3_dbc"] for f in starts]
        axis.plot(starts / 1e6, line, color=colour, label=f"model, {corner}")
        point = ngspice.values((spec / "im3" / corner / "command.log").read_text())["im3_dbc"]
        axis.plot([3], [point], "o", color=colour, label=f"transistors, {corner}")
        close = spec / "im3_close" / corner / "command.log"
        if close.is_file():
            level = ngspice.values(close.read_text())["im3_dbc"]
            near = circuit.im3(4.8e6, 4.9e6, 0.4)["im3_dbc"]
            axis.plot([4.8], [level], "s", color=colour, label=f"transistors, 4.8/4.9 MHz, {corner}")
            axis.plot([4.8], [near], "x", color=colour, label=f"model, 4.8/4.9 MHz, {corner}")
    axis.axhline(-60, color="black", linewidth=0.8)
    axis.set_xlabel("lower tone (MHz), upper tone 1 MHz above unless marked")
    axis.set_ylabel("IM3 (dBc)")
    axis.set_title(f"IM3 at 0.4 Vppd per tone, model and extracted cores, {commit}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6)
    drawing.tight_layout()
    drawing.savefig(DOC / "datasheet_im3.png")


def input_noise(spec, commit):
    folder = spec / "noise" / "slow_hot"
    freq, out = ngspice.read_wrdata(folder / "onoise.txt", ["onoise_spectrum"])
    freq_ac, gain = ngspice.read_wrdata(folder / "gain.txt", ["h"])
    magnitude = np.interp(np.log(freq), np.log(freq_ac), np.abs(gain["h"]))
    density = out["onoise_spectrum"] / magnitude
    total = noise.integrate(freq, density, 10e3, 5e6)
    drawing, axis = figure()
    axis.loglog(freq, density * 1e9)
    axis.axvspan(10e3, 5e6, color="green", alpha=0.08)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.set_title(f"Input noise at slow_hot, extracted cores, {1e6 * total:.1f} uV rms, {commit}",
                   fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    drawing.tight_layout()
    drawing.savefig(DOC / "datasheet_noise.png")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: datasheet.py COMMIT [BUILD] (the commit and build folder of a whole signoff run)")
    commit = sys.argv[1]
    build = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "build"
    spec = build / "signoff" / "kokab" / "spec"
    text = SHEET.read_text()
    if START not in text or END not in text:
        raise SystemExit(f"{SHEET.name} has no electrical markers")
    try:
        head, rest = text.split(START)
        _, tail = rest.split(END)
        SHEET.write_text(f"{head}{START}\n\n{electrical(spec, commit)}\n\n{END}{tail}")
        lp_corners(spec, commit)
        f0_codes(spec, commit)
        input_noise(spec, commit)
        im3_tones(spec, commit)
    except (OSError, KeyError, ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"the datasheet needs a finished signoff run: {error}")
