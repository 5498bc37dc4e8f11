"""Datasheet plots from bench run folders: held-sample spectrum, model spectrum, one conversion."""
import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

BITS = 8


def spectrum_db(values):
    """Power of each FFT bin in dB relative to the largest, DC removed, no window (coherent)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
        raise ValueError("record must be a finite one-dimensional array")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[0] = 0
    return 10 * np.log10(np.maximum(power, 1e-30) / power.max())


def read_columns(path, count):
    """Rows of a comma or space separated file with the given number of columns."""
    delimiter = "," if path.suffix == ".csv" else None
    data = np.loadtxt(path, delimiter=delimiter, ndmin=2)
    if data.shape[1] != count or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {count} finite columns, found {data.shape[1]}")
    return data


def held_spectrum(run, title, output):
    data = read_columns(run / "held.csv", 2)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    bins = np.arange(data.shape[0] // 2 + 1)
    axis.vlines(bins, -140, spectrum_db(data[:, 0]), color="tab:blue", label="extracted core")
    axis.plot(bins, spectrum_db(data[:, 1]), "o", color="tab:orange", markersize=3, label="model")
    axis.set(xlabel="bin (64-sample record)", ylabel="dBc", ylim=(-140, 5), title=title)
    axis.legend(loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def model_spectrum(run, title, output):
    codes = read_columns(run / "codes.csv", 1)[:, 0]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    levels = spectrum_db(codes)
    frequencies = np.arange(levels.size) * 200e3 / codes.size / 1e3
    axis.plot(frequencies, levels, linewidth=0.6)
    axis.set(xlabel="frequency (kHz)", ylabel="dBFS", ylim=(-110, 5), title=title)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def conversion(run, title, output, vdd=1.8):
    # wrdata writes a time column before every vector
    data = read_columns(run / "conversion.txt", 20)
    time = data[:, 0] * 1e6
    top, refn = data[:, 1], data[:, 3]
    bits = data[:, 5::2] > vdd / 2
    code = bits.astype(int) @ (1 << np.arange(BITS - 1, -1, -1))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.plot(time, top, label="TOP")
    upper.plot(time, refn, label="REFN")
    upper.set(ylabel="V", title=title)
    upper.legend(loc="upper right")
    upper.grid(alpha=0.3)
    lower.step(time, code, where="post")
    lower.set(xlabel="time (us)", ylabel="code")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--held", type=pathlib.Path, required=True, help="sampler bench run folder")
    parser.add_argument("--model", type=pathlib.Path, required=True, help="model bench run folder")
    parser.add_argument("--conversion", type=pathlib.Path, required=True, help="dc_levels run folder")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    arguments = parser.parse_args()
    held_spectrum(arguments.held, "Held samples, extracted core, slow_cold (make plots)",
                  arguments.out / "spectrum_sampler.png")
    model_spectrum(arguments.model, "Model, 4096 points, fast_hot (make plots)",
                   arguments.out / "spectrum_model.png")
    conversion(arguments.conversion, "One conversion of level 127, typical (make plots)",
               arguments.out / "conversion.png")


if __name__ == "__main__":
    main()
