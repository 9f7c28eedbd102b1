import sys

from kokab import bench, ngspice
from sweeps.environment import BUILD, ROOT, bench_module, commit, misses, prepare, record, show

trim = bench_module("trim")
gain = bench_module("gain")
im3 = bench_module("im3")

CROSSINGS = dict(ngspice.CROSSINGS)

STATE_CODE = 8          # code of the function and power benches
POWER_DECK = ROOT / "benches" / "power.sp"
POWER_FIGURES = ("idle_mw", "tones_mw", "supply_mw", "lp_peak_vppd")
ROWS = {
    "trim_f0_mhz": "trim.f0_mhz",
    "trim_q": "trim.q",
    "gain_a1_db": "gain.a1_db",
    "gain_a2_db": "gain.a2_db",
    "im3_im3_dbc": "im3.im3_dbc",
    "im3_tone_min_vppd": "im3.tone_min_vppd",
    "im3_tone_max_vppd": "im3.tone_max_vppd",
    "power_supply_mw": "power.supply_mw",
}


# SHORT BENCHES
class StateError(ngspice.SimulationError):
    """An operating point out of regulation, with the state it reached."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def operating_point(run):
    control = "op\n" + bench.state_lines()
    body = bench.SURROUNDINGS + bench.ac_source() + bench.trim_sources(STATE_CODE) + bench.DUT
    log = ngspice.run(run.deck("kokab operating point", body, control, reltol=None), run.folder, "op",
                      transient_op=True)
    found = ngspice.require(ngspice.values(log), bench.STATE)
    figures = {f"{name}_mv": 1000 * value for name, value in found.items()}
    figures["worst_mv"] = max(abs(value) for value in figures.values())
    try:
        bench.check_state(log, "op")
    except ngspice.SimulationError as error:
        raise StateError(str(error), figures) from None
    return figures


def power(run):
    """The power bench's own deck, with the corner's includes in place of its cell paths."""
    lines = POWER_DECK.read_text().splitlines()
    kept = [line for line in lines[1:] if not line.lower().startswith(".include cells/")]
    if len(kept) == len(lines) - 1:
        raise ngspice.SimulationError(f"{POWER_DECK} no longer includes its cells from cells/")
    deck = f"{lines[0]}\n{run.includes()}" + "\n".join(kept) + "\n"
    log = ngspice.run(deck, run.folder, "power", measures=("p_idle", "p_tones", "lp_pp"))
    return ngspice.require(ngspice.values(log), POWER_FIGURES)


def remember_search():
    """Keep each corner's trim search, so the gain and IM3 benches reuse the trim bench's.

    Both benches call bench.best_code themselves, which would repeat the search.
    """
    search, found = bench.best_code, {}

    def best_code(run, every=False):
        if run.folder not in found:
            found[run.folder] = search(run, every)
        return found[run.folder]

    bench.best_code = best_code


BENCHES = {
    "op": operating_point,
    "trim": trim.measure,
    "gain": gain.measure,
    "im3": im3.measure,
    "power": power,
}


def crossing(name, tree):
    corner = CROSSINGS[name]
    where = {"crossing": name, "process": corner["process"], "temp": corner["temp"],
             "vdd": corner["vdd"], "passives": corner["res"], "commit": tree}
    run = prepare("crossings", name)
    rows, figures, failed = [], {}, False
    for label, measure in BENCHES.items():
        try:
            found = measure(run)
        except StateError as error:
            found = error.figures
            rows.append(dict(where, bench=label, figure="error", value=str(error)))
            print(f"{name} {label} failed: {error}", file=sys.stderr, flush=True)
            failed = True
        except (ngspice.SimulationError, ValueError) as error:
            rows.append(dict(where, bench=label, figure="error", value=str(error)))
            print(f"{name} {label} failed: {error}", file=sys.stderr, flush=True)
            failed = True
            continue
        for figure, value in found.items():
            value = float(value)
            figures[f"{label}_{figure}"] = value
            rows.append(dict(where, bench=label, figure=figure, value=f"{value:.6g}"))
            show(f"{name}_{label}_{figure}", value)
    for line in misses(figures, ROWS):
        print(f"{name}: {line}", flush=True)
    return rows, failed


def main(names):
    names = names or list(CROSSINGS)
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        print(f"unknown crossing {', '.join(unknown)}, known: {', '.join(CROSSINGS)}", file=sys.stderr)
        return 2
    tree = commit()
    print(f"commit {tree}")
    remember_search()

    return record(names, lambda name: crossing(name, tree),
                  lambda name, error: {"crossing": name, "commit": tree, "figure": "error", "value": error},
                  BUILD / "crossings.csv")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
