from kokab import bench

# Both tones and both products sit on the resonance, and their 100 kHz beat lies inside the
# gate loops' bandwidth, so this is the in-band worst case.
TONES = (4.8e6, 4.9e6)
LEVEL_VPPD = 0.4
SETTLE = 4e-6        # 6 us gave IM3 within 0.001 dB at slow_hot
RECORD = 10e-6       # one period of the 100 kHz common frequency
SAMPLES = 10000

# Error-amplifier outputs, whose ripple at the beat moves the output current
CONTROLS = {f"{gate}_{amplifier}": f"v(xdut.x{amplifier}.{node})"
            for amplifier in ("a1", "a2") for gate, node in (("ctln", "vctln"), ("ctlp", "vctlp"))}


def measure(run):
    code, _, _ = bench.best_code(run)
    result = bench.two_tone(run, code, TONES, LEVEL_VPPD, SETTLE, RECORD, SAMPLES, CONTROLS)
    figures = {
        "code": code,
        "im3_dbc": result["im3_dbc"],
        "im3_low_dbc": result["im3_2f1_f2_dbc"],
        "im3_high_dbc": result["im3_2f2_f1_dbc"],
        "tone_min_vppd": min(result["tone1_vpp"], result["tone2_vpp"]),
        "tone_max_vppd": max(result["tone1_vpp"], result["tone2_vpp"]),
    }
    for label, ripple in result["ripple"].items():
        figures[f"{label}_ripple_mv"] = 1000 * ripple
    return figures


if __name__ == "__main__":
    bench.main(measure)
