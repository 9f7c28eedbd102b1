import copy
import re

import numpy as np

from kokab import bench, ngspice

CODE = 8
SETTLE = 40e-6  # several time constants of the PMOS gate loop
WINDOW = 10e-6
STEP = 200e-9
DRIFT_LIMIT_MV = 0.01
DRIFT_LIMIT_PCT = 0.1

AMPLIFIERS = {"a1": ("vg1p", "vg1n", "bpp", "bpn"), "a2": ("vg2p", "vg2n", "lpp", "lpn")}
OUTPUT_DEVICES = {"mnp": "nmos", "mnn": "nmos", "mpp": "pmos", "mpn": "pmos"}
GATE_SOURCES = {"m6p": "pmos", "m6n": "pmos", "m7p": "nmos", "m7n": "nmos",
                "m8p": "nmos", "m8n": "nmos", "m9p": "pmos", "m9n": "pmos"}

# ngspice falls back to a transient operating point without an error when gmin and source
# stepping fail, and its point is not a DC solution, so any trace of it fails the run.
FAILED_OP = re.compile(r"transient op|source stepping failed|dc solution failed", re.IGNORECASE)


def probes():
    """Label, unit and expression of every figure read from a run."""
    found = []
    for amp, (inp, inn, outp, outn) in AMPLIFIERS.items():
        # The op-amp input carries its offset plus its output over its DC gain. At DC no current
        # flows in R2, so A1's output equals A2's input (millivolts), and the printed output term
        # shows what that and A2's own output add after the division by the gain.
        found.append((f"offset_{amp}", "mv", f"v(xdut.{inp}) - v(xdut.{inn})"))
        found.append((f"{amp}_output", "mv", f"v({outp}) - v({outn})"))
        for side, ref in (("n", "vrefn"), ("p", "vrefp")):
            found.append((f"{amp}_gate_{side}_error", "mv",
                          f"(v(xdut.x{amp}.g{side}p) + v(xdut.x{amp}.g{side}n)) / 2 - v(xdut.x{amp}.{ref})"))
        for device, kind in OUTPUT_DEVICES.items():
            found.append((f"{amp}_{device}", "ua", f"@n.xdut.x{amp}.xcore.xoutput.x{device}.nsg13_lv_{kind}[ids]"))
        for device, kind in GATE_SOURCES.items():
            found.append((f"{amp}_{device}", "ua", f"@n.xdut.x{amp}.xshift.x{device}.nsg13_lv_{kind}[ids]"))
    return found


def gain_probes():
    return [(f"{amp}_gain", f"(v({outp}) - v({outn})) / (v(xdut.{inp}) - v(xdut.{inn}))")
            for amp, (inp, inn, outp, outn) in AMPLIFIERS.items()]


def control(name):
    figures = probes()
    nodes = sorted({node for _, _, expression in figures for node in re.findall(r"v\(([^)]+)\)", expression)})
    currents = [expression for _, unit, expression in figures if unit == "ua"]
    labels = " ".join(label for label, _, _ in figures)
    lets = "".join(f"let {label} = {expression}\n" for label, _, expression in figures)
    gain_lets = "".join(f"let {label} = {expression}\n" for label, expression in gain_probes())
    gain_labels = " ".join(label for label, _ in gain_probes())
    return (f"save {' '.join(f'v({node})' for node in nodes)} {' '.join(currents)}\n"
            "\n* OPERATING POINT\n"
            f"op\n{lets}wrdata {name}_op.txt {labels}\n"
            "\n* SETTLING FROM THE OPERATING POINT\n"
            f"tran {STEP} {SETTLE} 0 {STEP}\n{lets}wrdata {name}_tran.txt {labels}\n"
            "\n* OP-AMP GAIN AT LOW FREQUENCY\n"
            f"ac lin 1 1k 1k\n{gain_lets}wrdata {name}_ac.txt {gain_labels}\n")


def nominal_header(run):
    """The sample's header with every mismatch library replaced by its plain corner section."""
    text = run.header.read_text()
    plain = re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text, flags=re.IGNORECASE | re.MULTILINE)
    if plain == text:
        return None
    path = run.folder / "nominal.spice"
    path.write_text(plain)
    return path


