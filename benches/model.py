import math
import os

import numpy as np

from benches.im3 import LEVEL_VPPD, RECORD, SAMPLES, SETTLE, TONES
from kokab import bench, model, ngspice, noise, parameters

BAND = (10e3, 5e6)
SPOT = 5e6              # frequency of the passives' AC runs
RESISTOR_DROP = 0.01    # across each rppd at the common mode
SWING = 0.52            # differential input of the DC sweeps, each way, for about 0.5 V out
SWEEP_STEP = 0.01

# PASSIVES
# One side of the biquad, with the n-side twin that must match it
KOKAB_PARTS = {"rin": ("xrinp", "xrinn"), "rq": ("xrqp", "xrqn"), "rf": ("xrfp", "xrfn"),
               "r2": ("xr2p", "xr2n")}
LOAD_RESISTORS = {"r_lp": ("xrlp", "xrln"), "r_bp": ("xrbp", "xrbn")}
LOAD_CAPACITORS = {"c_lp": ("xclp", "xcln"), "c_bp": ("xcbp", "xcbn")}
BANKS = ("xc1p", "xc1n", "xc2p", "xc2n")
WIRES = ("xwg1p", "xwg1n", "xwg2p", "xwg2n")
PASSIVE_KEYS = ("rin", "rq", "rf", "r2", "c1", "c2", "r_c1", "r_c2", "c_wire")


def kokab_text():
    return (bench.ROOT / "cells" / "kokab.spice").read_text()


def twin(found, pair):
    """Parameters of one instance, after checking that its other side has the same ones."""
    missing = [name for name in pair if name not in found]
    if missing:
        raise ValueError(f"no instance {', '.join(missing)}")
    first, second = (found[name][1] for name in pair)
    if first != second:
        raise ValueError(f"{pair[0]} and {pair[1]} differ: {first} against {second}")
    return first


def geometries():
    """The rppd and cap_cmim sizes of the biquad and its loads, and the wire load value."""
    cell, surroundings = kokab_text(), bench.SURROUNDINGS
    resistors = parameters.instances(cell, "rppd")
    loads = {**parameters.instances(surroundings, "rppd"),
             **parameters.instances(surroundings, "cap_cmim")}
    sizes = {label: twin(resistors, pair) for label, pair in KOKAB_PARTS.items()}
    sizes.update({label: twin(loads, pair) for label, pair in LOAD_RESISTORS.items()})
    sizes.update({label: twin(loads, pair) for label, pair in LOAD_CAPACITORS.items()})

    banks = parameters.instances(cell, "trim_bank")
    if sorted(banks) != sorted(BANKS):
        raise ValueError(f"trim banks {sorted(banks)}, expected {sorted(BANKS)}")
    wires = parameters.instances(cell, "cparasitic")
    values = {wires[name][1].get("c") for name in WIRES if name in wires}
    if len(values) != 1 or None in values or len(wires) != len(WIRES):
        raise ValueError(f"the gate wire loads {sorted(wires)} do not share one value")
    sizes["c_wire"] = {"c": values.pop()}
    return sizes


def size_text(size):
    return " ".join(f"{key}={value:.6g}" for key, value in size.items())


def stage_load(label):
    """The next-stage resistor and capacitor that hang on an op-amp's outputs in the biquad bench."""
    outputs = tuple(bench.OPAMPS[label].outputs)
    found = []
    for parts, master in ((LOAD_RESISTORS, "rppd"), (LOAD_CAPACITORS, "cap_cmim")):
        placed = parameters.instances(bench.SURROUNDINGS, master)
        matches = [part for part, pair in parts.items()
                   if all(name in placed for name in pair)
                   and tuple(placed[name][0][0] for name in pair) == outputs]
        if len(matches) != 1:
            raise ValueError(f"{len(matches)} {master} loads on the outputs {', '.join(outputs)} of {label}")
        found.append(matches[0])
    return tuple(found)


