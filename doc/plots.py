import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kokab import im3, ngspice

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "kokab" / "spec"
CORNER = "tt"


def lp_response():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    for code in (0, 8, 15):
        freq, data = ngspice.read_wrdata(RUN / "trim" / CORNER / f"ac_code{code}.txt", ["h"])
        axis.semilogx(freq / 1e6, 20 * np.log10(np.abs(data["h"])), label=f"code {code}")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("LP / input (dB)")
    axis.set_title(f"LP response, schematic, trim bench at {CORNER}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lp_response.png")


def im3_spectrum():
    time, data = ngspice.read_wrdata(RUN / "im3" / CORNER / "im3.txt", ["lp"])
    stop = time[-1]
    t, v = im3.resample(time, data["lp"], stop - 4e-6, stop, 4000)
    spectrum = np.abs(np.fft.rfft(v)) / len(v) * 2
    freq = np.fft.rfftfreq(len(v), t[1] - t[0])
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / spectrum.max())
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    axis.stem(freq[1:41] / 1e6, level[1:41], bottom=-100, basefmt=" ")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-100, 5)
    axis.set_title(f"Two-tone LP output, schematic, im3 bench at {CORNER}")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "im3_spectrum.png")


if __name__ == "__main__":
    try:
        lp_response()
        im3_spectrum()
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"plots need a finished signoff run: {error}")
