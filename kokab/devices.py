import re
from pathlib import Path
from typing import NamedTuple

from kokab import bench

CELLS = Path(__file__).resolve().parent.parent / "cells"
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "cparasitic"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Headroom groups, by device name inside the core
GROUPS = {
    "pair": ("xinput.xm1a", "xinput.xm1b"),
    "cascode": ("xinput.xm5a", "xinput.xm5b"),
    "tail": ("xinput.xm2", "xff.xm5"),
    "ff": ("xff.xm4a", "xff.xm4b"),
}


class Finger(NamedTuple):
    path: str           # instance path below the cell that was flattened
    kind: str           # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str
    width: float        # metres, every finger and multiplier included


class Device(NamedTuple):
    name: str           # schematic instance path inside the op-amp, e.g. xcore.xinput.xm1a
    kind: str
    fingers: tuple      # instance paths inside the op-amp, one per simulated finger
    group: str          # headroom group, or "" outside them


# NETLIST TEXT
def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?\w*", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def definitions(text):
    """Ports and body lines of every .subckt in a netlist, by name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    return found


def schematic():
    """Every subcircuit of the project's schematic cells."""
    found = {}
    for path in sorted(CELLS.glob("*.spice")):
        found.update(definitions(path.read_text()))
    return found


def instance(line):
    """Name, nets, cell and parameters of an X line."""
    words = line.split()
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise ValueError(f"no cell on line {line!r}")
    return words[0], plain[:-1], plain[-1], parameters


# FLATTENING
def flatten(cells, cell, path="", nets=None):
    """Every MOS finger below a cell, nets named at the cell's level.

    Nets inside an instance become instance_net, as in an extracted netlist.
    """
    if cell not in cells:
        raise ValueError(f"subcircuit {cell} is not defined")
    ports, body = cells[cell]
    nets = nets or {}
    prefix = path.replace(".", "_") + "_" if path else ""

    def net(name):
        return nets.get(name, "0" if name in ("0", "gnd") else prefix + name)

    found = []
    for line in body:
        if not line.startswith("x"):
            continue
        name, connections, child, parameters = instance(line)
        where = f"{path}.{name}" if path else name
        if child in MOS:
            if len(connections) != 4:
                raise ValueError(f"{where} of {cell} has {len(connections)} terminals, not 4")
            width = number(parameters.get("w", "0")) * number(parameters.get("m", "1"))
            found.append(Finger(where, MOS[child], *(net(item) for item in connections), width))
        elif child in cells:
            inner = cells[child][0]
            if len(inner) != len(connections):
                raise ValueError(f"{where} connects {len(connections)} nets to the {len(inner)} ports of {child}")
            found += flatten(cells, child, where, dict(zip(inner, (net(item) for item in connections))))
        elif child not in PASSIVES:
            raise ValueError(f"{where} of {cell} takes {child}, which is not defined")
    return found


def key(finger):
    return finger.kind, finger.gate, frozenset((finger.drain, finger.source)), finger.bulk


def dummy(finger):
    return finger.drain == finger.gate == finger.source


# DEVICES
def grouped(simulated, drawn):
    """The simulated fingers of each schematic device, matched by kind and nets.

    An extracted core is flat, with one instance per finger and drain and source in either
    order. Its dummies (drain, gate and source on one net) are left out.
    """
    devices = {}
    for device in drawn:
        if key(device) in devices:
            raise ValueError(f"{device.path} and {devices[key(device)][0].path} share their nets")
        devices[key(device)] = (device, [])
    for finger in simulated:
        if dummy(finger):
            continue
        if key(finger) not in devices:
            raise ValueError(f"finger {finger.path} ({finger.kind} on {finger.drain} {finger.gate} "
                             f"{finger.source}) matches no schematic device")
        devices[key(finger)][1].append(finger)

    found = []
    for device, fingers in devices.values():
        if not fingers:
            raise ValueError(f"no finger of {device.path}")
        width = sum(finger.width for finger in fingers)
        if abs(width - device.width) > 0.01 * device.width:
            raise ValueError(f"the fingers of {device.path} add up to {width * 1e6:.3g} um, "
                             f"not {device.width * 1e6:.3g} um")
        found.append((device.path, device.kind, tuple(finger.path for finger in fingers)))
    return found


def core_instance(cells, opamp):
    """The instance of the op-amp's core in its wrapper."""
    names = [instance(line)[0] for line in cells[opamp.wrapper][1]
             if line.startswith("x") and instance(line)[2] == opamp.core]
    if len(names) != 1:
        raise ValueError(f"{opamp.wrapper} holds {len(names)} instances of {opamp.core}, not one")
    return names[0]


def group(name):
    return next((label for label, members in GROUPS.items() if name in members), "")


def core_devices(netlist, drawn=None, opamps=None):
    """Each op-amp's core devices, from that op-amp's own core in the simulated netlist.

    netlist is the text that the benches include, drawn the schematic cells (the project's
    by default) that name the devices.
    """
    drawn = drawn if drawn is not None else schematic()
    simulated = dict(drawn, **definitions(netlist))
    found = {}
    for label, opamp in (opamps or bench.OPAMPS).items():
        if opamp.core not in definitions(netlist):
            raise ValueError(f"the netlist does not define {opamp.core}, the core of {label}")
        inside = core_instance(drawn, opamp)
        found[label] = [Device(f"{inside}.{name}", kind, tuple(f"{inside}.{path}" for path in paths), group(name))
                        for name, kind, paths in grouped(flatten(simulated, opamp.core), flatten(drawn, opamp.core))]
    return found


def leaf_devices(drawn=None, opamps=None):
    """Each op-amp's devices outside its core, one finger each, from the schematic."""
    drawn = drawn if drawn is not None else schematic()
    found = {}
    for label, opamp in (opamps or bench.OPAMPS).items():
        inside = core_instance(drawn, opamp)
        found[label] = [Device(finger.path, finger.kind, (finger.path,), "")
                        for finger in flatten(drawn, opamp.wrapper)
                        if not finger.path.startswith(f"{inside}.")]
    return found


def find(devices, name):
    """The device of a name, whole or below the op-amp's core (xoutput.xmnp)."""
    match = [device for device in devices if device.name == name or device.name.split(".", 1)[-1] == name]
    if len(match) != 1:
        raise ValueError(f"{len(match)} devices named {name}")
    return match[0]


# HEADROOM PROBES
def element(opamp, finger, kind):
    return f"@n.xdut.{opamp.instance}.{finger}.nsg13_lv_{kind}"


def margin_probes(fingers, start, stop):
    """Vectors to save and control lines that measure each finger's smallest |Vds| - |Vdsat|
    from start to stop of a transient.

    fingers maps a label to a finger's element, as element() names it. The kit's PSP
    instance gives Vdsat as vdss, and both it and vds are magnitudes with drain and source
    in either order.
    """
    saves, lines = [], []
    for label, element_name in fingers.items():
        vds, vdss = f"{element_name}[vds]", f"{element_name}[vdss]"
        saves += [vds, vdss]
        lines.append(f"let {label} = abs({vds}) - abs({vdss})\n"
                     f"meas tran {label}_min min {label} from={start:g} to={stop:g}\n")
    return saves, "".join(lines)