def passives(run, code):
    sizes = geometries()
    resistors = [label for label in sizes if label.startswith("r")]

    # Resistors in DC, centred on the common mode
    lines = ["vdd vdd 0 {vdd}"]
    for label in resistors:
        lines += [f"v{label}a {label}a 0 {0.6 + RESISTOR_DROP / 2:g}",
                  f"x{label} {label}a {label}b 0 rppd {size_text(sizes[label])}",
                  f"v{label}b {label}b 0 {0.6 - RESISTOR_DROP / 2:g}"]

    # Capacitors in AC
    lines += ["vbankvg bankvg 0 dc 0.6 ac 1", "vbankout bankout 0 dc 0.6 ac 0",
              "xbank bankvg bankout t3 t2 t1 t0 vdd 0 trim_bank"]
    lines += ["vwire wire 0 dc 0.6 ac 1", f"xwire wire 0 cparasitic {size_text(sizes['c_wire'])}"]
    body = "\n".join(lines) + "\n" + bench.trim_sources(code)

    # The bank passes its current on to out, and a grounded part draws it from its source
    currents = {"bank": "i(vbankout)", "wire": "-i(vwire)"}
    control = "op\n"
    for label in resistors:
        control += f"let {label} = {RESISTOR_DROP:g} / i(v{label}b)\necho \"{label} = $&{label}\"\n"
    control += f"ac lin 1 {SPOT:g} {SPOT:g}\nlet spot = real(frequency)\necho \"spot = $&spot\"\n"
    for label, expression in currents.items():
        for part in ("real", "imag"):
            control += f"let y_{label}_{part} = {part}({expression})\necho \"y_{label}_{part} = $&y_{label}_{part}\"\n"
    log = ngspice.run(run.deck("kokab passives", body, control), run.folder, "passives")

    names = resistors + ["spot"] + [f"y_{label}_{part}" for label in currents for part in ("real", "imag")]
    found = ngspice.require(ngspice.values(log), names)
    if abs(found["spot"] / SPOT - 1) > 1e-6:
        raise ValueError(f"the passives' AC ran at {found['spot']:g} Hz")
    result = {}
    for label in resistors:
        if not found[label] > 0:
            raise ValueError(f"{label} reads {found[label]:g} ohm")
        result[label] = found[label]
    admittances = {label: complex(found[f"y_{label}_real"], found[f"y_{label}_imag"]) for label in currents}
    result["c1"], result["r_c1"] = parameters.series_rc(admittances["bank"], SPOT)
    result["c2"], result["r_c2"] = result["c1"], result["r_c1"]
    result["c_wire"] = parameters.series_rc(admittances["wire"], SPOT)[0]
    return result


# OP-AMP STAGES
def stage_state(label):
    return {
        f"state_cm_{label}": "(v(outp) + v(outn))/2 - v(vcm)",
        f"state_gn_{label}": "(v(xa.gnp) + v(xa.gnn))/2 - v(xa.vrefn)",
        f"state_gp_{label}": "(v(xa.gpp) + v(xa.gpn))/2 - v(xa.vrefp)",
    }


def check_stage(log, label, where):
    """The single op-amp's equivalent of bench.check_state, with the same limits.

    Returns the state that was read.
    """
    state = stage_state(label)
    found = ngspice.require(ngspice.values(log), state)
    limits = bench.state_limits()
    wrong = {name: value for name, value in found.items() if abs(value) > limits[name]}
    if wrong:
        listed = ", ".join(f"{name} {1000 * value:+.1f} mV" for name, value in wrong.items())
        raise ngspice.SimulationError(f"{where} settled out of regulation: {listed}")
    return found


