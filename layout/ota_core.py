import json
import math
import os
import subprocess
import sys
from pathlib import Path

try:
    import gdstk
except ImportError:  # the PCell and picture steps run in KLayout's Python, which may lack it
    gdstk = None

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# DEVICE SIZES
# Per device: kit PCell, total W (um), L (um), fingers. Each pair member has these sizes. The
# feedforward and output devices are leaves that both cores share (ota_ff, ota_output).
SHARED = {
    "mf": ("nmos", 80, 0.3, 10),    # feedforward pair xff.xm4a, xff.xm4b
    "mt": ("nmos", 240, 1, 60),     # feedforward tail, fingers as wide as its diode's
    "mn": ("nmos", 24, 0.13, 12),   # output NMOS xmnp, xmnn
    "mp": ("pmos", 48, 0.13, 16),   # output PMOS xmpp, xmpn
}
CORES = {
    "ota_core": {
        "m1": ("nmos", 120, 1, 12),     # input pair xm1a, xm1b
        "m4": ("nmos", 24, 0.13, 12),   # start-up pair xm4a, xm4b
        "m5": ("nmos", 48, 0.3, 6),     # cascodes xm5a, xm5b
        "m2": ("nmos", 176, 1, 44),     # input tail, fingers as wide as its diode's
        "m3": ("pmos", 96, 1, 12),      # loads xm3a, xm3b
        **SHARED,
    },
    "ota_core_a2": {
        "m1": ("nmos", 80, 1, 8),
        "m4": ("nmos", 16, 0.13, 8),
        "m5": ("nmos", 32, 0.3, 4),
        "m2": ("nmos", 120, 1, 30),
        "m3": ("pmos", 64, 0.5, 8),
        **SHARED,
    },
}
LOAD_GATE = "vload"
PORTS = "inp inn ffp ffn outp outn xp xn gnp gnn gpp gpn vcm vtail vload vcasc tail vdd vss".split()

# PLACEMENT
TAIL_ROW_FINGERS = 30   # longest tail row before it folds into another
ROW_SPACE = 0.4
GROUP_SPACE = 1.0
WELL_SPACE = 2.5        # NMOS rows to the PMOS well
TRUNK_WIDTH = 0.8
RAIL_WIDTH = 2.0
TRUNK_SPACE = 0.6
LEFT = ["vss", "vtail", "tail", "tailff", "inp", "inn", "ffp", "ffn", "vcm", "gnp", "gnn", "gpp", "gpn"]
RIGHT = ["vdd", "dp", "dn", "vcasc", "xp", "xn", LOAD_GATE, "outp", "outn"]

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, PSD, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0)
VIA2, METAL3, NWELL = (29, 0), (30, 0), (31, 0)
LABEL = {METAL3: (30, 25)}

GRID = 0.005
GATE_BAR = 0.38   # active edge to the poly bar that joins one side's gates
BAR = 0.30
TAP_GAP = 0.40
TAP = 0.50


# PCELLS
def make_pcell(name, params, path):
    """One kit PCell, written flat as its own GDS. Runs in the interpreter that holds klayout."""
    sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None or device.bbox().empty():
        raise SystemExit(f"the PCell {name} {params} drew nothing")
    cell = layout.create_cell(path.stem)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    cell.flatten(True)
    layout.write(str(path), pya.SaveLayoutOptions())


def make_picture(gds, png, size=900):
    """A picture of the layout for the notes, drawn with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)


def klayout_python(*arguments):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    subprocess.run([python, __file__, *arguments], check=True, env=os.environ | {"KLAYOUT_PATH": str(KLAYOUT)})


def pcell(library, name, **params):
    """A PCell's GDS in build/pcells, made by KLayout one at a time."""
    folder = BUILD / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    text = {key: (value if isinstance(value, str) else f"{value:g}u") for key, value in params.items()}
    stem = name + "_" + "_".join(f"{key}{value}".replace(".", "p") for key, value in sorted(text.items()))
    path = folder / f"{stem}.gds"
    if not path.exists():
        klayout_python("--pcell", name, json.dumps(text), str(path))
    cell = gdstk.read_gds(str(path)).top_level()[0]
    if cell.name not in {existing.name for existing in library.cells}:
        library.add(cell)
    return next(existing for existing in library.cells if existing.name == cell.name)


