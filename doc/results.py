import csv
import re
from kokab import ngspice
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "kokab" / "spec"
README = ROOT / "README.md"
START, END = "<!-- results start -->", "<!-- results end -->"


def load():
    limits = tomllib.loads((ROOT / "signoff" / "kokab.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff" / "kokab.toml").read_text()).get("spec", [])
    limits["spec"] = limits["spec"] + [dict(row, own=True) for row in own]
    corners = [corner["name"] for corner in limits["corner"]]
    with open(SPEC / "values.csv") as handle:
        values = list(csv.DictReader(handle))
    statuses = [line.split("|")[-2].strip() for line in (SPEC / "table.md").read_text().splitlines()[2:]]
    if len(statuses) != len(limits["spec"]):
        raise SystemExit("table.md and the limits file disagree on the rows")
    pending = {line.split()[0].split(":")[-1] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.strip() and not line.startswith("#") and line.startswith("kokab:spec:")}
    return limits, corners, values, statuses, pending


def span(found):
    low, high = min(found), max(found)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def table(commit):
    limits, corners, values, statuses, pending = load()
    netlists = sorted({row["netlist"] for row in values if row.get("netlist")})
    drawn = [cell["name"] for cell in tomllib.loads((ROOT / "signoff" / "kokab.toml").read_text()).get("cell", [])
             if cell.get("layout")]
    lines = [f"Figures from `signoff run signoff/kokab.toml` on commit {commit}, from the "
             f"{' and the '.join(netlists) or 'unknown'} netlist (each row's status says which). "
             + (f"{' and '.join(drawn)} {'are' if len(drawn) > 1 else 'is'} extracted from "
                f"{'their layouts' if len(drawn) > 1 else 'its layout'} and the other blocks are schematic, "
                "and signoff calls a row schematic while any of its blocks is. " if drawn else "")
             + "A range is the spread over ramps, crossings or mismatch samples at that corner. "
             "Rows marked (own) are the project's own, outside the specification's.", "",
             "| row | limit | " + " | ".join(corners) + " | status |",
             "|---" * (len(corners) + 3) + "|"]
    for spec, status in zip(limits["spec"], statuses):
        bounds = " ".join(part for part in (f"min {spec['min']}" if "min" in spec else "",
                                            f"max {spec['max']}" if "max" in spec else "") if part)
        unit = spec.get("unit", "")
        cells = []
        for corner in corners:
            pattern = re.compile(rf"^{corner}(?:$|[ ,])")
            found = [float(row["value"]) for row in values if row["row"] == spec["name"] and pattern.match(row["where"])]
            cells.append(span(found) if found else "-")
        if spec["name"] in pending:
            status += ", pending"
        name = spec["name"] + (" (own)" if spec.get("own") else "")
        lines.append(f"| {name} | {bounds} {unit} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


QUIESCENT = {
    "output NMOS": ("mnp", "mnn"),
    "output PMOS": ("mpp", "mpn"),
    "CMFB output-node sources": ("cmfb_m6p", "cmfb_m6n"),
}


def quiescent():
    """Mismatch-free output-branch currents per corner, from the first mismatch sample's log."""
    limits = tomllib.loads((ROOT / "signoff" / "kokab.limits.toml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    lines = ["| corner | " + " | ".join(f"{group} (uA)" for group in QUIESCENT) + " |",
             "|---" * (len(QUIESCENT) + 1) + "|"]
    for corner in corners:
        log = SPEC / "mismatch" / f"{corner}_sample_1" / "command.log"
        if not log.is_file():
            raise SystemExit(f"{log} is missing")
        found = ngspice.values(log.read_text())
        cells = []
        for devices in QUIESCENT.values():
            names = [f"{amp}_{device}_nominal_ua" for amp in ("a1", "a2") for device in devices]
            missing = [name for name in names if name not in found]
            if missing:
                raise SystemExit(f"{log} lacks {', '.join(missing)}")
            cells.append(span([found[name] for name in names]))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: results.py COMMIT (the commit the signoff run was made on)")
    text = README.read_text()
    if START not in text or END not in text:
        raise SystemExit("README.md has no results markers")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    currents = ("Mismatch-free quiescent currents of both op-amps (mismatch bench, the same run), "
                "the spread over the two sides and the two op-amps:")
    README.write_text(f"{head}{START}\n{table(sys.argv[1])}\n\n{currents}\n\n{quiescent()}\n{END}{tail}")