def stage(label, resistances=None):
    """Inverting stage of one op-amp in its own wrapper at unity gain, driven from vd through
    100 ohm, with the next-stage load that its outputs carry in the biquad bench.

    With resistances given, every resistor is a plain noiseless one of that value, because
    the kit's rppd has no switch for its noise.
    """
    sizes = geometries()
    wrapper = bench.OPAMPS[label].wrapper
    r_load, c_load = stage_load(label)

    def resistor(name, a, b, part):
        if resistances is None:
            return f"x{name} {a} {b} 0 rppd {size_text(sizes[part])}"
        return f"r{name} {a} {b} {resistances[part]:.6g} noisy=0"

    noisy = "" if resistances is None else " noisy=0"
    lines = [
        "vdd vdd 0 {vdd}", "vcm vcm 0 0.6", "ib vdd ib 20u",
        "vd d 0 dc 0",
        "esp sp vcm d 0 0.5", "esn sn vcm d 0 -0.5",
        f"rsp sp ip 100{noisy}", f"rsn sn in 100{noisy}",
        resistor("rinp", "ip", "gn", "rin"), resistor("rinn", "in", "gp", "rin"),
        resistor("rfp", "outp", "gn", "rf"), resistor("rfn", "outn", "gp", "rf"),
        resistor("rlp", "outp", "vcm", r_load), resistor("rln", "outn", "vcm", r_load),
        f"xclp outp 0 cap_cmim {size_text(sizes[c_load])}",
        f"xcln outn 0 cap_cmim {size_text(sizes[c_load])}",
        f"xwgp gp 0 cparasitic {size_text(sizes['c_wire'])}",
        f"xwgn gn 0 cparasitic {size_text(sizes['c_wire'])}",
    ]

    # The noise run reads the gain from a source in series with the op-amp's input
    if resistances is None:
        lines.append(f"xa vdd 0 gp gn outp outn vcm ib {wrapper}")
    else:
        lines += ["vep gp ap dc 0 ac 0.5", "ven gn an dc 0 ac -0.5",
                  f"xa vdd 0 ap an outp outn vcm ib {wrapper}"]
    return "\n".join(lines) + "\n"


def state_control(label):
    return "".join(f"let {name} = {expression}\necho \"{name} = $&{name}\"\n"
                   for name, expression in stage_state(label).items())


def dc_transfer(run, label):
    name = f"dc_{label}"
    control = ("op\n" + state_control(label) +
               f"dc vd {-SWING:g} {SWING:g} {SWEEP_STEP:g}\n"
               "let vout = v(outp) - v(outn)\nlet vid = v(gp) - v(gn)\n"
               f"wrdata {name}.txt vout vid\n")

    # The differential input is a few mV on 0.6 V nodes, so the solution must be tighter than
    # the default tolerances for the fit's third and fifth orders. At reltol 1e-7 and vntol
    # 1e-12 the sweep at slow_hot fell back to a transient at many points and took 6.5 minutes.
    body = stage(label) + ".option vntol=1e-9 abstol=1e-14\n"
    log = ngspice.run(run.deck(f"kokab {name}", body, control, reltol=1e-6), run.folder, name,
                      outputs=[f"{name}.txt"], transient_op=True)
    check_stage(log, label, name)
    _, data = ngspice.read_wrdata(run.folder / f"{name}.txt", ["vout", "vid"])
    parameters.sweep_span(data["vout"], -0.45, 0.45)
    return model.fit_odd(data["vout"], data["vid"])


def noise_density(run, label, resistances):
    name = f"noise_{label}"
    control = ("op\n" + state_control(label) +
               "noise v(outp, outn) vep dec 50 5k 10meg\n"
               f"setplot noise1\nwrdata {name}.txt onoise_spectrum\n"
               "ac dec 50 5k 10meg\n"
               f"let g = (v(outp) - v(outn)) / (v(ap) - v(gp) - v(an) + v(gn))\nwrdata {name}_gain.txt g\n")
    log = ngspice.run(run.deck(f"kokab {name}", stage(label, resistances), control), run.folder,
                      name, outputs=[f"{name}.txt", f"{name}_gain.txt"], transient_op=True)
    check_stage(log, label, name)
    freq, out = ngspice.read_wrdata(run.folder / f"{name}.txt", ["onoise_spectrum"])
    freq_ac, gain = ngspice.read_wrdata(run.folder / f"{name}_gain.txt", ["g"])
    return freq, parameters.input_referred(freq, out["onoise_spectrum"], freq_ac, gain["g"])


