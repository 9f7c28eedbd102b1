import os
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from kokab import biquad, im3, ngspice, trim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "kokab.toml"
FOCUS = 5e6
SEARCH_START = "1meg"  # f0 is fitted from 0.4 to 2.5 times the peak

# Against 0.5 ns, a 1 ns step moved IM3 by 0.01 dB or less at tt, slow_hot and at ff, 85 C,
# 1.08 V, and 2 ns by up to 0.05 dB.
TONE_STEP = 1e-9

SURROUNDINGS = """
* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 0.6
ib1 vdd ib1 20u
ib2 vdd ib2 20u

* SOURCE THROUGH 100 OHM
rsp sp inp 100
rsn sn inn 100

* NEXT-STAGE LOADS
xrlp lpp vcm 0 rppd w=2u l=38u
xrln lpn vcm 0 rppd w=2u l=38u
xclp lpp 0 cap_cmim w=18u l=18u
xcln lpn 0 cap_cmim w=18u l=18u
xrbp bpp vcm 0 rppd w=2u l=77u
xrbn bpn vcm 0 rppd w=2u l=77u
xcbp bpp 0 cap_cmim w=14u l=14u
xcbn bpn 0 cap_cmim w=14u l=14u
"""

DUT = "xdut vdd 0 inp inn lpp lpn bpp bpn vcm ib1 ib2 t3 t2 t1 t0 kokab\n"


# OP-AMPS
class Opamp(NamedTuple):
    instance: str       # in kokab
    wrapper: str        # the cell that instance takes
    core: str           # the drawn core inside the wrapper, instance xcore
    inputs: tuple       # virtual grounds in kokab, the wrapper's inp and inn
    outputs: tuple


OPAMPS = {
    "a1": Opamp("xa1", "ota", "ota_core", ("vg1p", "vg1n"), ("bpp", "bpn")),
    "a2": Opamp("xa2", "ota_a2", "ota_core_a2", ("vg2p", "vg2n"), ("lpp", "lpn")),
}
PARENTS = tuple(dict.fromkeys(opamp.wrapper for opamp in OPAMPS.values())) + ("kokab",)

# Largest error of any output common mode or gate level at the operating point, from the
# start-up rows, whose errors these are
STATE_ROWS = {"cm": "startup_cm", "gn": "startup_gate", "gp": "startup_gate"}


def gain_probes():
    """A of each op-amp inside the running biquad, output over input, both differential."""
    return [(label, f"(v({opamp.outputs[0]}) - v({opamp.outputs[1]})) / "
                    f"(v(xdut.{opamp.inputs[0]}) - v(xdut.{opamp.inputs[1]}))")
            for label, opamp in OPAMPS.items()]


def state_expressions():
    found = {}
    for name, opamp in OPAMPS.items():
        inside = f"xdut.{opamp.instance}"
        found[f"state_cm_{name}"] = f"(v({opamp.outputs[0]}) + v({opamp.outputs[1]}))/2 - v(vcm)"
        found[f"state_gn_{name}"] = f"(v({inside}.gnp) + v({inside}.gnn))/2 - v({inside}.vrefn)"
        found[f"state_gp_{name}"] = f"(v({inside}.gpp) + v({inside}.gpn))/2 - v({inside}.vrefp)"
    return found


STATE = state_expressions()


def schematic_files():
    """Schematic files of every cell that kokab.toml lists, the drawn core's leaves included."""
    config = tomllib.loads(CONFIG.read_text())
    library = config["library"]
    own = {entry["name"]: entry.get("schematic") for entry in config.get("cell", [])}
    paths = []
    for cell in library["cells"]:
        files = own.get(cell) or library["schematic"].format(cell=cell)
        paths += [ROOT / path for path in ([files] if isinstance(files, str) else files)]
    return paths


def drawn_cells(config):
    """Cells that a configuration simulates from their layout."""
    entries = tomllib.loads(Path(config).read_text()).get("cell", [])
    return [entry["name"] for entry in entries if entry.get("layout")]


def missing_cells(netlist, cells):
    """The cells of a list that a netlist does not define."""
    text = netlist.lower()
    return [cell for cell in cells if not re.search(rf"(?m)^\.subckt {re.escape(cell.lower())}\s", text)]


def state_limits():
    """Volts allowed on each STATE entry, from the limits of its start-up row."""
    if not ngspice.LIMITS.is_file():
        raise ngspice.SimulationError(f"limits file {ngspice.LIMITS} is missing")
    rows = {row["name"]: row for row in tomllib.loads(ngspice.LIMITS.read_text())["spec"]}
    limits = {}
    for name in STATE:
        row = rows.get(STATE_ROWS[name.split("_")[1]])
        if row is None or "max" not in row or row.get("unit") != "mV":
            raise ngspice.SimulationError(f"no start-up row in mV gives the state limit of {name}")
        limits[name] = row["max"] / 1000
    return limits


