import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kokab.limits.toml"

# Crossings of the specification's ranges that no locked corner covers, run outside CI
CROSSINGS = {
    "fast_hot_low": {"process": "ff", "vdd": 1.08, "temp": 85, "res": "typ", "cap": "typ"},
    "fast_hot_high_bcs": {"process": "ff", "vdd": 1.32, "temp": 85, "res": "bcs", "cap": "bcs"},
    "fast_hot_low_wcs": {"process": "ff", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs"},
    "fast_cold_high_wcs": {"process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs"},
}

NUMBER = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)"
VALUE_LINE = re.compile(
    rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})(?:\s+[a-z]+=\s*{NUMBER})*\s*$", re.IGNORECASE
)

# LOG CHECKS
FATAL = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"\banalysis\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"\bsimulations?(?:\(s\))? aborted\b", re.IGNORECASE),
]
# A singular matrix during gmin stepping matters only when every stepping method fails, which
# ngspice reports by falling back to a transient operating point. A caller that checks the
# state it reached may accept that fallback.
TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)
MEASURE_FAILED = [
    re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"^\s*error:\s*measure\s+(\w+)\b", re.IGNORECASE),
]


class SimulationError(RuntimeError):
    pass


def pdk():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def corners():
    if not LIMITS.is_file():
        raise SimulationError(f"corner table {LIMITS} is missing")
    table = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    for name, corner in CROSSINGS.items():
        table[name] = dict(corner, name=name)
    return table


def header(corner_name, mismatch=False, seed=1):
    table = corners()
    if corner_name not in table:
        raise SimulationError(f"unknown corner {corner_name!r}, known: {', '.join(table)}")
    corner = table[corner_name]
    models = pdk() / "models"
    if not models.is_dir():
        raise SimulationError(f"model folder {models} is missing (check PDK_ROOT)")
    tail = "_mismatch" if mismatch else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{tail}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}{tail}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}{tail}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def values(text):
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(values, names):
    missing = [name for name in names if name not in values]
    invalid = [name for name in names if name in values and not math.isfinite(values[name])]
    if missing or invalid:
        parts = []
        if missing:
            parts.append(f"missing: {', '.join(missing)}")
        if invalid:
            parts.append(f"not a number: {', '.join(invalid)}")
        raise SimulationError("simulation figures " + "; ".join(parts))
    return {name: values[name] for name in names}


def failure(log, measures=(), transient_op=False):
    """First fatal line of a log as a message, or None."""
    wanted = {name.lower() for name in measures}
    for number, line in enumerate(log.splitlines(), start=1):
        if line.startswith("Circuit:"):
            continue

        # Measures nobody asked for may fail, because their old value is never read
        measure = next((m for m in (p.match(line) for p in MEASURE_FAILED) if m), None)
        if measure:
            if measure.group(1).lower() in wanted:
                return f"measure {measure.group(1)} failed (line {number}: {line.strip()})"
            continue

        if not transient_op and TRANSIENT_OP.search(line):
            return f"line {number}: {line.strip()}"
        if any(pattern.search(line) for pattern in FATAL):
            return f"line {number}: {line.strip()}"
    return None


def run(deck, folder, name="run", measures=(), outputs=(), transient_op=False):
    """Run one deck in batch mode and return its log.

    `measures` names the measures whose failure is fatal. `outputs` names the files the
    deck writes; they are deleted first so that a failed run never leaves old data behind.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck if deck.endswith("\n") else deck + "\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log_path = folder / f"{name}.log"

    # Simulate
    try:
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on the PATH") from error
    log = proc.stdout
    log_path.write_text(log)

    # Check
    problem = failure(log, measures, transient_op)
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited {proc.returncode} on {folder / name}.sp "
                              f"({problem or 'no message'}), log in {log_path}")
    if problem:
        raise SimulationError(f"ngspice run {folder / name}.sp failed, {problem}, log in {log_path}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"ngspice wrote no {output} in {folder}, log in {log_path}")
    return log


def read_wrdata(path, columns):
    """Read a wrdata file of the vectors named in `columns`, in order.

    Every vector takes two columns (scale, value) or three when complex (scale, real,
    imaginary). Returns the scale and a dict of arrays, complex for an AC vector.
    """
    path = Path(path)
    names = list(columns)
    if not path.is_file():
        raise SimulationError(f"wrdata file {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError as error:
            raise SimulationError(f"{path} line {number} is not numeric: {line.strip()[:60]!r}") from error
        if len(rows[-1]) != len(rows[0]):
            raise SimulationError(f"{path} line {number} has {len(rows[-1])} columns, line 1 has {len(rows[0])}")
    if not rows:
        raise SimulationError(f"wrdata file {path} is empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds nan or inf")

    # Column layout
    width = data.shape[1] / max(len(names), 1)
    if not names or width not in (2, 3):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)} "
                              f"(real) or {3 * len(names)} (complex) for {', '.join(names) or 'no vectors'}")
    width = int(width)
    scale = data[:, 0]
    vectors = {}
    for index, name in enumerate(names):
        block = data[:, index * width:(index + 1) * width]
        if not np.allclose(block[:, 0], scale, rtol=1e-6, atol=0):
            raise SimulationError(f"{path}: the scale of {name} differs from the first vector's")
        vectors[name] = block[:, 1] + 1j * block[:, 2] if width == 3 else block[:, 1]
    return scale, vectors
