from kokab import bench

TONES = (3e6, 4e6)
LEVEL_VPPD = 0.4     # each tone at the LP output
SETTLE = 4e-6        # about 16 time constants of the Q = 4 pole; 6 us gave IM3 within 0.001 dB
RECORD = 4e-6        # four periods of the 1 MHz common frequency
SAMPLES = 4000


def measure(run):
    code, _, _ = bench.best_code(run)
    result = bench.two_tone(run, code, TONES, LEVEL_VPPD, SETTLE, RECORD, SAMPLES)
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
