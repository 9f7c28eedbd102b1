import sys

from kokab import bench, biquad, ngspice
from sweeps.environment import BUILD, bench_module, commit, misses, prepare, record, show

stability = bench_module("stability")

CODES = range(16)
AMPLIFIERS = ("a1", "a2")
ROWS = {"q": "trim.q", "pm_a1_deg": "stability.pm_a1_deg", "pm_a2_deg": "stability.pm_a2_deg"}
PRINTED = ("f0_mhz", "q", "pm_a1_deg", "crossover_a1_mhz", "pm_a2_deg", "crossover_a2_mhz")


# LOOPS AT ONE CODE
def margins_at(run, code):
    """Margins of every loop at a fixed code from the stability bench's own loop gains."""
    freq, gains = stability.loop_gains(run, code, name=f"loops_code{code}")
    return stability.margins(freq, gains)


def sweep(corner, tree):
    run = prepare("codes", corner)
    rows, failed = [], False
    for code in CODES:
        row = {"corner": corner, "code": code, "commit": tree}
        errors = []

        # Pole
        try:
            freq, data = bench.biquad_ac(run, code)
            f0, q = biquad.f0_q(freq, data["h"])
            row.update(f0_mhz=f0 / 1e6, q=q)
        except (ngspice.SimulationError, ValueError) as error:
            errors.append(f"pole: {error}")

        # Loops
        try:
            found, missing = margins_at(run, code)
            for name, (degrees, crossover) in found.items():
                row[f"pm_{name}_deg"] = degrees
                row[f"crossover_{name}_mhz"] = crossover / 1e6
            errors += [f"no crossover in {name}: {missing[name]}" for name in AMPLIFIERS if name in missing]
        except (ngspice.SimulationError, ValueError) as error:
            errors.append(f"loops: {error}")

        for name in PRINTED:
            if name in row:
                show(f"{corner}_code{code}_{name}", row[name])
        for line in misses(row, ROWS):
            print(f"{corner} code {code}: {line}", flush=True)
        for line in errors:
            print(f"{corner} code {code} failed, {line}", file=sys.stderr, flush=True)

        row["error"] = " | ".join(errors)
        failed = failed or bool(errors)
        rows.append(row)
    return rows, failed


def main(corners):
    if not corners:
        print("usage: python3 sweeps/codes.py CORNER...", file=sys.stderr)
        return 2
    tree = commit()
    print(f"commit {tree}")

    return record(corners, lambda corner: sweep(corner, tree),
                  lambda corner, error: {"corner": corner, "commit": tree, "error": error},
                  BUILD / "codes.csv")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
