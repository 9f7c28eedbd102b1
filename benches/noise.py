import numpy as np

from kokab import bench, ngspice, noise

BAND = (10e3, 5e6)


def measure(run):
    code, _, _ = bench.best_code(run)

    # The source resistors stand for the driver's output and are kept noiseless
    surroundings = bench.SURROUNDINGS.replace("rsp sp inp 100", "rsp sp inp 100 noisy=0")
    surroundings = surroundings.replace("rsn sn inn 100", "rsn sn inn 100 noisy=0")
    assert surroundings.count("noisy=0") == 2

    control = ("op\n" + bench.state_lines() +
               "noise v(lpp, lpn) vsp dec 50 5k 10meg\n"
               "setplot noise1\nwrdata onoise.txt onoise_spectrum\n"
               "ac dec 50 5k 10meg\n"
               "let h = (v(lpp) - v(lpn)) / (v(sp) - v(sn))\nwrdata gain.txt h\n")
    body = surroundings + bench.ac_source() + bench.trim_sources(code) + bench.DUT
    log = ngspice.run(run.deck("kokab noise", body, control), run.folder, "noise",
                      outputs=["onoise.txt", "gain.txt"], transient_op=True)
    bench.check_state(log, "noise")
    freq, out = ngspice.read_wrdata(run.folder / "onoise.txt", ["onoise_spectrum"])
    freq_ac, gain = ngspice.read_wrdata(run.folder / "gain.txt", ["h"])
    if freq_ac[0] > BAND[0] or freq_ac[-1] < BAND[1]:
        raise ValueError("the AC sweep does not cover the noise band")

    # The .noise sweep drifts from the AC grid by rounding, so the gain is interpolated
    magnitude = np.interp(np.log(freq), np.log(freq_ac), np.abs(gain["h"]))
    density = out["onoise_spectrum"] / magnitude
    vin = noise.integrate(freq, density, *BAND)
    return {
        "code": code,
        "vin_uv": vin * 1e6,
        "density_1mhz_nv": float(np.interp(1e6, freq, density)) * 1e9,
        "output_uv": noise.integrate(freq, out["onoise_spectrum"], *BAND) * 1e6,
    }


if __name__ == "__main__":
    bench.main(measure)