class Run:
    """Where a command bench finds its corner and cells, from signoff's environment.

    config is the configuration that runs the bench. Every cell drawn in it must come in
    the netlist, since includes() would fill a drawn cell left off the bench's cell list
    with its schematic.
    """

    def __init__(self, config):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist, Path(config)):
            if not path.is_file():
                raise SystemExit(f"{path} is missing")
        missing = missing_cells(self.netlist.read_text(), drawn_cells(config))
        if missing:
            raise SystemExit(f"drawn cells {', '.join(missing)} of {config} are not in {self.netlist}: "
                             "list them in the bench's cell list")

    def includes(self):
        # A configuration about one block lists that block alone, and the others stay schematic.
        cells = self.netlist.read_text().lower()
        files = schematic_files() + [ROOT / "cells" / f"{name}.spice" for name in PARENTS]
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {path}" for path in files if f".subckt {path.stem} " not in cells]
        return "\n".join(lines) + "\n"

    def deck(self, title, body, control, reltol=None):
        # The whole biquad's op does not converge at the slow corners with reltol 1e-4, and
        # the tighter value moved IM3 at tt by less than 0.01 dB, so decks run at the default.
        options = "method=gear" + (f" reltol={reltol:g}" if reltol else "")
        return (f"{title}\n{self.includes()}{body}\n"
                f".option {options}\n"
                f".control\nset num_threads=1\n{control}\n.endc\n.end\n")


def state_lines():
    """Control lines that print the operating point's state after an op."""
    return "".join(f"let {name} = {expression}\necho \"{name} = $&{name}\"\n"
                   for name, expression in STATE.items())


def check_state(log, where):
    """Fail unless the operating point is the regulated one.

    The op of the whole biquad can need ngspice's transient fallback at the slow corners, so
    the state it reached is checked instead of the route it took.
    """
    found = ngspice.require(ngspice.values(log), STATE)
    limits = state_limits()
    wrong = {name: value for name, value in found.items() if abs(value) > limits[name]}
    if wrong:
        listed = ", ".join(f"{name} {1000 * value:+.1f} mV" for name, value in wrong.items())
        raise ngspice.SimulationError(f"{where} settled out of regulation: {listed}")


def trim_sources(code):
    levels = trim.code_bits(code)
    return "".join(f"vt{3 - bit} t{3 - bit} 0 {'{vdd}' if level else 0}\n"
                   for bit, level in enumerate(levels))


def ac_source():
    return ("vsp sp 0 dc 0.6 ac 0.5\n"
            "vsn sn 0 dc 0.6 ac -0.5\n")


def trim_steps(code):
    """Control lines that set the trim pins to a code, from the vector high (the supply)."""
    levels = trim.code_bits(code)
    return "".join(f"alter vt{3 - bit} dc = {'high' if level else 0}\n"
                   for bit, level in enumerate(levels))


def code_sections(log):
    """Parts of a session's log by the code whose marker opens them."""
    parts = re.split(r"^trim code (\d+)\s*$", log, flags=re.MULTILINE)
    return {int(code): text for code, text in zip(parts[1::2], parts[2::2])}


def biquad_sweep(run, codes, probes=(), session="ac_codes", names=None, start="100k"):
    """AC responses of the biquad at several codes from one ngspice session.

    Returns a dict of code to (frequency, data) as biquad_ac gives them. Every code has its
    own operating point and its own state check.
    """
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError(f"trim codes {codes} are empty or repeated")
    names = names or {code: f"ac_code{code}" for code in codes}
    vectors = ["h"] + [label for label, _ in probes]
    lets = "".join(f"let {label} = {expression}\n" for label, expression in probes)

    # One session for every code
    # The state is read from the op that ac keeps (keepopinfo) instead of a separate op,
    # which would solve the same point twice. Every plot is destroyed after its wrdata, so
    # a failed ac leaves no old vector for the next code to write.
    control = "let high = @vdd[dc]\n"
    for code in codes:
        control += (f"echo \"trim code {code}\"\n{trim_steps(code)}"
                    f"ac dec 100 {start} 50meg\n"
                    f"setplot previous\n{state_lines()}setplot next\n"
                    "let h = (v(lpp) - v(lpn)) / (v(inp) - v(inn))\n"
                    f"{lets}wrdata {names[code]}.txt {' '.join(vectors)}\n"
                    "destroy all\n")
    body = SURROUNDINGS + ac_source() + trim_sources(codes[0]) + DUT + ".option keepopinfo\n"
    log = ngspice.run(run.deck(f"kokab {session}", body, control), run.folder, session,
                      outputs=[f"{names[code]}.txt" for code in codes], transient_op=True)

    # State and response of each code
    sections = code_sections(log)
    responses = {}
    for code in codes:
        check_state(sections.get(code, ""), names[code])
        responses[code] = ngspice.read_wrdata(run.folder / f"{names[code]}.txt", vectors)
    return responses


def biquad_ac(run, code, probes=(), name=None, start="100k"):
    """AC response of the biquad at one code: frequency, LP over input, and any probes."""
    name = name or f"ac_code{code}"
    return biquad_sweep(run, [code], probes, session=name, names={code: name}, start=start)[code]


