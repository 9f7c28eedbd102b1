import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kokab import ngspice, tables  # noqa: E402

N, P = "sg13_lv_nmos", "sg13_lv_pmos"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "slow_cold_lowrc")
MOS_CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
BUILD = ROOT / "build" / "tables" / "body"

COMMON_MODE = 0.6
FINGER = 5.0  # um, as in the tables
SWING = 0.2  # V peak per side, two tones of 0.4 Vppd differential
AVT = {N: 3.9, P: 2.2}  # mV um, per device
SWITCH_LENGTHS = (0.13, 0.2, 0.3, 0.5, 1)
FINGERS = (0.5, 1, 2, 5, 10)  # um, output density
BODY_LENGTHS = (0.13, 0.2, 0.3, 0.5, 1, 2, 4)
MSB = 8 * 0.038 * 12.7e-12  # F, largest trim bit at tt
RON_TAU = 0.5e-9  # s


# PLANNED DEVICES
def plan():
    found = {}

    def add(name, device, l_um, current, gm_id=None, w_um=None):
        if w_um is None:
            w_um = tables.size(device, "tt", l_um, gm_id, current).w_um
        fingers = 1 if w_um <= 1.5 * FINGER else 2 * max(1, round(w_um / FINGER / 2))
        w_um = round(w_um / fingers / 0.05) * 0.05 * fingers
        found[name] = dict(device=device, l_um=l_um, current=current, w_um=w_um, ng=fingers)

    add("input pair", N, 0.5, 150e-6, gm_id=16)
    add("tail", N, 1, 300e-6, gm_id=14)
    add("load", P, 1, 150e-6, gm_id=10)
    gm_input = operating(found["input pair"], "tt")["gm"]
    add("feedforward pair", N, 0.3, 300e-6, gm_id=2.5 * gm_input / 300e-6)
    add("feedforward tail", N, 1, 600e-6, gm_id=14)
    add("output NMOS", N, 0.13, 250e-6, gm_id=9)
    add("output PMOS", P, 0.13, 250e-6, gm_id=9)
    add("output source", P, 0.5, 300e-6, gm_id=10)
    add("error amp N pair", N, 2, 2e-6, w_um=16)
    add("error amp P pair", P, 2, 2e-6, w_um=16)
    add("error amp N tail", N, 2, 4e-6, w_um=16)
    add("error amp P tail", P, 2, 4e-6, w_um=16)
    for ratio in (10, 25):
        for label, device in (("NMOS", N), ("PMOS", P)):
            output = found[f"output {label}"]
            add(f"replica {label} N={ratio}", device, 0.13, 250e-6 / ratio,
                w_um=output["w_um"] / ratio)
    return found


def operating(entry, corner):
    vgs = tables.vgs_at(entry["device"], corner, entry["l_um"], entry["w_um"], entry["current"])
    figures = tables.point(entry["device"], corner, entry["l_um"], vgs)
    figures["gm"] = figures["gm_id"] * entry["current"]
    figures["cgg"] = figures["gm"] / (2 * math.pi * figures["ft_hz"])
    return figures


