import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kokab.ngspice import SimulationError, corners, header, run, values

CELL = ROOT / "cells" / "trim_bank.spice"
CODES = range(16)
BITS = range(4)
LOW = 100e3
HIGH = [5e6, 10e6, 20e6, 50e6]
LEVELS = [0.6, 0.5, 0.7]


def tag(frequency):
    return f"{frequency / 1e3:g}k".replace(".", "p")


# DECK

def deck(corner, level):
    lines = [f"* trim_bank admittance at {corner}, vg and out at {level} V", header(corner),
             f".include {CELL}", "vsupply vdd 0 {vdd}", ""]

    # one bank driven on vg and one driven on out for every code
    for code in CODES:
        pins = " ".join("vdd" if code >> bit & 1 else "0" for bit in reversed(BITS))
        for drive in ("vg", "out"):
            name = f"{drive}{code}"
            lines.append(f"vvg_{name} vg_{name} 0 dc {level} ac {1 if drive == 'vg' else 0}")
            lines.append(f"vout_{name} out_{name} 0 dc {level} ac {1 if drive == 'out' else 0}")
            lines.append(f"xbank_{name} vg_{name} out_{name} {pins} vdd 0 trim_bank")

    lines += ["", ".control", "set noaskquit"]
    for frequency in [LOW] + HIGH:
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        lines.append(f"let frequency_{tag(frequency)} = real(frequency)")
        lines.append(f"print frequency_{tag(frequency)}")
        for code in CODES:
            for drive, source in (("vg", "vvg"), ("out", "vvg"), ("out", "vout")):
                name = f"{source}_{drive}{code}"
                if source == "vout" and code:
                    continue
                for part in ("real", "imag"):
                    vector = f"{part}_{name}_{tag(frequency)}"
                    lines.append(f"let {vector} = {part}(i({name}))")
                    lines.append(f"print {vector}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ADMITTANCE

def current(found, name, frequency):
    keys = [f"{part}_{name}_{tag(frequency)}" for part in ("real", "imag")]
    missing = [key for key in keys if key not in found]
    if missing:
        raise KeyError(f"no value for {missing[0]}")
    return complex(found[keys[0]], found[keys[1]])


def capacitance(admittance, frequency):
    return admittance.imag / (2 * math.pi * frequency)


def series_tau(admittance, frequency):
    # Y = jwC / (1 + jwRC), so Re(Y) / Im(Y) = wRC
    return admittance.real / (admittance.imag * 2 * math.pi * frequency)


def figures(found):
    # a failed ac leaves the previous plot current, so its currents would be read again
    for frequency in [LOW] + HIGH:
        seen = found.get(f"frequency_{tag(frequency)}")
        if seen is None or abs(seen / frequency - 1) > 1e-6:
            raise KeyError(f"no ac result at {frequency:g} Hz")

    def driven(code, frequency):
        return -current(found, f"vvg_vg{code}", frequency)

    def feedback(code, frequency):
        return current(found, f"vvg_out{code}", frequency)

    result = {}
    for code in CODES:
        total = capacitance(driven(code, LOW), LOW)
        through = capacitance(feedback(code, LOW), LOW)
        result[f"c_code{code}_pf"] = total * 1e12
        result[f"cfeedback_code{code}_pf"] = through * 1e12
        result[f"cvg_code{code}_pf"] = (total - through) * 1e12

    result["cvg_off_pf"] = result["cvg_code0_pf"]
    out_total = capacitance(-current(found, "vout_out0", LOW), LOW)
    result["cout_off_pf"] = out_total * 1e12 - result["cfeedback_code0_pf"]

    # each bit against the same bank with only that bit off, all others on
    for bit in BITS:
        other = 15 - (1 << bit)
        taus, resistances = [], []
        for frequency in HIGH:
            branch = driven(15, frequency) - driven(other, frequency)
            taus.append(series_tau(branch, frequency))
            resistances.append((1 / branch).real)
        result[f"tau_bit{bit}_ns"] = sum(taus) / len(taus) * 1e9
        result[f"tau_spread_bit{bit}_ns"] = (max(taus) - min(taus)) * 1e9
        result[f"ron_bit{bit}_ohm"] = sum(resistances) / len(resistances)
    result["tau_max_ns"] = max(result[f"tau_bit{bit}_ns"] for bit in BITS)

    # phase lead of the whole integrating capacitor at f0
    for code in (8, 15):
        result[f"tau_feedback_code{code}_ns"] = series_tau(feedback(code, HIGH[0]), HIGH[0]) * 1e9
    return result


# MAIN

def main():
    if len(sys.argv) != 2 or sys.argv[1] not in corners():
        print("usage: python3 benches/blocks/trim_bank.py CORNER", file=sys.stderr)
        return 2
    corner = sys.argv[1]
    folder = ROOT / "build" / "blocks" / "trim_bank" / corner
    if not CELL.is_file():
        print(f"missing {CELL}", file=sys.stderr)
        return 1

    printed = {}
    for level in LEVELS:
        try:
            log = run(deck(corner, level), folder, name=f"level_{round(level * 1000)}mv")
            result = figures(values(log))
        except (SimulationError, KeyError, ZeroDivisionError) as error:
            print(f"trim_bank {corner} at {level} V failed: {error}", file=sys.stderr)
            return 1
        if level == LEVELS[0]:
            printed.update(result)
        else:
            suffix = f"{round(level * 1000)}mv"
            for name in ("c_code0_pf", "c_code15_pf", "tau_max_ns"):
                stem, unit = name.rsplit("_", 1)
                printed[f"{stem}_{suffix}_{unit}"] = result[name]

    broken = [name for name, number in printed.items() if not math.isfinite(number)]
    if broken:
        print(f"trim_bank {corner}: {', '.join(broken)} not a number", file=sys.stderr)
        return 1
    for name, number in printed.items():
        print(f"{name} = {number:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
