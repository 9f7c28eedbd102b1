import os
import sys
import textwrap
import tomllib

from kokab import bench, devices, ngspice
from sweeps.environment import BUILD, bench_module, commit

ROOT = bench.ROOT
OUTPUT = ROOT / "doc" / "headroom.rst"
EXTRACTED = ROOT / "build" / "extracted"
MARGIN = 0.05              # devices below this are listed
WIDTH = 96

# fast_cold moved to 85 C and 1.08 V, as the rows of our own at that crossing
EXTRA = {"fast_hot_low_bcs": {"process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs"}}
DEFAULT = ("slow_hot", "fast_hot_low_bcs")


# ENVIRONMENT
def netlist_files():
    """Every cell of kokab.toml, the drawn ones as extracted."""
    config = tomllib.loads(bench.CONFIG.read_text())
    drawn = bench.drawn_cells(bench.CONFIG)
    own = {entry["name"]: entry.get("schematic") for entry in config.get("cell", [])}
    paths = []
    for cell in config["library"]["cells"]:
        if cell in drawn:
            paths.append(EXTRACTED / f"{cell}.spice")
            continue
        files = own.get(cell) or config["library"]["schematic"].format(cell=cell)
        paths += [ROOT / path for path in ([files] if isinstance(files, str) else files)]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ngspice.SimulationError(f"missing {', '.join(missing)}: run make headroom, which extracts the drawn cells")
    return paths


def prepare(corner):
    """A bench Run at one corner, with the netlist that signoff gives the benches."""
    table = ngspice.corners()
    folder = BUILD / "headroom" / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner}\n" + ngspice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text().rstrip() + "\n" for path in netlist_files()))
    os.environ.update({
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_VDD": f"{table[corner]['vdd']:g}",
        "SIGNOFF_TEMP": f"{table[corner]['temp']:g}",
    })
    return bench.Run(bench.CONFIG)


# RUNS
def finger_table(run):
    """Every finger of both op-amps as label: (op-amp, device, element)."""
    cores = devices.core_devices(run.netlist.read_text())
    leaves = devices.leaf_devices()
    table = {}
    for amp, opamp in bench.OPAMPS.items():
        for device in cores[amp] + leaves[amp]:
            for finger in device.fingers:
                table[f"f{len(table)}"] = (amp, device, devices.element(opamp, finger, device.kind))
    return table


def operating_point(run, code, fingers):
    """Vds, Vdsat and Id of every finger at the operating point, and the largest state error."""
    lines = "".join(f"let {label}_{name} = {element}[{name}]\necho \"{label}_{name} = $&{label}_{name}\"\n"
                    for label, (_, _, element) in fingers.items() for name in ("vds", "vdss", "ids"))
    control = "op\n" + bench.state_lines() + lines
    body = bench.SURROUNDINGS + bench.ac_source() + bench.trim_sources(code) + bench.DUT
    log = ngspice.run(run.deck("kokab headroom op", body, control), run.folder, "headroom_op",
                      transient_op=True)
    bench.check_state(log, "headroom op")
    values = ngspice.values(log)
    names = [f"{label}_{name}" for label in fingers for name in ("vds", "vdss", "ids")]
    values = ngspice.require(values, names + list(bench.STATE))
    state = max(abs(values[name]) for name in bench.STATE)
    return {label: (abs(values[f"{label}_vds"]) - abs(values[f"{label}_vdss"]), abs(values[f"{label}_ids"]))
            for label in fingers}, state


def corner_figures(corner, im3):
    run = prepare(corner)
    fingers = finger_table(run)
    code, _, _ = bench.best_code(run)
    op, state = operating_point(run, code, fingers)
    readings = devices.margin_probes({label: element for label, (_, _, element) in fingers.items()},
                                     im3.SETTLE, im3.SETTLE + im3.RECORD)
    result = bench.two_tone(run, code, im3.TONES, im3.LEVEL_VPPD, im3.SETTLE, im3.RECORD, im3.SAMPLES,
                            readings=readings)
    if result["step"] > bench.TONE_STEP * (1 + im3.STEP_SLACK):
        raise ngspice.SimulationError(f"{corner}: a step of {1e9 * result['step']:.6g} ns over the record")
    tones = ngspice.require(ngspice.values(result["log"]), [f"{label}_min" for label in fingers])

    # Logical devices, each the worst of its fingers and the sum of their currents
    rows = {}
    for label, (amp, device, _) in fingers.items():
        margin, current = op[label]
        entry = rows.setdefault(device.name, {"group": device.group})
        old = entry.get(amp, (float("inf"), 0.0, float("inf")))
        entry[amp] = (min(old[0], margin), old[1] + current, min(old[2], tones[f"{label}_min"]))
    return {"code": code, "state": state, "im3": result["im3_dbc"], "step": result["step"], "rows": rows}