# DRAWING
def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space, inset):
        """As many cuts as fit in the box, centred, each inset from its edge."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 - 2 * inset + space) // (size + space)))
        rows = max(1, int((y1 - y0 - 2 * inset + space) // (size + space)))
        left = (x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2
        bottom = (y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * (size + space)), snap(bottom + row * (size + space))
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        """Via1 with Metal1 and Metal2 pads, centred on (x, y)."""
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def shapes(cell, layer):
    """Bounding boxes of a cell's polygons on one layer, left to right."""
    found = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layer]
    # The kit's PCells repeat some shapes.
    boxes = {tuple(round(value, 4) for value in (a[0], a[1], b[0], b[1])) for a, b in found}
    return sorted(boxes, key=lambda box: (box[0], box[1]))


class Wiring:
    """Metal2 straps that reach each net's Metal3 trunk."""

    def __init__(self):
        self.straps = {}   # net: [(y0, y1, x_far)]

    def strap(self, net, y0, y1, x_far):
        self.straps.setdefault(net, []).append((y0, y1, x_far))


# ROWS
def finger_row(library, sheet, wiring, kind, width, length, gates, stripes, x0, y0, tap):
    """A PCell finger row at (x0, y0): gates[i] lies between stripes[i] and stripes[i + 1].

    A gate named "~" is a dummy, tied to the stripe at its outer side. The first real gate net
    is joined by a poly bar above the row, the second by one below; source and drain stripes
    reach Metal2 straps across the row, one for each net.
    """
    count = len(gates)
    device = pcell(library, kind, w=width * count, l=length, ng=str(count))
    sheet.cell.add(gdstk.Reference(device, (x0, y0)))
    poly = [(x0 + a, x0 + c) for a, _, c, _ in shapes(device, GATPOLY)]
    metal = [(x0 + (a + c) / 2) for a, _, c, _ in shapes(device, METAL1)]
    if len(poly) != count or len(metal) != count + 1:
        raise SystemExit(f"{device.name}: {len(poly)} gates and {len(metal)} stripes, expected {count} and {count + 1}")

    # GATES
    nets = list(dict.fromkeys(net for net in gates if net != "~"))
    side = {net: ("top", "bottom")[index] for index, net in enumerate(nets)}
    top_bar, bottom_bar = y0 + width + GATE_BAR, y0 - GATE_BAR - BAR
    for net in nets:
        members = [index for index, gate in enumerate(gates) if gate == net]
        bar = top_bar if side[net] == "top" else bottom_bar
        for index in members:
            a, c = poly[index]
            sheet.box(GATPOLY, a, y0 + width / 2, c, bar + BAR / 2)
        centres = [(poly[index][0] + poly[index][1]) / 2 for index in members]
        left, right = centres[0] - 0.15, centres[-1] + 0.15
        sheet.box(GATPOLY, left, bar, right, bar + BAR)
        sheet.box(METAL1, left, bar, right, bar + BAR)
        for x in centres:
            sheet.box(CONT, x - 0.08, bar + 0.07, x + 0.08, bar + 0.23)
            sheet.box(VIA1, x - 0.095, bar + 0.055, x + 0.095, bar + 0.245)
        wiring.strap(net, bar, bar + BAR, (left, right))
    for index, gate in enumerate(gates):
        if gate != "~":
            continue
        outer = 0 if index == 0 else count
        neighbour = gates[1] if index == 0 else gates[-2]
        up = side.get(neighbour) == "bottom"
        bar = top_bar if up else bottom_bar
        a, c = poly[index]
        x = (a + c) / 2
        sheet.box(GATPOLY, a, y0 + width / 2, c, bar + BAR / 2)
        sheet.box(GATPOLY, x - 0.15, bar, x + 0.15, bar + BAR)
        sheet.box(CONT, x - 0.08, bar + 0.07, x + 0.08, bar + 0.23)
        sheet.box(METAL1, min(x - 0.15, metal[outer] - 0.08), bar, max(x + 0.15, metal[outer] + 0.08), bar + BAR)
        sheet.box(METAL1, metal[outer] - 0.08, y0 + width / 2, metal[outer] + 0.08, bar + BAR / 2)

    # SOURCES AND DRAINS
    buses = list(dict.fromkeys(stripes))
    slot = width / len(buses)
    thick = min(1.0, slot - 0.26)
    if thick < 0.3:
        raise SystemExit(f"{device.name}: {len(buses)} straps do not fit across a {width} um finger")
    for order, net in enumerate(buses):
        middle = y0 + (order + 0.5) * slot
        xs = [metal[index] for index, stripe in enumerate(stripes) if stripe == net]
        for x in xs:
            sheet.via1(x, middle)
        wiring.strap(net, middle - thick / 2, middle + thick / 2, (xs[0] - 0.145, xs[-1] + 0.145))

    # TAP
    if tap:
        span = (x0 - 0.2, metal[-1] + 0.35)
        bottom = y0 - GATE_BAR - BAR - TAP_GAP - TAP
        sheet.box(ACTIV, span[0], bottom, span[1], bottom + TAP)
        if kind == "nmos":
            sheet.box(PSD, span[0] - 0.03, bottom - 0.03, span[1] + 0.03, bottom + TAP + 0.03)
        sheet.box(METAL1, span[0], bottom, span[1], bottom + TAP)
        sheet.cuts(CONT, span[0], bottom, span[1], bottom + TAP, 0.16, 0.2, 0.09)
        sheet.cuts(VIA1, span[0], bottom, span[1], bottom + TAP, 0.19, 0.4, 0.06)
        wiring.strap("vss" if kind == "nmos" else "vdd", bottom, bottom + TAP, span)
    return (x0, metal[-1] + 0.15)


