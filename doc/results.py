import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "kokab" / "spec"
README = ROOT / "README.md"
START, END = "<!-- results start -->", "<!-- results end -->"


def load():
    limits = tomllib.loads((ROOT / "signoff" / "kokab.limits.toml").read_text())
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
    lines = [f"Figures from `signoff run signoff/kokab.toml` on commit {commit}, with ota_core extracted from its layout "
             "and the other blocks from their schematics. "
             "A range is the spread over ramps or mismatch samples at that corner.", "",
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
        lines.append(f"| {spec['name']} | {bounds} {unit} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: results.py COMMIT (the commit the signoff run was made on)")
    text = README.read_text()
    if START not in text or END not in text:
        raise SystemExit("README.md has no results markers")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    README.write_text(f"{head}{START}\n{table(sys.argv[1])}\n{END}{tail}")
