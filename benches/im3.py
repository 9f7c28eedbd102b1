
from kokab import bench, im3, ngspice

TONES = (3e6, 4e6)
LEVEL_VPPD = 0.4     # each tone at the LP output
SETTLE = 6e-6        # about 25 time constants of the Q = 4 pole
RECORD = 4e-6        # four periods of the 1 MHz common frequency
SAMPLES = 4000


def tone_sources(amplitudes):
    (a_low, a_high), (f_low, f_high) = amplitudes, TONES
    return (f"vsp3 sp sp4 dc 0.6 sin(0.6 {a_low / 2:.6g} {f_low:g})\n"
            f"vsp4 sp4 0 dc 0 sin(0 {a_high / 2:.6g} {f_high:g})\n"
            f"vsn3 sn sn4 dc 0.6 sin(0.6 {-a_low / 2:.6g} {f_low:g})\n"
            f"vsn4 sn4 0 dc 0 sin(0 {-a_high / 2:.6g} {f_high:g})\n")


def measure(run):
    code, _, _ = bench.best_code(run)

    # Tone levels from the source to LP
    freq, data = bench.biquad_ac(run, code, [("hs", "v(lpp) - v(lpn)")], name="levels")
    gains = [abs(bench.at_focus(freq, data["hs"], f)) for f in TONES]
    amplitudes = [LEVEL_VPPD / 2 / gain for gain in gains]

    # Two-tone transient
    stop = SETTLE + RECORD
    control = (f"save v(lpp) v(lpn)\ntran 0.5n {stop:g} 0 0.5n\n"
               "let lp = v(lpp) - v(lpn)\nwrdata im3.txt lp\n")
    body = bench.SURROUNDINGS + tone_sources(amplitudes) + bench.trim_sources(code) + bench.DUT
    ngspice.run(run.deck("kokab im3", body, control), run.folder, "im3", outputs=["im3.txt"])
    time, vectors = ngspice.read_wrdata(run.folder / "im3.txt", ["lp"])
    t, v = im3.resample(time, vectors["lp"], SETTLE, stop, SAMPLES)
    result = im3.two_tone(t, v, *TONES)
    return {
        "code": code,
        "im3_dbc": result["im3_dbc"],
        "im3_low_dbc": result["im3_2f1_f2_dbc"],
        "im3_high_dbc": result["im3_2f2_f1_dbc"],
        "tone_min_vppd": min(result["tone1_vpp"], result["tone2_vpp"]),
        "tone_max_vppd": max(result["tone1_vpp"], result["tone2_vpp"]),
    }


if __name__ == "__main__":
    bench.main(measure)