def opamp_runs(run, values):
    """DC fit and input noise of every op-amp, each from runs of its own wrapper and load."""
    fits, noises = {}, {}
    for label in bench.OPAMPS:
        fits[label] = dc_transfer(run, label)
        noises[label] = noise_density(run, label, values)
    return fits, noises


# MEASURE
def measure(run):
    code, f0_transistor, q_transistor = bench.best_code(run)

    # Block runs
    values = passives(run, code)

    # The noise budget carries every source through A down to the band's low edge
    freq, gains = bench.biquad_ac(run, code, bench.gain_probes(), name="gain", start="5k")
    fits, noises = opamp_runs(run, values)

    # Transistors
    transistor = bench.two_tone(run, code, TONES, LEVEL_VPPD, SETTLE, RECORD, SAMPLES)

    # Model from its saved record
    amplifiers = {label: model.OpAmp(freq, gains[label], fits[label]["k3"], fits[label]["k5"], *noises[label])
                  for label in bench.OPAMPS}
    built = model.Biquad(
        model.Passives(**{key: values[key] for key in PASSIVE_KEYS}), amplifiers["a1"], amplifiers["a2"],
        {"bench": "model", "corner": run.corner, "code": str(code),
         **{label: f"{opamp.wrapper} with {opamp.core}" for label, opamp in bench.OPAMPS.items()}})
    path = run.folder / "model_parameters.json"
    model.save(path, built)
    biquad = model.load(path)

    # Model figures
    predicted = biquad.im3(*TONES, LEVEL_VPPD)
    products = ("im3_2f1_f2_dbc", "im3_2f2_f1_dbc")
    error = max(abs(predicted[key] - transistor[key]) for key in products)
    band_worst, _ = biquad.im3_band(LEVEL_VPPD)
    f0_model, q_model = biquad.f0_q()
    figures = {
        "code": code,
        "im3_transistor_dbc": transistor["im3_dbc"],
        "im3_transistor_low_dbc": transistor["im3_2f1_f2_dbc"],
        "im3_transistor_high_dbc": transistor["im3_2f2_f1_dbc"],
        "im3_model_dbc": predicted["im3_dbc"],
        "im3_model_low_dbc": predicted["im3_2f1_f2_dbc"],
        "im3_model_high_dbc": predicted["im3_2f2_f1_dbc"],
        "im3_error_db": error,
        "im3_band_dbc": band_worst,
        "f0_model_mhz": f0_model / 1e6,
        "f0_transistor_mhz": f0_transistor / 1e6,
        "q_model": q_model,
        "q_transistor": q_transistor,
    }
    for label, fit in fits.items():
        figures[f"{label}_a0_db"] = 20 * math.log10(abs(fit["a0"]))
        figures[f"{label}_k3"] = fit["k3"]
        figures[f"{label}_k5"] = fit["k5"]
        figures[f"{label}_fit_residual_uv"] = fit["residual_v"] * 1e6
        freq_noise, density = noises[label]
        figures[f"{label}_input_noise_1mhz_nv"] = float(np.interp(1e6, freq_noise, density)) * 1e9
        figures[f"{label}_input_noise_uv"] = noise.integrate(freq_noise, density, *BAND) * 1e6
    temperature = 273.15 + float(os.environ["SIGNOFF_TEMP"])
    for term, value in biquad.noise_budget(BAND, temperature).items():
        figures[f"noise_{term}_uv"] = value * 1e6
    return figures


if __name__ == "__main__":
    bench.main(measure)
