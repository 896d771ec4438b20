"""PNG of the differential output and twice the input from a tone run's record."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402
from .post import TONE_HZ, TONE_MEASURE  # noqa: E402

NAMES = ["outp", "outn", "clkc", "inp", "inn"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="tone.txt of a tone run")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="varpwm, 10 kHz at -1 dBFS, schematic, tt")
    args = parser.parse_args()

    record = measure.read_wrdata(Path(args.record), NAMES)
    t, outp = record["outp"]
    output = outp - record["outn"][1]
    source = record["inp"][1] - record["inn"][1]
    edges = measure.crossings(*record["clkc"], args.vdd / 2, +1)
    edges = edges[edges >= TONE_MEASURE]
    means = measure.interval_means(t, output, edges)
    result = measure.tone_spectrum(t, output, TONE_HZ, TONE_MEASURE, 1)
    period = 1 / TONE_HZ

    figure, (wave, spectrum) = plt.subplots(2, 1, figsize=(7, 6), dpi=90)
    shown = (t >= TONE_MEASURE) & (t <= TONE_MEASURE + period)
    wave.plot(t[shown] * 1e6, output[shown], color="0.8", linewidth=0.3, label="V(OUTP) - V(OUTN)")
    wave.plot((edges[:-1] + edges[1:]) / 2 * 1e6, means, color="C0", label="mean over each carrier period")
    wave.plot(t[shown] * 1e6, 2 * source[shown], color="C1", linestyle="--", label="2 x input")
    wave.set_xlabel("time (us)")
    wave.set_ylabel("V")
    wave.legend(loc="upper right", fontsize=8)
    wave.set_title(f"{args.title}: THD {result.thd_db:.1f} dB")

    count = 100 * 2048
    samples = measure.interval_means(t, output, np.minimum(TONE_MEASURE + np.arange(count + 1) * period / count, t[-1]))
    level = np.abs(np.fft.rfft(samples)) / count * 2
    frequency = np.arange(len(level)) / period
    keep = (frequency > 0) & (frequency <= 2e6)
    spectrum.semilogx(frequency[keep], 20 * np.log10(np.maximum(level[keep], 1e-9) / result.fundamental))
    spectrum.set_xlabel("frequency (Hz)")
    spectrum.set_ylabel("dB relative to the fundamental")
    spectrum.set_ylim(-120, 5)
    spectrum.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
