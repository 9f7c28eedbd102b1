import re

import numpy as np

from kokab import bench, im3, ngspice

TONES = (3e6, 4e6)
LEVEL_VPPD = 0.4     # each tone at the outputs
SETTLE = 6e-6        # the gate loops settle on the tones' mean
RECORD = 4e-6
SAMPLES = 4000
FIRST_STAGE = ("ota_core", "ota_input_cm", "ota_input_hold", "ota_input_hold_a1")

# DRIVE AND LOADS
# The first stage is replaced by a source on xp and xn through 5 kOhm. Each output carries the
# load of A1 in the biquad with its virtual ground held at vcm: the trim bank at code 8, RQ, R2
# and the next stage.
SURROUNDINGS = """
vdd vdd 0 {vdd}
vcm vcm 0 0.6
ib vdd ib 20u
xrsp sxp xp 0 rppd w=2u l=38.3u
xrsn sxn xn 0 rppd w=2u l=38.3u
xcp vcm outp t3 t2 t1 t0 vdd 0 trim_bank
xcn vcm outn t3 t2 t1 t0 vdd 0 trim_bank
xrqp outp vcm 0 rppd w=2u l=76.7u
xrqn outn vcm 0 rppd w=2u l=76.7u
xr2p outp vcm 0 rppd w=2u l=19.1u
xr2n outn vcm 0 rppd w=2u l=19.1u
xrlp outp vcm 0 rppd w=2u l=77u
xrln outn vcm 0 rppd w=2u l=77u
xclp outp 0 cap_cmim w=14u l=14u
xcln outn 0 cap_cmim w=14u l=14u
xdut vdd 0 vcm vcm outp outn vcm ib xp xn ota_output_block
"""


def output_block():
    """ota with its first stage taken out and the output and feedforward pairs put in its place.

    The gate loops, the CMFB and the bias stay as they are wired in ota, and xp and xn become
    ports. The op-amp's inputs feed only the bias replicas and the feedforward coupling, which
    the bench ties to vcm.
    """
    ota = (bench.ROOT / "cells" / "ota.spice").read_text()
    core = (bench.ROOT / "cells" / "ota_core.spice").read_text()
    body = re.search(r"^\.subckt ota (.*?)$(.*?)^\.ends ota\b", ota, re.M | re.S)
    inner = re.search(r"^\.subckt ota_core (.*?)$(.*?)^\.ends ota_core\b", core, re.M | re.S)
    if not body or not inner:
        raise ValueError("ota or ota_core has no single subcircuit definition")

    lines, mapping = [], None
    for line in body.group(2).splitlines():
        tokens = line.split(";")[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        master = [token for token in tokens if "=" not in token][-1]
        if master == "ota_core":
            mapping = dict(zip(inner.group(1).split(), tokens[1:-1]))
        if master not in FIRST_STAGE:
            lines.append(" ".join(tokens))
    if mapping is None:
        raise ValueError("ota has no ota_core instance")

    # Output and feedforward pairs with their ota nets
    for line in inner.group(2).splitlines():
        tokens = line.split(";")[0].split()
        if len(tokens) > 2 and tokens[-1] in ("ota_output", "ota_ff"):
            lines.append(" ".join([f"{tokens[0]}"] + [mapping.get(net, net) for net in tokens[1:-1]]
                                  + [tokens[-1]]))
    ports = body.group(1).split() + ["xp", "xn"]
    return f".subckt ota_output_block {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends ota_output_block\n"


def deck(run, name, sources, control):
    body = output_block() + SURROUNDINGS + bench.trim_sources(8) + sources
    return run.deck(f"kokab {name}", body, control)


def two_tone(run, name, mid, amplitudes):
    (a_low, a_high), (f_low, f_high) = amplitudes, TONES
    sources = (f"vxp sxp sxp4 dc {mid:.6f} sin({mid:.6f} {a_low / 2:.6g} {f_low:g})\n"
               f"vxp4 sxp4 0 dc 0 sin(0 {a_high / 2:.6g} {f_high:g})\n"
               f"vxn sxn sxn4 dc {mid:.6f} sin({mid:.6f} {-a_low / 2:.6g} {f_low:g})\n"
               f"vxn4 sxn4 0 dc 0 sin(0 {-a_high / 2:.6g} {f_high:g})\n")
    stop = SETTLE + RECORD
    control = (f"save v(outp) v(outn)\ntran 0.5n {stop:g} 0 0.5n\n"
               f"let out = v(outp) - v(outn)\nwrdata {name}.txt out\n")
    ngspice.run(deck(run, name, sources, control), run.folder, name, outputs=[f"{name}.txt"])
    time, traces = ngspice.read_wrdata(run.folder / f"{name}.txt", ["out"])
    t, v = im3.resample(time, traces["out"], SETTLE, stop, SAMPLES)
    return im3.two_tone(t, v, *TONES)


def measure(run):
    # Gate levels, for the first stage's common mode
    control = ("op\nlet mid = (v(xdut.vrefn) + v(xdut.vrefp))/2\necho \"mid = $&mid\"\n")
    log = ngspice.run(deck(run, "levels", "vxp sxp 0 0.6\nvxn sxn 0 0.6\n", control), run.folder,
                      "levels", transient_op=True)
    mid = ngspice.require(ngspice.values(log), ["mid"])["mid"]

    # Gain from x to the outputs at the tones
    sources = f"vxp sxp 0 dc {mid:.6f} ac 0.5\nvxn sxn 0 dc {mid:.6f} ac -0.5\n"
    control = ("op\nac dec 100 1meg 10meg\nlet h = v(outp) - v(outn)\nwrdata gain.txt h\n")
    ngspice.run(deck(run, "gain", sources, control), run.folder, "gain", outputs=["gain.txt"],
                transient_op=True)
    freq, data = ngspice.read_wrdata(run.folder / "gain.txt", ["h"])
    amplitudes = [LEVEL_VPPD / 2 / abs(bench.at_focus(freq, data["h"], f)) for f in TONES]

    # Two tones at x, then again with the drive scaled by the levels the first run gave
    for attempt in ("tones", "tones_corrected"):
        result = two_tone(run, attempt, mid, amplitudes)
        levels = (result["tone1_vpp"], result["tone2_vpp"])
        amplitudes = [a * LEVEL_VPPD / level for a, level in zip(amplitudes, levels)]
    a_low, a_high = (a * level / LEVEL_VPPD for a, level in zip(amplitudes, levels))
    return {
        "im3_dbc": result["im3_dbc"],
        "tone_min_vppd": min(result["tone1_vpp"], result["tone2_vpp"]),
        "tone_max_vppd": max(result["tone1_vpp"], result["tone2_vpp"]),
        "x_mid_v": mid,
        "drive_low_mvppd": 2000 * a_low,
        "drive_high_mvppd": 2000 * a_high,
    }


if __name__ == "__main__":
    bench.main(measure)
