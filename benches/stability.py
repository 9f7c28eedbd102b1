import re

import numpy as np

from kokab import bench, loop, ngspice

CELLS = bench.ROOT / "cells"
SWEEP = "ac dec 50 1k 1g"

# BREAK POINTS
# Each split cuts one net off one instance, or off a group of instances together. The
# instances keep the new net (net_instance, or net_first_second for a group), the rest of
# the cell keeps the old one, and both become ports of the copy.
CMFB_SPLITS = [(("xm6p", "xm6n"), "vcmfb")]
# The first stage's common-mode loops all pass through xp and xn: the hold network, the
# common-mode amplifier and the input-pair tail path through the biquad. Every reader of xp
# and xn is moved off the core's outputs together, and the two probes are driven in phase.
# A break at the load gates alone would cut the hold capacitors and leave the tail path
# closed, an unstable loop of its own.
READERS = ("xinputcm", "xhold", "xshift")
OTA_SPLITS = [("xerrn", "vctln"), ("xerrp", "vctlp"), ("xrefn", "vrefn"), ("xrefp", "vrefp"),
              ("xrefb", "vbp"), ("xinputcm", "vload"), (READERS, "xp"), (READERS, "xn")]
CORE_SIDE = ("xp", "xn")  # nets whose probe faces the core rather than the moved instances


# CELL COPIES
def split_name(group, net):
    members = (group,) if isinstance(group, str) else tuple(group)
    return "_".join((net,) + members)


def amplifiers():
    """Each op-amp as name: (instance, positive output, negative output)."""
    return {name: (opamp.instance, *opamp.outputs) for name, opamp in bench.OPAMPS.items()}


def kokab_splits():
    return [(opamp.instance, net) for opamp in bench.OPAMPS.values() for net in opamp.outputs]


def code_part(line):
    """The line without its trailing comment."""
    return re.split(r"\s[;$]", line, maxsplit=1)[0]


def subckt(text, cell):
    blocks = re.findall(rf"^\.subckt {cell} .*?^\.ends {cell}\b[^\n]*", text, re.M | re.S | re.I)
    if len(blocks) != 1:
        raise ValueError(f"found {len(blocks)} definitions of {cell}, expected one")
    return blocks[0]


