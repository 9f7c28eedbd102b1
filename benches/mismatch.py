import copy
import re

import numpy as np

from kokab import bench, devices, ngspice

CODE = 8
SETTLE = 40e-6  # many time constants of the slower (PMOS) gate loop
WINDOW = 10e-6
STEP = 200e-9
DRIFT_LIMIT_MV = 0.01
DRIFT_LIMIT_PCT = 0.1

AMPLIFIERS = {name: (*opamp.inputs, *opamp.outputs) for name, opamp in bench.OPAMPS.items()}
OUTPUT_DEVICES = {"mnp": "nmos", "mnn": "nmos", "mpp": "pmos", "mpn": "pmos"}  # xoutput in each core
CMFB_SOURCES = {"m6p": "pmos", "m6n": "pmos"}  # output-node sources, they carry the difference
GATE_SOURCES = {"m6p": "nmos", "m6n": "nmos", "m7p": "nmos", "m7n": "nmos",
                "m8p": "pmos", "m8n": "pmos", "m9p": "pmos", "m9n": "pmos"}
CONTROLLED = ("m8p", "m8n", "m9p", "m9n")  # their Vds - Vdsat is printed too

# A 10 mV step on one input for 100 ns disturbs every loop early in the transient, because a
# transient started exactly on an unstable point stays there and would pass for settled.
SOURCES = ("vsp sp 0 dc 0.6 ac 0.5 pulse(0.6 0.61 1u 10n 10n 100n)\n"
           "vsn sn 0 dc 0.6 ac -0.5\n")

# When gmin and source stepping fail, ngspice takes the end of a short transient as the
# operating point, which need not be a DC solution.
FAILED_OP = re.compile(r"transient op|source stepping failed|dc solution failed", re.IGNORECASE)


def output_fingers(netlist):
    """Every finger of each output device, by op-amp, from that op-amp's own core."""
    cores = devices.core_devices(netlist)
    return {amp: {device: devices.find(cores[amp], f"xoutput.x{device}").fingers for device in OUTPUT_DEVICES}
            for amp in AMPLIFIERS}


def probes(fingers):
    """Label, unit and expression of every quantity read from a run, and the vectors to save."""
    found = []
    for amp, (inp, inn, outp, outn) in AMPLIFIERS.items():
        inside = f"xdut.{bench.OPAMPS[amp].instance}"
        # Each op-amp's input holds its offset plus its output over its DC gain, and both outputs are
        # millivolts (A1's equals A2's input, since R2 carries no DC current, and A2's is about 2.2
        # times A1's offset). The output term is printed because A2's DC gain is only 30 to 40 dB.
        found.append((f"offset_{amp}", "mv", f"v(xdut.{inp}) - v(xdut.{inn})", []))
        found.append((f"{amp}_output", "mv", f"v({outp}) - v({outn})", []))
        for side, reference in (("n", "vrefn"), ("p", "vrefp")):
            found.append((f"{amp}_gate_{side}_error", "mv",
                          f"(v({inside}.g{side}p) + v({inside}.g{side}n)) / 2 - v({inside}.{reference})", []))
        for device, kind in OUTPUT_DEVICES.items():
            vectors = [f"@n.{inside}.{path}.nsg13_lv_{kind}[ids]" for path in fingers[amp][device]]
            found.append((f"{amp}_{device}", "ua", " + ".join(vectors), vectors))
        for device, kind in CMFB_SOURCES.items():
            vector = f"@n.{inside}.xcmfb.x{device}.nsg13_lv_{kind}[ids]"
            found.append((f"{amp}_cmfb_{device}", "ua", vector, [vector]))
        for device, kind in GATE_SOURCES.items():
            vector = f"@n.{inside}.xshift.x{device}.nsg13_lv_{kind}[ids]"
            found.append((f"{amp}_{device}", "ua", vector, [vector]))
        for device in CONTROLLED:
            element = f"@n.{inside}.xshift.x{device}.nsg13_lv_{GATE_SOURCES[device]}"
            vectors = [f"{element}[vds]", f"{element}[vdss]"]
            found.append((f"{amp}_{device}_margin", "mv", f"abs({vectors[0]}) - abs({vectors[1]})", vectors))
    return found


def gain_probes():
    return [(f"{amp}_gain", f"(v({outp}) - v({outn})) / (v(xdut.{inp}) - v(xdut.{inn}))")
            for amp, (inp, inn, outp, outn) in AMPLIFIERS.items()]