def pair_rows(device, rows, source, gate_a, gate_b, drain_a, drain_b):
    """Two devices in units of two fingers around a drain, ABBA along a row and swapped
    from row to row, so both share one centroid. A dummy closes each end."""
    kind, width, length, fingers = device
    if fingers % 2 or (2 * fingers // 2) % rows:
        raise SystemExit(f"{device}: {fingers} fingers do not split into units of two over {rows} rows")
    per_row = fingers // rows
    found = []
    for row in range(rows):
        gates, stripes = ["~"], [source, source]
        for unit in range(per_row):
            first = "ABBA"[unit % 4] == "A"
            a = first != bool(row % 2)
            gates += [gate_a if a else gate_b] * 2
            stripes += [drain_a if a else drain_b, source]
        gates.append("~")
        stripes.append(source)
        found.append((kind, width / fingers, length, gates, stripes))
    return found


def tail_rows(device, source, gate, drain):
    """One device folded into rows of units around a drain, dummies at each end."""
    kind, width, length, fingers = device
    if fingers % 2:
        raise SystemExit(f"{device}: an odd finger count leaves a drain at the row end")
    units = fingers // 2
    rows = math.ceil(fingers / TAIL_ROW_FINGERS)
    found = []
    for row in range(rows):
        count = units // rows + (row < units % rows)
        gates = ["~"] + [gate] * (2 * count) + ["~"]
        stripes = [source, source] + [drain, source] * count + [source]
        found.append((kind, width / fingers, length, gates, stripes))
    return found


def shared_row(device, source, gate, drain_a, drain_b):
    """Two small devices on one gate net: drains alternate A, B around shared sources."""
    kind, width, length, fingers = device
    stripes = [source if index % 2 else (drain_a, drain_b)[index // 2 % 2] for index in range(2 * fingers + 1)]
    return [(kind, width / fingers, length, [gate] * (2 * fingers), stripes)]


def draw(name, sizes):
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    sheet, wiring = Sheet(top), Wiring()

    # ROWS, BOTTOM TO TOP
    groups = [
        tail_rows(sizes["mt"], "vss", "vtail", "tailff"),
        pair_rows(sizes["mf"], 2, "tailff", "ffp", "ffn", "outn", "outp"),
        tail_rows(sizes["m2"], "vss", "vtail", "tail"),
        pair_rows(sizes["m1"], 2, "tail", "inp", "inn", "dp", "dn"),
        shared_row(sizes["m4"], "tail", "vcm", "dp", "dn"),
        tail_rows(sizes["m5"], "dp", "vcasc", "xp") + tail_rows(sizes["m5"], "dn", "vcasc", "xn"),
        pair_rows(sizes["mn"], 1, "vss", "gnp", "gnn", "outp", "outn"),
        pair_rows(sizes["mp"], 1, "vdd", "gpp", "gpn", "outp", "outn"),
        pair_rows(sizes["m3"], 2, "vdd", LOAD_GATE, LOAD_GATE, "xp", "xn"),
    ]
    y, spans, well = 0.0, [], None
    for group in groups:
        for kind, width, length, gates, stripes in group:
            if kind == "pmos" and well is None:
                y += WELL_SPACE
                well = [y - GATE_BAR - BAR - TAP_GAP - TAP - 0.6, None]
            y += GATE_BAR + BAR + TAP_GAP + TAP
            pitch = length + 0.38
            span = 0.3 + len(gates) * pitch
            x0 = snap(-span / 2)
            spans.append(finger_row(library, sheet, wiring, kind, width, length, gates, stripes, x0, snap(y), True))
            y = snap(y) + width + GATE_BAR + BAR + ROW_SPACE
        y += GROUP_SPACE
    well[1] = y - GROUP_SPACE - ROW_SPACE + 0.6
    half = max(max(abs(a), abs(b)) for a, b in spans) + 1.5
    sheet.box(NWELL, -half + 1.0, well[0], half - 1.0, well[1])

    # TRUNKS
    trunks, x = {}, -half
    for net in LEFT:
        size = RAIL_WIDTH if net in ("vss", "vdd") else TRUNK_WIDTH
        trunks[net] = (x - size, x)
        x -= size + TRUNK_SPACE
    x = half
    for net in RIGHT:
        size = RAIL_WIDTH if net in ("vss", "vdd") else TRUNK_WIDTH
        trunks[net] = (x, x + size)
        x += size + TRUNK_SPACE

    for net, (a, c) in trunks.items():
        straps = wiring.straps.get(net, [])
        if not straps:
            raise SystemExit(f"the trunk of {net} reaches nothing")
        for y0, y1, (left, right) in straps:
            sheet.box(METAL2, min(a, left), y0, max(c, right), y1)
            sheet.cuts(VIA2, a, y0, c, y1, 0.19, 0.22, 0.06)
        ys = [value for y0, y1, _ in straps for value in (y0, y1)]
        sheet.box(METAL3, a, min(ys), c, max(ys))
        if net in PORTS:
            top.add(gdstk.Label(net, ((a + c) / 2, (min(ys) + max(ys)) / 2), layer=LABEL[METAL3][0], texttype=LABEL[METAL3][1]))
    missing = [net for net in PORTS if net not in trunks]
    if missing:
        raise SystemExit(f"ports with no trunk: {missing}")

    out = BUILD / "gds" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    picture = ROOT / "doc" / f"{name}_layout.png"
    klayout_python("--picture", str(out), str(picture))
    print(f"wrote {out.relative_to(ROOT)} and {picture.relative_to(ROOT)}")


def main():
    for name, sizes in CORES.items():
        draw(name, sizes)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--pcell"]:
        make_pcell(sys.argv[2], json.loads(sys.argv[3]), Path(sys.argv[4]))
    elif sys.argv[1:2] == ["--picture"]:
        make_picture(Path(sys.argv[2]), Path(sys.argv[3]))
    else:
        main()
