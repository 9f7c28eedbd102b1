import csv
import sys
import tomllib

import pytest

from kokab import bench

sys.path.insert(0, str(bench.ROOT / "doc"))
import datasheet  # noqa: E402


def rows():
    limits = tomllib.loads((bench.ROOT / "signoff" / "kokab.limits.toml").read_text())["spec"]
    own = tomllib.loads((bench.ROOT / "signoff" / "kokab.toml").read_text())["spec"]
    return limits + own


def fake_run(folder, noise_uv):
    """A run folder with one figure for every row, met except noise at noise_uv."""
    spec = folder / "spec"
    spec.mkdir()
    entries, lines = [], ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|"]
    for row in rows():
        value = row.get("min", row.get("max", 0))
        if row["name"] == "noise":
            value = noise_uv
        met = row["name"] != "noise" or noise_uv <= row["max"]
        entries.append({"row": row["name"], "where": "tt", "value": value, "unit": row.get("unit", ""),
                        "netlist": "schematic"})
        lines.append(f"| x | x | {value} | x | tt | x | x | {'met' if met else 'missed'} on the schematic |")
        run = spec / row["figure"].split(".")[0] / "tt"
        run.mkdir(parents=True, exist_ok=True)
        (run / "cells.spice").write_text("* The cells\n* ota_core, extracted by Magic\n* ota_bias\n")
    with open(spec / "values.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["row", "where", "value", "unit", "netlist"])
        writer.writeheader()
        writer.writerows(entries)
    (spec / "table.md").write_text("\n".join(lines) + "\n")
    return spec


def test_every_row_has_its_limit_and_status(tmp_path):
    text = datasheet.electrical(fake_run(tmp_path, 73.2), "abc1234")
    for row in rows():
        label = datasheet.LABELS.get(row["name"], (row["name"].replace("_", " "),))[0]
        assert label in text
    assert "     - max 60" in text
    assert "ota_core extracted, other blocks schematic" in text


def test_a_miss_is_listed_under_the_table(tmp_path):
    text = datasheet.electrical(fake_run(tmp_path, 73.2), "abc1234")
    table, misses = text.split("Rows not met in this run:")
    assert "- noise: 73.2 uV rms against max 60 uV rms" in misses
    assert "missed on the schematic" in table


def test_a_run_without_misses_says_so(tmp_path):
    assert "Every row is met in this run." in datasheet.electrical(fake_run(tmp_path, 50), "abc1234")


def test_a_run_that_kept_no_cells_fails(tmp_path):
    spec = fake_run(tmp_path, 50)
    (spec / "noise" / "tt" / "cells.spice").unlink()
    with pytest.raises(ValueError, match="noise bench"):
        datasheet.electrical(spec, "abc1234")