def best_code(run, every=False):
    """The corner's best trim code by the shared search, with its f0 and Q.

    With every, all codes are swept from one session and f0 must fall at each code step,
    which the shorter search relies on.
    """
    found = {}

    def measure(codes, session, start):
        for code, (freq, data) in biquad_sweep(run, codes, session=session, start=start).items():
            found[code] = biquad.f0_q(freq, data["h"])
        return {code: found[code][0] for code in codes}

    if every:
        codes = range(2**trim.BITS)
        f0 = measure(codes, "ac_codes", "100k")
        trim.check_falling(f0)
        code, _, _ = trim.search(f0.__getitem__, codes)
    else:
        sessions = iter(range(2**trim.BITS))
        code, _, _ = trim.nearest(lambda codes: measure(codes, f"search{next(sessions)}", SEARCH_START))
    return code, found[code][0], found[code][1]


def at_focus(freq, value, f=FOCUS):
    """Complex value at f by interpolation of real and imaginary parts on log frequency."""
    x = np.log(freq)
    return complex(np.interp(np.log(f), x, value.real), np.interp(np.log(f), x, value.imag))


def tone_sources(amplitudes, tones):
    """Two sine sources in series on each side of the input, in antiphase between the sides."""
    (a_low, a_high), (f_low, f_high) = amplitudes, tones
    return (f"vsp3 sp sp4 dc 0.6 sin(0.6 {a_low / 2:.6g} {f_low:g})\n"
            f"vsp4 sp4 0 dc 0 sin(0 {a_high / 2:.6g} {f_high:g})\n"
            f"vsn3 sn sn4 dc 0.6 sin(0.6 {-a_low / 2:.6g} {f_low:g})\n"
            f"vsn4 sn4 0 dc 0 sin(0 {-a_high / 2:.6g} {f_high:g})\n")


def largest_step(time, start):
    """Largest time step of a transient from start to its end."""
    window = time[time >= start]
    if len(window) < 2:
        raise ngspice.SimulationError(f"the transient has {len(window)} points after {start:g} s")
    return float(np.diff(window).max())


def check_step(time, start, step):
    largest = largest_step(time, start)
    if largest > step * 1.001:
        raise ngspice.SimulationError(
            f"largest step {largest:.3g} s after {start:g} s, above the {step:g} s the deck sets")
    return largest


def two_tone(run, code, tones, level_vppd, settle, record, samples, probes=None, readings=None):
    """Tone levels and IM3 at LP, each tone level_vppd at LP, from a transient after settle.

    probes maps a label to a voltage expression whose peak-to-peak over the record is
    returned under "ripple". readings is a list of vectors to save and control lines run
    after the transient, whose log is returned under "log". The largest time step over the
    record is returned under "step".
    """
    probes = probes or {}
    extra, after = readings or ([], "")

    # Tone levels from the source to LP
    freq, data = biquad_ac(run, code, [("hs", "v(lpp) - v(lpn)")], name="levels")
    gains = [abs(at_focus(freq, data["hs"], f)) for f in tones]
    amplitudes = [level_vppd / 2 / gain for gain in gains]

    # Two-tone transient
    stop = settle + record
    # ngspice ignores a save line of some hundreds of vectors ("too many args"), so they are split
    saved = ["v(lpp) v(lpn)"] + list(probes.values()) + list(extra)
    saves = "".join(f"save {' '.join(saved[start:start + 100])}\n" for start in range(0, len(saved), 100))
    lets = "".join(f"let {label} = {expression}\n" for label, expression in probes.items())
    vectors = " ".join(["lp"] + list(probes))
    control = (f"{saves}tran {TONE_STEP:g} {stop:g} 0 {TONE_STEP:g}\n"
               f"let lp = v(lpp) - v(lpn)\n{lets}wrdata im3.txt {vectors}\n{after}")
    body = SURROUNDINGS + tone_sources(amplitudes, tones) + trim_sources(code) + DUT
    log = ngspice.run(run.deck("kokab two tones", body, control), run.folder, "im3", outputs=["im3.txt"])
    if "too many args" in log:
        raise ngspice.SimulationError(f"ngspice refused a line of the two-tone deck, log in {run.folder / 'im3.log'}")
    time, traces = ngspice.read_wrdata(run.folder / "im3.txt", ["lp"] + list(probes))
    check_step(time, settle, TONE_STEP)
    t, v = im3.resample(time, traces["lp"], settle, stop, samples)
    result = im3.two_tone(t, v, *tones)
    window = time >= settle
    result["ripple"] = {label: float(traces[label][window].max() - traces[label][window].min())
                        for label in probes}
    start = max(int(np.argmax(window)) - 1, 0)
    result["step"] = float(np.diff(time[start:]).max())
    if readings:
        result["log"] = log
    return result


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a bench body and turn any failure into a non-zero exit with its reason.

    The bench's one argument is the configuration that runs it.
    """
    if len(sys.argv) != 2:
        raise SystemExit(f"usage: {sys.argv[0]} CONFIG")
    try:
        report(measure(Run(sys.argv[1])))
    except (ngspice.SimulationError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        raise SystemExit(1) from None
