import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kanfilt import measure

CORNERS = ("tt", "ss_cold", "ff_hot")


def axes():
    return plt.subplots(figsize=(6, 3.6), dpi=100)


def finish(figure, axis, out):
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def spectra(folder, name, value, axis):
    # one curve a corner of a frequency sweep that the filter bench wrote
    for corner in CORNERS:
        frequency, data = measure.read_wrdata(pathlib.Path(folder) / corner / name, 1)
        axis.plot(frequency, value(data), label=f"{corner}, after the search")


def response(folder, out):
    figure, axis = axes()
    spectra(folder, "filter_ac.txt", lambda gain: 20 * np.log10(np.abs(gain)), axis)
    axis.set_xscale("log")
    axis.axvline(1e6, color="grey", linewidth=0.5)
    axis.axvline(3e6, color="grey", linewidth=0.5)
    axis.set_xlim(1e4, 1e7)
    axis.set_ylim(-40, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    finish(figure, axis, out)


def noise(folder, out):
    figure, axis = axes()
    spectra(folder, "noise.txt", lambda density: np.abs(density) * 1e9, axis)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.axvline(2e6, color="grey", linewidth=0.5)
    axis.set_xlim(1e3, 1e7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz, differential)")
    finish(figure, axis, out)


def wake(folder, out):
    figure, axis = axes()
    for corner in CORNERS:
        run = pathlib.Path(folder) / corner
        time, output, _, _ = measure.read_wrdata(run / "wake.txt", 3)
        enable = float((run / "wake_enable.txt").read_text().split()[0])
        axis.plot((time - enable) * 1e6, output * 1e3, linewidth=0.8, label=f"{corner}, enable at 0")
    axis.axvline(4, color="grey", linewidth=0.5)
    axis.set_xlim(-2, 30)
    axis.set_xlabel("time from enable (us)")
    axis.set_ylabel("output (mV, differential)")
    finish(figure, axis, out)


def read_dynamic_range(path):
    # the amplitude table of make dynamic-range, and its integrated output noise
    lines = pathlib.Path(path).read_text().splitlines()
    noise_lines = [line for line in lines if line.startswith("integrated output noise")]
    if len(noise_lines) != 1:
        raise measure.MeasureError(f"{path}: expected one line of integrated output noise")
    noise_uv = float(noise_lines[0].split("MHz")[1].split()[0])
    try:
        start = lines.index("input_mvpp output_mvrms hd3_dbc") + 1
    except ValueError:
        raise measure.MeasureError(f"{path}: no amplitude table") from None
    rows = []
    for line in lines[start:]:
        fields = line.split()
        if len(fields) != 3:
            break
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: amplitude table has {len(rows)} rows")
    return np.array(rows), noise_uv


def dynamic_range(path, out):
    rows, noise_uv = read_dynamic_range(path)
    figure, axis = axes()
    axis.plot(rows[:, 0], rows[:, 2], marker="o", label="HD3, model at tt")
    axis.plot(rows[:, 0], 20 * np.log10(noise_uv * 1e-3 / rows[:, 1]), marker="s",
              label="output noise 1 kHz to 2 MHz over the output")
    axis.axhline(-35, color="grey", linewidth=0.5)
    axis.axvline(200, color="grey", linewidth=0.5)
    axis.set_xlabel("input at 200 kHz (mVpp, differential)")
    axis.set_ylabel("relative to the output tone (dBc)")
    finish(figure, axis, out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/kanfilt/spec/filter")
    parser.add_argument("--dynamic-range", default="runs/dynamic_range.txt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    response(args.runs, out / "response.png")
    noise(args.runs, out / "noise.png")
    wake(args.runs, out / "wake.png")
    dynamic_range(args.dynamic_range, out / "dynamic_range.png")


if __name__ == "__main__":
    main()
