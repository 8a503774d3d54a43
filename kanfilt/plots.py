import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kanfilt import measure

CORNERS = ("tt", "ss_cold", "ff_hot")


def response(folder, out):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, gain = measure.read_wrdata(pathlib.Path(folder) / corner / "filter_ac.txt", 1)
        axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{corner}, after the search")
    axis.axvline(1e6, color="grey", linewidth=0.5)
    axis.axvline(3e6, color="grey", linewidth=0.5)
    axis.set_xlim(1e4, 1e7)
    axis.set_ylim(-40, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/kanfilt/spec/filter")
    parser.add_argument("--out", default="doc/response.png")
    args = parser.parse_args()
    response(args.runs, args.out)


if __name__ == "__main__":
    main()