# DOCUMENT
def table_lines(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    return ([rule, "  ".join(item.ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
            + ["  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
            + [rule, ""])


def write(results, revision, im3):
    setting = ngspice.corners()
    lines = [f".. Generated by ``make headroom`` (doc/headroom.py) on commit {revision}. Do not edit.", "",
             "Device headroom", "===============", "",
             f"This note is generated by ``make headroom`` (``doc/headroom.py``) on commit {revision}. It",
             "gives \\|Vds\\| - \\|Vdsat\\| in mV for every MOS device of both op-amps, with Vdsat the PSP",
             "model's vdss. The core is simulated as extracted from its layout (``signoff extract``) and the",
             "other cells from their schematics. A core device is the set of extracted fingers on its nets,",
             "and its figure is the worst of its fingers, while its current is their sum.",
             "",
             "Each corner is trimmed to its best code by the benches' search. The op column is the",
             "operating point at that code. The tones column is the smallest figure over the record of",
             f"the im3 bench's two-tone run ({im3.TONES[0] / 1e6:g} and {im3.TONES[1] / 1e6:g} MHz, "
             f"{im3.LEVEL_VPPD:g} Vppd each at LP, {1e6 * im3.SETTLE:g} to "
             f"{1e6 * (im3.SETTLE + im3.RECORD):g} us, {1e9 * bench.TONE_STEP:g} ns step).",
             f"The group column marks the devices that the im3 bench's headroom_mv figure reads. Devices below",
             f"{1000 * MARGIN:.0f} mV in any column are listed after each table.", ""]
    for corner, found in results.items():
        corner_setting = setting[corner]
        title = (f"{corner} ({corner_setting['process']}, {corner_setting['temp']} C, {corner_setting['vdd']} V, "
                 f"{corner_setting.get('res', 'typ')} passives)")
        lines += [title, "-" * len(title), "",
                  *textwrap.wrap(f"Trim code {found['code']}, IM3 {found['im3']:.2f} dBc, largest step over the "
                                 f"record {1e9 * found['step']:.3f} ns, largest state error at the operating "
                                 f"point {1000 * found['state']:.1f} mV.", WIDTH), ""]
        header = ["device", "group", "A1 Id (uA)", "A1 op", "A1 tones", "A2 Id (uA)", "A2 op", "A2 tones"]
        rows, low = [], []
        for name, entry in found["rows"].items():
            row = [name, entry["group"] or "-"]
            for amp in bench.OPAMPS:
                op, current, tones = entry[amp]
                row += [f"{1e6 * current:.1f}", f"{1000 * op:+.0f}", f"{1000 * tones:+.0f}"]
            rows.append(row)
            op = min(entry[amp][0] for amp in bench.OPAMPS)
            tones = min(entry[amp][2] for amp in bench.OPAMPS)
            if min(op, tones) < MARGIN:
                low.append(f"``{name}`` ({1000 * op:+.0f}, {1000 * tones:+.0f})")
        lines += table_lines(header, rows)
        summary = (f"Below {1000 * MARGIN:.0f} mV in either op-amp (op and tones, mV): " + ", ".join(low) + "."
                   if low else f"No device is below {1000 * MARGIN:.0f} mV.")
        lines += textwrap.wrap(summary, WIDTH, break_long_words=False, break_on_hyphens=False) + [""]
    OUTPUT.write_text("\n".join(lines))
    print(f"wrote {OUTPUT}")


def main(arguments):
    corners = arguments or list(DEFAULT)
    ngspice.CROSSINGS.update(EXTRA)
    im3 = bench_module("im3")
    revision = commit()
    results = {}
    for corner in corners:
        results[corner] = corner_figures(corner, im3)
        print(f"{corner}: code {results[corner]['code']}, im3 {results[corner]['im3']:.3f} dBc", flush=True)
    write(results, revision, im3)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"headroom failed: {error}") from None
