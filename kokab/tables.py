import csv
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "tables"
FIGURES = ("vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat")


@dataclass
class Size:
    w_um: float
    vgs: float
    vdsat: float
    ft_hz: float
    gain: float
    gm_id: float
    current: float

    @property
    def gm(self):
        return self.gm_id * self.current


@cache
def load(device):
    path = TABLES / f"{device}.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    curves = {}
    for row in csv.DictReader(lines):
        key = (row["corner"], float(row["l_um"]))
        curves.setdefault(key, []).append([float(row[name]) for name in FIGURES])
    if not curves:
        raise ValueError(f"{path} holds no rows")
    return {key: dict(zip(FIGURES, np.array(rows).T)) for key, rows in curves.items()}


def curve(device, corner, l_um):
    try:
        return load(device)[(corner, float(l_um))]
    except KeyError:
        raise KeyError(f"no {device} table at {corner}, L = {l_um} um") from None


def point(device, corner, l_um, vgs):
    table = curve(device, corner, l_um)
    if not table["vgs"][0] <= vgs <= table["vgs"][-1]:
        raise ValueError(f"Vgs {vgs} V outside the {device} table at {corner}")
    return {name: float(np.interp(vgs, table["vgs"], table[name])) for name in FIGURES}


def size(device, corner, l_um, gm_id, current):
    table = curve(device, corner, l_um)

    # Only the branch above the gm/ID peak is used, where gm/ID falls steadily with Vgs
    start = int(np.argmax(table["gm_id"]))
    falling = np.maximum.accumulate(table["gm_id"][start:][::-1])
    if not falling[0] <= gm_id <= falling[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {falling[0]:.1f} to {falling[-1]:.1f} "
                         f"for {device} at {corner}, L = {l_um} um")
    at = {name: float(np.interp(gm_id, falling, table[name][start:][::-1])) for name in FIGURES}
    return Size(w_um=current / at["id_per_w"], vgs=at["vgs"], vdsat=at["vdsat"],
                ft_hz=at["ft_hz"], gain=at["gm_gds"], gm_id=gm_id, current=current)


def vgs_at(device, corner, l_um, w_um, current):
    table = curve(device, corner, l_um)
    density = current / w_um
    if not table["id_per_w"][0] <= density <= table["id_per_w"][-1]:
        raise ValueError(f"{density:.3g} A/um outside the {device} table at {corner}")
    return float(np.interp(np.log(density), np.log(table["id_per_w"]), table["vgs"]))