# BODY EFFECT AND SWITCH DECK
def body_deck(corner, diodes):
    lines = [f"body effect and trim switches at {corner}", ngspice.header(corner)]
    lines += ["vb bn 0 0", "ebp bp 0 bn 0 -1", "vdn dn 0 {vdd/2}", "vdp dp 0 {-vdd/2}",
              f"vgn gn 0 {{vdd-{COMMON_MODE}}}", f"vgp gp 0 {-COMMON_MODE}", "vsup sup 0 {vdd}"]
    saved = []
    for index, length in enumerate(BODY_LENGTHS):
        lines.append(f"xn{index} dn dn 0 bn {N} w=5u l={length}u ng=1")
        lines.append(f"xp{index} dp dp 0 bp {P} w=5u l={length}u ng=1")
        saved += [f"@n.xn{index}.n{N}[vth]", f"@n.xp{index}.n{P}[vth]"]

    # Switches sit with source and drain at ground, so the bulk sweep sets their body bias
    for index, length in enumerate(SWITCH_LENGTHS):
        lines.append(f"xsn{index} 0 gn 0 bn {N} w=5u l={length}u ng=1")
        lines.append(f"xsp{index} 0 gp 0 bp {P} w=5u l={length}u ng=1")
        saved += [f"@n.xsn{index}.n{N}[gds]", f"@n.xsp{index}.n{P}[gds]",
                  f"@n.xsn{index}.n{N}[vth]", f"@n.xsp{index}.n{P}[vth]"]

    # Output devices and replicas as diodes at their own W and ng, to see narrow-width effects.
    # The nodesets keep the current-fed diodes off a singular first iteration.
    for index, entry in enumerate(diodes):
        size = f"w={entry['w_um']:.2f}u l={entry['l_um']}u ng={entry['ng']}"
        if entry["device"] == N:
            lines += [f"id{index} sup d{index} {entry['current']}",
                      f"xd{index} d{index} d{index} 0 0 {N} {size}",
                      f".nodeset v(d{index})=0.6"]
        else:
            lines += [f"id{index} d{index} 0 {entry['current']}",
                      f"xd{index} d{index} d{index} sup sup {P} {size}",
                      f".nodeset v(d{index})={{vdd-0.6}}"]
        saved.append(f"v(d{index})")
    lines += [".control", "save " + " ".join(saved), "dc vb 0 -0.7 -0.01",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "wrdata body.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def body_run(corner, diodes):
    folder = BUILD / corner
    ngspice.run(body_deck(corner, diodes), folder, "body", outputs=("body.txt",))
    text = (folder / "body.txt").read_text().splitlines()
    names = text[0].split()
    data = np.array([[float(value) for value in line.split()] for line in text[1:] if line.strip()])
    if data.ndim != 2 or data.shape[0] != 71 or data.shape[1] != len(names):
        raise ngspice.SimulationError(f"unreadable body sweep at {corner}")
    return {name: data[:, column] for column, name in enumerate(names)}


def body(sweeps, corner, device, l_um, vsb, quantity="vth", prefix="x"):
    sweep = sweeps[corner]
    lengths = SWITCH_LENGTHS if prefix == "xs" else BODY_LENGTHS
    name = f"@n.{prefix}{device[-4]}{lengths.index(l_um)}.n{device}[{quantity}]"
    return float(np.interp(vsb, -sweep["v-sweep"], sweep[name]))


def shift(sweeps, corner, device, l_um, vsb):
    return body(sweeps, corner, device, l_um, vsb) - body(sweeps, corner, device, l_um, 0.0)


# PRINTING
def heading(text):
    print(f"\n{text}\n{'-' * len(text)}")


def main():
    devices = plan()
    fingers = [dict(entry, w_um=width, ng=1, current=entry["current"] * width / entry["w_um"])
               for entry in (devices["output NMOS"], devices["output PMOS"])
               for width in FINGERS]
    mos = {corner: "slow_cold" if corner == "slow_cold_lowrc" else corner for corner in CORNERS}
    vdd = {corner: ngspice.corners()[corner]["vdd"] for corner in CORNERS}
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = pool.map(body_run, MOS_CORNERS, [list(devices.values()) + fingers] * len(MOS_CORNERS))
        sweeps = dict(zip(MOS_CORNERS, runs))
    point = {(name, corner): operating(entry, mos[corner])
             for name, entry in devices.items() for corner in CORNERS}

    heading("Limits of the tables at tt (gm/ID peak, fT peak, Vth, gm/gds at gm/ID 10)")
    for device in (N, P):
        for l_um in (0.13, 0.2, 0.3, 0.5, 1, 2, 4, 10):
            curve = tables.curve(device, "tt", l_um)
            gain = tables.size(device, "tt", l_um, 10, 1e-6).gain
            print(f"{device} L {l_um:5}  gm/ID {curve['gm_id'].max():5.1f}  "
                  f"fT {curve['ft_hz'].max() / 1e9:6.2f} GHz  Vth {curve['vth'][0]:.3f}  "
                  f"Vth slow_cold {tables.curve(device, 'slow_cold', l_um)['vth'][0]:.3f}  "
                  f"gain {gain:6.1f}")

    heading("Devices at tt")
    for name, entry in devices.items():
        at = point[(name, "tt")]
        area = entry["w_um"] * entry["l_um"]
        print(f"{name:18s} W {entry['w_um']:7.2f}  L {entry['l_um']:4}  ng {entry['ng']:2d}  "
              f"WL {area:6.2f} um2  I {entry['current'] * 1e6:6.1f} uA  gm/ID {at['gm_id']:5.1f}  "
              f"gm {at['gm'] * 1e3:6.3f} mS  Vgs {at['vgs']:.3f}  Vgs-Vth {at['vgs'] - at['vth']:.3f}  "
              f"Vdsat {at['vdsat']:.3f}  Cgg {at['cgg'] * 1e15:6.1f} fF  "
              f"fT {at['ft_hz'] / 1e9:6.2f} GHz  gm/gds {at['gm_gds']:6.1f}  "
              f"sigma Vth {AVT[entry['device']] / math.sqrt(area):5.2f} mV")

    heading("Vgs and Vdsat across corners (slow_cold_lowrc equals slow_cold)")
    for name in devices:
        print(f"{name:18s} " + "  ".join(
            f"{corner} {point[(name, corner)]['vgs']:.3f}/{point[(name, corner)]['vdsat']:.3f}"
            for corner in MOS_CORNERS))

    heading("Feedforward ratio at tt")
    ratio = point[("feedforward pair", "tt")]["gm"] / point[("input pair", "tt")]["gm"]
    print(f"gm feedforward / gm input = {ratio:.2f}")

    heading("Alternatives to the plan")
    entry = dict(devices["input pair"], w_um=40.0)
    print(f"input pair at 20 um2 (W 40, L 0.5): gm/ID {operating(entry, 'tt')['gm_id']:.1f} at tt")
    for label, device in (("NMOS", N), ("PMOS", P)):
        vth = tables.curve(device, "tt", 0.13)["vth"][0]
        found = [f"{tables.point(device, 'tt', 0.13, vth + overdrive)['gm_id']:.1f}"
                 for overdrive in (0.12, 0.15)]
        print(f"output {label} at Vgs - Vth 0.12 and 0.15 V: gm/ID {found[0]} and {found[1]} at tt")
    output = devices["output NMOS"]
    print(f"replica NMOS of 15 um2 at L 0.13 and the output density: "
          f"{15 / 0.13 * output['current'] / output['w_um'] * 1e3:.2f} mA")
    entry = dict(devices["error amp P pair"], current=1e-6)
    print(f"error amp P pair at 1 uA: gm/ID {operating(entry, 'tt')['gm_id']:.1f} at tt")
    short = tables.size(N, "tt", 0.2, point[("feedforward pair", "tt")]["gm_id"], 300e-6)
    entry = dict(devices["feedforward pair"], l_um=0.2, w_um=short.w_um)
    vgs = operating(entry, "slow_cold")["vgs"]
    node = COMMON_MODE - vgs
    node -= shift(sweeps, "slow_cold", N, 0.2, node)
    print(f"feedforward pair at L 0.2: W {short.w_um:.1f}, Vgs {vgs:.3f} at slow_cold, "
          f"tail node {node:.3f}, margin {node - point[('feedforward tail', 'slow_cold')]['vdsat']:+.3f}")

    heading("Output gate levels (gn - gp)")
    for corner in CORNERS:
        gn = point[("output NMOS", corner)]["vgs"]
        gp = vdd[corner] - point[("output PMOS", corner)]["vgs"]
        print(f"{corner:16s} gn {gn:.3f}  gp {gp:.3f}  gn - gp {gn - gp:+.3f}")

    heading("Input pair at 0.6 V common mode")
    for corner in CORNERS:
        vgs = point[("input pair", corner)]["vgs"]
        node = COMMON_MODE - vgs
        lift = shift(sweeps, mos[corner], N, 0.5, node)
        node -= lift
        vdsat = point[("tail", corner)]["vdsat"]
        print(f"{corner:16s} Vgs {vgs:.3f}  body {lift * 1e3:+.0f} mV  tail node {node:.3f}  "
              f"tail Vdsat {vdsat:.3f}  "
              f"margin {node - vdsat:+.3f}")

    heading("Feedforward pair at 0.6 V common mode")
    for corner in CORNERS:
        vgs = point[("feedforward pair", corner)]["vgs"]
        node = COMMON_MODE - vgs
        lift = shift(sweeps, mos[corner], N, 0.3, node)
        node -= lift
        vdsat = point[("feedforward tail", corner)]["vdsat"]
        print(f"{corner:16s} Vgs {vgs:.3f}  body {lift * 1e3:+.0f} mV  tail node {node:.3f}  "
              f"tail Vdsat {vdsat:.3f}  "
              f"margin {node - vdsat:+.3f}")

    heading(f"Output swing of {SWING} V peak per side about {COMMON_MODE} V")
    for corner in CORNERS:
        room = vdd[corner] - COMMON_MODE - SWING
        low = COMMON_MODE - SWING
        print(f"{corner:16s} PMOS Vsd {room:.3f} against Vdsat "
              f"{point[('output PMOS', corner)]['vdsat']:.3f} (output) and "
              f"{point[('output source', corner)]['vdsat']:.3f} (source)  "
              f"NMOS Vds {low:.3f} against Vdsat {point[('output NMOS', corner)]['vdsat']:.3f}")

    heading("Error amplifier N on gn (bulk at ground)")
    for corner in CORNERS:
        gn = point[("output NMOS", corner)]["vgs"]
        node = gn - point[("error amp N pair", corner)]["vgs"]
        lift = shift(sweeps, mos[corner], N, 2, node)
        node -= lift
        vdsat = point[("error amp N tail", corner)]["vdsat"]
        print(f"{corner:16s} gn {gn:.3f}  body {lift * 1e3:+.0f} mV  tail node {node:.3f}  "
              f"tail Vdsat {vdsat:.3f}  "
              f"margin {node - vdsat:+.3f}")

    heading("Error amplifier P on gp (n-well at vdd)")
    for corner in CORNERS:
        gp = vdd[corner] - point[("output PMOS", corner)]["vgs"]
        room = vdd[corner] - gp - point[("error amp P pair", corner)]["vgs"]
        lift = shift(sweeps, mos[corner], P, 2, room)
        room -= lift
        vdsat = point[("error amp P tail", corner)]["vdsat"]
        print(f"{corner:16s} gp {gp:.3f}  body {lift * 1e3:+.0f} mV  tail Vsd {room:.3f}  "
              f"tail Vdsat {vdsat:.3f}  "
              f"margin {room - vdsat:+.3f}")

    heading(f"Trim switches at {COMMON_MODE} V (slow_cold, equal to slow_cold_lowrc)")
    corner = "slow_cold"
    vsb = {N: COMMON_MODE, P: vdd[corner] - COMMON_MODE}
    drive = {N: vdd[corner] - COMMON_MODE, P: COMMON_MODE}
    for l_um in SWITCH_LENGTHS:
        parts = []
        conductance = 0.0
        for device in (N, P):
            vth = body(sweeps, corner, device, l_um, vsb[device], "vth", "xs")
            lift = vth - body(sweeps, corner, device, l_um, 0.0, "vth", "xs")
            gds = body(sweeps, corner, device, l_um, vsb[device], "gds", "xs") / 5
            conductance += gds
            parts.append(f"{device[-4:]} Vth {vth:.3f} (body {lift * 1e3:+.0f} mV) "
                         f"Vov {drive[device] - vth:+.3f}  Ron W {1 / gds:7.0f} ohm um")
        width = MSB / RON_TAU / conductance
        print(f"L {l_um:4}  " + "  ".join(parts) +
              f"  gate Ron W {1 / conductance:6.0f} ohm um  W for MSB {width:6.1f} um each")
    conductance = sum(body(sweeps, corner, device, l_um, vsb[device], "gds", "xs") / 5
                      for device, l_um in ((N, 0.5), (P, 0.2)))
    print(f"NMOS L 0.5 with PMOS L 0.2  gate Ron W {1 / conductance:6.0f} ohm um  "
          f"W for MSB {MSB / RON_TAU / conductance:6.1f} um each  "
          f"(MSB {MSB * 1e12:.2f} pF, Ron {RON_TAU / MSB:.0f} ohm)")

    heading("Diode Vgs simulated at drawn W and ng, against the tables")
    for index, (name, entry) in enumerate(devices.items()):
        if not name.startswith(("output N", "output P", "replica")):
            continue
        line = []
        for corner in MOS_CORNERS:
            node = float(sweeps[corner][f"v(d{index})"][0])
            vgs = node if entry["device"] == N else vdd[corner] - node
            line.append(f"{corner} {vgs:.3f} ({(vgs - point[(name, corner)]['vgs']) * 1e3:+.0f} mV)")
        print(f"{name:18s} " + "  ".join(line))

    heading("Diode Vgs at L 0.13 and the output current density against finger width")
    for offset, label in ((0, "NMOS"), (len(FINGERS), "PMOS")):
        line = []
        for position, width in enumerate(FINGERS):
            entry = fingers[offset + position]
            node = float(sweeps["tt"][f"v(d{len(devices) + offset + position})"][0])
            vgs = node if entry["device"] == N else vdd["tt"] - node
            line.append(f"W {width} {vgs:.3f}")
        print(f"{label} tt  " + "  ".join(line))

    heading("Replica tracking (output current when the replica sets the gate, uA)")
    for label, device in (("NMOS", N), ("PMOS", P)):
        output = devices[f"output {label}"]
        vgs = point[(f"output {label}", "tt")]["vgs"]
        for l_um in (0.13, 0.3, 1, 2):
            current = 250e-6 / 10
            width = current / tables.point(device, "tt", l_um, vgs)["id_per_w"]
            line = []
            for corner in MOS_CORNERS:
                gate = tables.vgs_at(device, corner, l_um, width, current)
                flow = output["w_um"] * tables.point(device, corner, 0.13, gate)["id_per_w"]
                line.append(f"{corner} {flow * 1e6:5.0f}")
            print(f"{label} replica N=10 L {l_um:4}  W {width:6.2f}  WL {width * l_um:6.2f}  "
                  + "  ".join(line))


if __name__ == "__main__":
    main()