def simulate(run, name):
    """Settled figures of one run: values at the end of the transient, drift and move from the .op."""
    body = bench.SURROUNDINGS + bench.ac_source() + bench.trim_sources(CODE) + bench.DUT
    outputs = [f"{name}_op.txt", f"{name}_tran.txt", f"{name}_ac.txt"]
    log = ngspice.run(run.deck(f"kokab mismatch {name}", body, control(name)), run.folder, name, outputs=outputs)
    failed = FAILED_OP.search(log)
    if failed:
        raise ngspice.SimulationError(f"{name}: the operating point failed ({failed.group(0)}), "
                                      f"log in {run.folder / name}.log")

    figures = probes()
    labels = [label for label, _, _ in figures]
    _, point = ngspice.read_wrdata(run.folder / outputs[0], labels)
    time, wave = ngspice.read_wrdata(run.folder / outputs[1], labels)
    _, ac = ngspice.read_wrdata(run.folder / outputs[2], [label for label, _ in gain_probes()])
    if time[-1] < SETTLE * (1 - 1e-6):
        raise ngspice.SimulationError(f"{name}: the transient stopped at {time[-1]:.3g} s")

    result = {"value": {}, "drift": {}, "move": {}, "gain": {}}
    window = time >= SETTLE - WINDOW
    for label, unit, _ in figures:
        trace = wave[label]
        final = trace[-1]
        if unit == "mv":
            scale = 1e3
        else:
            scale = 100 / abs(final) if final else np.inf
        result["value"][label] = final * 1e3 if unit == "mv" else abs(final) * 1e6
        result["drift"][label] = (trace[window].max() - trace[window].min()) * scale
        result["move"][label] = abs(final - point[label][0]) * scale
    for amp in AMPLIFIERS:
        result["gain"][amp] = abs(ac[f"{amp}_gain"][0])
    return result


def measure(run):
    sample = simulate(run, "sample")
    header = nominal_header(run)
    if header is None:
        nominal = sample
    else:
        plain = copy.copy(run)
        plain.header = header
        nominal = simulate(plain, "nominal")

    units = {label: unit for label, unit, _ in probes()}
    figures = {f"offset_{amp}_mv": sample["value"][f"offset_{amp}"] for amp in AMPLIFIERS}
    for amp in AMPLIFIERS:
        figures[f"offset_{amp}_nominal_mv"] = nominal["value"][f"offset_{amp}"]

    # Quiescent spread
    deviations = {}
    for amp in AMPLIFIERS:
        for device in OUTPUT_DEVICES:
            label = f"{amp}_{device}"
            deviations[label] = 100 * abs(sample["value"][label] / nominal["value"][label] - 1)
    figures["iq_dev_pct"] = max(deviations.values())
    for label in deviations:
        figures[f"{label}_ua"] = sample["value"][label]
        figures[f"{label}_nominal_ua"] = nominal["value"][label]

    # Gate loops
    for amp in AMPLIFIERS:
        for device in GATE_SOURCES:
            figures[f"{amp}_{device}_ua"] = sample["value"][f"{amp}_{device}"]
        for side in ("n", "p"):
            label = f"{amp}_gate_{side}_error"
            figures[f"{label}_mv"] = sample["value"][label]
            figures[f"{label}_nominal_mv"] = nominal["value"][label]

    # Output term of the offset
    for amp in AMPLIFIERS:
        gain = sample["gain"][amp]
        figures[f"{amp}_output_mv"] = sample["value"][f"{amp}_output"]
        figures[f"{amp}_dc_gain_db"] = 20 * np.log10(gain)
        figures[f"{amp}_output_term_uv"] = 1e3 * abs(sample["value"][f"{amp}_output"]) / gain

    # Settling
    for kind in ("drift", "move"):
        for unit, suffix in (("mv", "mv"), ("ua", "pct")):
            figures[f"{kind}_{suffix}"] = max(run_[kind][label] for run_ in (sample, nominal)
                                              for label in units if units[label] == unit)
    if figures["drift_mv"] > DRIFT_LIMIT_MV or figures["drift_pct"] > DRIFT_LIMIT_PCT:
        raise ValueError(f"not settled: drift {figures['drift_mv']:.3g} mV and {figures['drift_pct']:.3g} % "
                         f"over the last {WINDOW * 1e6:g} us")
    return figures


if __name__ == "__main__":
    bench.main(measure)