def nominal_header(run):
    """The sample's header on the plain corner libraries, or None when it holds no mismatch."""
    text = run.header.read_text()
    plain = re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text, flags=re.IGNORECASE | re.MULTILINE)
    if plain == text:
        return None
    path = run.folder / "nominal.spice"
    path.write_text(plain)
    return path


def nodeset(path):
    """.nodeset lines for every circuit node at the last point of an ASCII raw file."""
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        variables = [line.split()[1:3] for line in lines[start:start + count]]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = np.array(tokens, dtype=float).reshape(-1, count + 1)[-1, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise ngspice.SimulationError(f"{path} is not an ASCII raw file: {error}") from None
    return "".join(f".nodeset {name}={value:.12g}\n" for (name, kind), value in zip(variables, values)
                   if kind == "voltage" and name.startswith("v(") and "#" not in name)


def body(guess):
    return bench.SURROUNDINGS + SOURCES + bench.trim_sources(CODE) + bench.DUT + guess


def operating_point(run, name, guess="", reltol=1e-4):
    """.nodeset lines of the run's DC operating point, or None when ngspice finds none."""
    control = f"op\nset filetype=ascii\nwrite {name}.raw\n"
    deck = run.deck(f"kokab mismatch {name}", body(guess), control, reltol=reltol)
    log = ngspice.run(deck, run.folder, name,
                      outputs=[f"{name}.raw"], transient_op=True)
    if FAILED_OP.search(log):
        return None
    return nodeset(run.folder / f"{name}.raw")


def settle(run, name, guess=""):
    """.nodeset lines of the state at the end of a transient, from whatever point ngspice starts."""
    control = (f"op\ntran {STEP} {SETTLE} {SETTLE - 2 * STEP} {STEP}\n"
               f"set filetype=ascii\nwrite {name}.raw\n")
    ngspice.run(run.deck(f"kokab mismatch {name}", body(guess), control), run.folder, name,
                outputs=[f"{name}.raw"], transient_op=True)
    return nodeset(run.folder / f"{name}.raw")


def simulate(run, name, point):
    """Figures at the end of a transient from the operating point, with their drift and move."""
    quantities = probes(output_fingers(run.netlist.read_text()))
    labels = " ".join(label for label, _, _, _ in quantities)
    lets = "".join(f"let {label} = {expression}\n" for label, _, expression, _ in quantities)
    devices = " ".join(sorted({vector for _, _, _, vectors in quantities for vector in vectors}))
    gain_lets = "".join(f"let {label} = {expression}\n" for label, expression in gain_probes())
    gain_labels = " ".join(label for label, _ in gain_probes())
    control = (f"save all {devices}\n"
               "\n* OPERATING POINT\n"
               f"op\n{lets}wrdata {name}_op.txt {labels}\n"
               "\n* SETTLING FROM THE OPERATING POINT\n"
               f"tran {STEP} {SETTLE} 0 {STEP}\n{lets}wrdata {name}_tran.txt {labels}\n"
               "\n* OP-AMP GAIN NEAR DC\n"
               f"ac lin 1 1k 1k\n{gain_lets}wrdata {name}_ac.txt {gain_labels}\n")
    outputs = [f"{name}_op.txt", f"{name}_tran.txt", f"{name}_ac.txt"]
    log = ngspice.run(run.deck(f"kokab mismatch {name}", body(point), control, reltol=1e-4), run.folder, name,
                      outputs=outputs, transient_op=True)
    failed = FAILED_OP.search(log)
    if failed:
        raise ngspice.SimulationError(f"{name}: the operating point was lost ({failed.group(0)}), "
                                      f"log in {run.folder / name}.log")

    # Read back
    names = [label for label, _, _, _ in quantities]
    _, start = ngspice.read_wrdata(run.folder / outputs[0], names)
    time, wave = ngspice.read_wrdata(run.folder / outputs[1], names)
    _, ac = ngspice.read_wrdata(run.folder / outputs[2], [label for label, _ in gain_probes()])
    if time[-1] < SETTLE * (1 - 1e-6):
        raise ngspice.SimulationError(f"{name}: the transient stopped at {time[-1]:.3g} s")

    # Settled values
    result = {"value": {}, "drift": {}, "move": {}, "gain": {}}
    window = time >= SETTLE - WINDOW
    for label, unit, _, _ in quantities:
        trace = wave[label]
        final = trace[-1]
        if unit == "mv":
            result["value"][label] = 1e3 * final
            scale = 1e3
        else:
            result["value"][label] = 1e6 * abs(final)
            scale = 100 / max(abs(final), 1e-9)
        result["drift"][label] = scale * (trace[window].max() - trace[window].min())
        result["move"][label] = scale * abs(final - start[label][0])
    for amp in AMPLIFIERS:
        result["gain"][amp] = ac[f"{amp}_gain"][0].real
    return result


def solve(run, name, guess=""):
    """The settled figures of one run and its operating point as .nodeset lines.

    When gmin and source stepping fail, Newton starts again from the end of a transient. It
    must then converge by itself, so the point is still a DC solution, and the transient of
    simulate() shows whether it is a stable one.
    """
    # The stepping methods reach the slow corners only at the default tolerance, so a coarse
    # point comes first and Newton refines it at the tight one.
    coarse = operating_point(run, f"{name}_coarse", guess, reltol=None)
    point = operating_point(run, f"{name}_point", coarse if coarse else guess)
    if point is None:
        point = operating_point(run, f"{name}_point", settle(run, f"{name}_settle", guess))
    if point is None:
        raise ngspice.SimulationError(f"{name}: no DC operating point, log in {run.folder / name}_point.log")
    return simulate(run, name, point), point


def measure(run):
    header = nominal_header(run)
    if header is None:
        sample, _ = solve(run, "sample")
        nominal = sample
    else:
        plain = copy.copy(run)
        plain.header = header
        nominal, point = solve(plain, "nominal")

        # The mismatch-free point is a close first guess for the sample
        sample, _ = solve(run, "sample", point)

    # Offsets
    figures = {f"offset_{amp}_mv": sample["value"][f"offset_{amp}"] for amp in AMPLIFIERS}
    for amp in AMPLIFIERS:
        figures[f"offset_{amp}_nominal_mv"] = nominal["value"][f"offset_{amp}"]

    # Quiescent spread
    deviations = {}
    for amp in AMPLIFIERS:
        labels = [f"{amp}_{device}" for device in OUTPUT_DEVICES]
        labels += [f"{amp}_cmfb_{device}" for device in CMFB_SOURCES]
        for label in labels:
            deviations[label] = 100 * abs(sample["value"][label] / nominal["value"][label] - 1)
    figures["iq_dev_pct"] = max(deviations.values())
    for label in deviations:
        figures[f"{label}_ua"] = sample["value"][label]
        figures[f"{label}_nominal_ua"] = nominal["value"][label]

    # Gate loops
    for amp in AMPLIFIERS:
        for device in GATE_SOURCES:
            figures[f"{amp}_{device}_ua"] = sample["value"][f"{amp}_{device}"]
        for device in CONTROLLED:
            figures[f"{amp}_{device}_margin_mv"] = sample["value"][f"{amp}_{device}_margin"]
        for side in ("n", "p"):
            label = f"{amp}_gate_{side}_error"
            figures[f"{label}_mv"] = sample["value"][label]
            figures[f"{label}_nominal_mv"] = nominal["value"][label]

    # Output term of the offsets
    for amp in AMPLIFIERS:
        gain = sample["gain"][amp]
        figures[f"{amp}_output_mv"] = sample["value"][f"{amp}_output"]
        figures[f"{amp}_dc_gain_db"] = 20 * np.log10(abs(gain))
        figures[f"{amp}_output_term_uv"] = 1e3 * sample["value"][f"{amp}_output"] / gain

    # Settling
    units = {label: unit for label, unit, _, _ in probes(output_fingers(run.netlist.read_text()))}
    for kind in ("drift", "move"):
        for unit, suffix in (("mv", "mv"), ("ua", "pct")):
            figures[f"{kind}_{suffix}"] = max(result[kind][label] for result in (sample, nominal)
                                              for label in units if units[label] == unit)
    if figures["drift_mv"] > DRIFT_LIMIT_MV or figures["drift_pct"] > DRIFT_LIMIT_PCT:
        raise ValueError(f"not settled: drift of {figures['drift_mv']:.3g} mV and {figures['drift_pct']:.3g} % "
                         f"over the last {WINDOW * 1e6:g} us")
    return figures


if __name__ == "__main__":
    bench.main(measure)