def instance_line(lines, cell, instance):
    found = [index for index, line in enumerate(lines)
             if code_part(line).split()[:1] == [instance]]
    if len(found) != 1:
        raise ValueError(f"{cell} has {len(found)} instances named {instance}, expected one")
    index = found[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise ValueError(f"{cell}: {instance} continues on a second line, which this bench cannot split")
    tokens = code_part(lines[index]).split()
    master = max(position for position, token in enumerate(tokens) if "=" not in token)
    return index, tokens, master


def broken_copy(text, cell, name, splits=(), children=None):
    """Copy of subcircuit `cell` renamed `name`, with `splits` cut and `children` swapped.

    `children` maps an instance to (old master, new master, extra ports of the new master);
    the extra pins are named instance_port and brought out as ports of the copy.
    Returns the copy and its added ports.
    """
    lines = subckt(text, cell).splitlines()
    header = lines[0].split()
    ports = header[2:]
    added = []

    # Split nets
    for group, net in splits:
        members = (group,) if isinstance(group, str) else tuple(group)
        split = split_name(group, net)
        moved = {}
        for instance in members:
            index, tokens, master = instance_line(lines, cell, instance)
            pins = tokens[1:master]
            if pins.count(net) != 1:
                raise ValueError(f"{cell}: {instance} has net {net} on {pins.count(net)} pins, expected one")
            tokens[1 + pins.index(net)] = split
            moved[index] = " ".join(tokens)
        others = [line for position, line in enumerate(lines[1:-1], start=1) if position not in moved]
        if net not in ports and not any(net in code_part(line).split()[1:] for line in others):
            raise ValueError(f"{cell}: net {net} reaches nothing but {', '.join(members)}, "
                             "so there is no loop to break")
        for index, line in moved.items():
            lines[index] = line
        added += [split] + ([] if net in ports else [net])

    # Swap children for their broken copies
    for instance, (old, new, extra) in (children or {}).items():
        index, tokens, master = instance_line(lines, cell, instance)
        if tokens[master].lower() != old:
            raise ValueError(f"{cell}: {instance} is a {tokens[master]}, expected {old}")
        pins = [f"{instance}_{port}" for port in extra]
        tokens[master:master + 1] = pins + [new]
        lines[index] = " ".join(tokens)
        added += pins

    lines[0] = " ".join([".subckt", name] + ports + added)
    lines[-1] = f".ends {name}"
    return "\n".join(lines) + "\n", added


def master(text, cell, instance):
    lines = subckt(text, cell).splitlines()
    _, tokens, position = instance_line(lines, cell, instance)
    return tokens[position].lower()


def broken_cells(run):
    """ota_cmfb_break, a broken copy of each op-amp wrapper and kokab_break, and kokab_break's
    added ports.

    Every wrapper in bench.OPAMPS gets its own copy (ota_break for ota), so an op-amp with
    its own wrapper and core is broken in its own copy. ota_cmfb is a leaf, so its text comes
    from the netlist signoff gives this run. The parents are taken from the cells as they
    are now.
    """
    cmfb, cmfb_ports = broken_copy(run.netlist.read_text(), "ota_cmfb", "ota_cmfb_break", CMFB_SPLITS)
    copies, children = [cmfb], {}

    # One copy per wrapper
    made = {}
    for opamp in bench.OPAMPS.values():
        text = (CELLS / f"{opamp.wrapper}.spice").read_text()
        core = master(text, opamp.wrapper, "xcore")
        if core != opamp.core.lower():
            raise ValueError(f"{opamp.wrapper} holds {core} as xcore, not {opamp.core}")
        if opamp.wrapper not in made:
            copy, ports = broken_copy(text, opamp.wrapper, f"{opamp.wrapper}_break", OTA_SPLITS,
                                      {"xcmfb": ("ota_cmfb", "ota_cmfb_break", cmfb_ports)})
            copies.append(copy)
            made[opamp.wrapper] = ports
        children[opamp.instance] = (opamp.wrapper, f"{opamp.wrapper}_break", made[opamp.wrapper])

    kokab, kokab_ports = broken_copy((CELLS / "kokab.spice").read_text(), "kokab", "kokab_break",
                                     kokab_splits(), children)
    return "\n".join(copies + [kokab]), kokab_ports


# PROBES
def sites(facing_amplifier=True):
    """Probe sites as name: (x, y), x being the node the Tian probe's current goes into.

    By default x is the amplifier's side of the break; facing_amplifier=False turns every
    probe round.
    """
    found = {}
    for amplifier, (instance, outp, outn) in amplifiers().items():
        pairs = {"outp": (f"{outp}_{instance}", outp), "outn": (f"{outn}_{instance}", outn)}
        for group, net in OTA_SPLITS:
            moved, kept = f"{instance}_{split_name(group, net)}", f"{instance}_{net}"
            pairs[net] = (kept, moved) if net in CORE_SIDE else (moved, kept)
        for group, net in CMFB_SPLITS:
            pairs[net] = (f"{instance}_xcmfb_{net}", f"{instance}_xcmfb_{split_name(group, net)}")
        for label, (x, y) in pairs.items():
            found[f"{amplifier}_{label}"] = (x, y) if facing_amplifier else (y, x)
    return found


def loops():
    """Each loop as name: {site: weight}, weights +1 or -1 giving the injection's sense."""
    found = {}
    for amplifier in bench.OPAMPS:
        outp, outn = f"{amplifier}_outp", f"{amplifier}_outn"
        gaten, gatep = f"{amplifier}_vctln", f"{amplifier}_vctlp"
        found[amplifier] = {outp: 1, outn: -1}
        found[f"cmfb_{amplifier}"] = {f"{amplifier}_vcmfb": 1}
        found[f"errn_alone_{amplifier}"] = {gaten: 1}
        found[f"errp_alone_{amplifier}"] = {gatep: 1}
        found[f"err_inphase_{amplifier}"] = {gaten: 1, gatep: 1}
        found[f"err_antiphase_{amplifier}"] = {gaten: 1, gatep: -1}
        found[f"stage1_cm_{amplifier}"] = {f"{amplifier}_xp": 1, f"{amplifier}_xn": 1}
        found[f"inputcm_{amplifier}"] = {f"{amplifier}_vload": 1}
        found[f"refn_{amplifier}"] = {f"{amplifier}_vrefn": 1}
        found[f"refp_{amplifier}"] = {f"{amplifier}_vrefp": 1}
        found[f"refb_{amplifier}"] = {f"{amplifier}_vbp": 1}
    return found


def probe_elements(probe_sites):
    return "".join(f"vprobe_{site} {x} {y} dc 0 ac 0\niprobe_{site} 0 {x} dc 0 ac 0\n"
                   for site, (x, y) in probe_sites.items())


# LOOP GAIN
def loop_gains(run, code, probe_sites=None, name="loops"):
    """Loop gain T of every loop at one trim code, as (frequency, {loop: T})."""
    probe_sites = probe_sites or sites()
    cells, ports = broken_cells(run)
    cell_file = run.folder / "break.spice"
    run.folder.mkdir(parents=True, exist_ok=True)
    cell_file.write_text(cells)

    dut = bench.DUT.rstrip()
    if not dut.endswith(" kokab"):
        raise ValueError(f"top instance {dut!r} is not a kokab")
    dut = dut[:-len("kokab")] + " ".join(ports) + " kokab_break\n"
    body = (f".include {cell_file}\n" + bench.SURROUNDINGS
            + "vsp sp 0 dc 0.6\nvsn sn 0 dc 0.6\n"
            + bench.trim_sources(code) + probe_elements(probe_sites) + dut)

    # One probe at a time, voltage then current injection
    # Each AC run solves its own operating point, which is most of the time, so the loops
    # are built afterwards by superposition rather than run one by one.
    columns = [label for site in probe_sites for label in (f"v_{site}", f"i_{site}")]
    vectors = " ".join(f"v({x}) i(vprobe_{site})" for site, (x, _) in probe_sites.items())
    # A split net leaves the cell as a port, so the state reads it by its name at the top
    state = bench.state_lines()
    for opamp in bench.OPAMPS.values():
        instance = opamp.instance
        for _, net in OTA_SPLITS:
            state = state.replace(f"v(xdut.{instance}.{net})", f"v({instance}_{net})")
    control, outputs, previous = ["op", state.rstrip()], [], None
    for site in probe_sites:
        for kind in ("v", "i"):
            source = f"{kind}probe_{site}"
            if previous:
                control.append(f"alter @{previous}[acmag]=0")
            control.append(f"alter @{source}[acmag]=1")
            previous = source
            output = f"{name}_{site}_{kind}.txt"
            control += [SWEEP, f"wrdata {output} {vectors}"]
            outputs.append(output)

    # Transient op accepted once the regulated state is checked
    log = ngspice.run(run.deck(f"kokab {name}", body, "\n".join(control)), run.folder, name,
                      outputs=outputs, transient_op=True)
    bench.check_state(log, name)

    responses, freq = {}, None
    for site in probe_sites:
        for kind in ("v", "i"):
            scale, data = ngspice.read_wrdata(run.folder / f"{name}_{site}_{kind}.txt", columns)
            if freq is None:
                freq = scale
            elif not np.allclose(scale, freq, rtol=1e-9):
                raise ValueError(f"{name}_{site}_{kind}.txt: frequencies differ from the first run's")
            responses[site, kind] = data

    gains = {loop_name: combined(responses, columns, weights) for loop_name, weights in loops().items()}
    return freq, gains


def combined(responses, columns, weights):
    """Loop gain of a loop broken at several sites, driven at all of them in its own sense.

    responses maps (site, "v" or "i") to the run with that one probe driven, each run
    holding v_SITE and i_SITE of every site.
    """
    runs = []
    for kind in ("v", "i"):
        response = {label: sum(weight * responses[injected, kind][label]
                               for injected, weight in weights.items()) for label in columns}
        for quantity in ("v", "i"):
            runs.append(sum(weight * response[f"{quantity}_{site}"]
                            for site, weight in weights.items()) / len(weights))
    return loop.tian(*runs)


# FIGURES
def margins(freq, gains):
    """(phase margin, crossover) of every loop that crosses, and the reason for each that does not.

    The margin is the lowest over every crossing of |T| = 1, not only the first fall.
    """
    found, missing = {}, {}
    for loop_name, gain in gains.items():
        try:
            found[loop_name] = loop.margin(freq, gain)
        except loop.NoCrossover as reason:
            peak = np.argmax(np.abs(gain))
            missing[loop_name] = f"{reason}, largest |T| {abs(gain[peak]):.3g} near {freq[peak] / 1e6:.3g} MHz"
    return found, missing


def summary(freq, gains):
    """Figures of every loop, and the lowest margin of each group of loops."""
    found, missing = margins(freq, gains)

    for loop_name, reason in missing.items():
        print(f"no crossover in loop {loop_name}, {reason}")

    figures = {}
    for loop_name, (degrees, crossover) in found.items():
        figures[f"pm_{loop_name}_deg"] = degrees
        figures[f"crossover_{loop_name}_mhz"] = crossover / 1e6

    # Every crossing of |T| = 1 and of -180 degrees
    for loop_name, gain in gains.items():
        unity = loop.crossings(freq, gain)
        if len(unity) > 1:
            listed = ", ".join(f"{direction} at {frequency / 1e6:.3g} MHz with {degrees:.1f} deg of margin"
                               for degrees, frequency, direction in unity)
            print(f"loop {loop_name} crosses |T| = 1 {len(unity)} times: {listed}")
        axis = loop.gain_margins(freq, gain)
        if axis:
            listed = ", ".join(f"{level:.1f} dB at {frequency / 1e6:.3g} MHz" for level, frequency in axis)
            print(f"loop {loop_name} gain margin at each -180 degree crossing: {listed}")
            level, frequency = min(axis)
            figures[f"gm_{loop_name}_db"] = level
            figures[f"f180_{loop_name}_mhz"] = frequency / 1e6

    # Gate loops take the lowest of their own break and both breaks together, and the
    # reference loops the lowest of the three
    for amplifier in bench.OPAMPS:
        groups = {gate: [f"{gate}_alone_{amplifier}", f"err_inphase_{amplifier}", f"err_antiphase_{amplifier}"]
                  for gate in ("errn", "errp")}
        groups["ref"] = [f"{reference}_{amplifier}" for reference in ("refn", "refp", "refb")]
        for group, parts in groups.items():
            lacking = [part for part in parts if part not in found]
            if lacking:
                print(f"pm_{group}_{amplifier}_deg not given, no crossover in {', '.join(lacking)}")
                continue
            figures[f"pm_{group}_{amplifier}_deg"] = loop.worst((part, found[part]) for part in parts)[1][0]
    return figures


def measure(run):
    code, _, _ = bench.best_code(run)
    freq, gains = loop_gains(run, code)
    return {"code": code, **summary(freq, gains)}


if __name__ == "__main__":
    bench.main(measure)
