import csv
import importlib.util
import os
import subprocess
import sys
import tomllib

from kokab import bench, ngspice

ROOT = bench.ROOT
BUILD = ROOT / "build" / "sweeps"
LIMITS = ROOT / "signoff" / "kokab.limits.toml"
DESIGN = ("cells", "benches", "kokab", "signoff")


# SIGNOFF ENVIRONMENT
def prepare(sweep, corner, files=None):
    """A bench Run at one corner, with the header, netlist and folder that signoff would give it.

    The netlist holds files, or every schematic cell when none are given.
    """
    table = ngspice.corners()
    if corner not in table:
        raise ngspice.SimulationError(f"unknown corner {corner!r}, known: {', '.join(table)}")
    folder = BUILD / sweep / corner
    folder.mkdir(parents=True, exist_ok=True)

    header = folder / "header.spice"
    header.write_text(f"* {corner}\n" + ngspice.header(corner))

    parts = []
    for path in bench.schematic_files() if files is None else files:
        if not path.is_file():
            raise ngspice.SimulationError(f"leaf cell {path} is missing")
        parts.append(f"* {path.stem}\n" + path.read_text().rstrip() + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))

    os.environ.update({
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_VDD": f"{table[corner]['vdd']:g}",
        "SIGNOFF_TEMP": f"{table[corner]['temp']:g}",
    })
    return bench.Run(bench.CONFIG)


def bench_module(name):
    """A bench script under benches/, loaded as a module so its measure code can be called."""
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# LIMITS
def limits():
    """Every row's limits by figure (bench.figure), stretch rows left out."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    found = {}
    for row in rows:
        if not row.get("stretch"):
            found.setdefault(row["figure"], (row.get("min"), row.get("max")))
    return found


def misses(figures, names):
    """A line for every figure outside its limits; names maps a figure to its row's figure."""
    table = limits()
    lines = []
    for name, figure in names.items():
        if name not in figures:
            continue
        low, high = table[figure]
        value = figures[name]
        if low is not None and value < low:
            lines.append(f"{name} {value:.4g} below {low:g}")
        if high is not None and value > high:
            lines.append(f"{name} {value:.4g} above {high:g}")
    return lines


# RECORD
def commit():
    """Short commit of the tree, marked when cells, benches or plumbing differ from it."""
    # Optional locks off, so that git status never rewrites the index of a shared tree
    environment = dict(os.environ, GIT_OPTIONAL_LOCKS="0")

    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              env=environment)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "unknown"
    changed = git("status", "--porcelain", "--", *DESIGN).stdout.strip()
    return head.stdout.strip() + ("+changes" if changed else "")


def record(names, measure, failed_row, path):
    """Run measure(name) for each name, keep going past a failed simulation, write the CSV.

    measure returns (rows, broken). Returns the exit status: 1 when anything failed.
    """
    rows, failed = [], False
    for name in names:
        try:
            found, broken = measure(name)
        except ngspice.SimulationError as error:
            print(f"{name} failed: {error}", file=sys.stderr)
            rows.append(failed_row(name, str(error)))
            failed = True
            continue
        rows += found
        failed = failed or broken

    write_csv(path, rows)
    print(f"results in {path}")
    return 1 if failed else 0


def write_csv(path, rows):
    columns = []
    for row in rows:
        columns += [column for column in row if column not in columns]
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        writer.writerows(rows)


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
