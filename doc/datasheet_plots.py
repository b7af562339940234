import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar.codes import read_codes  # noqa: E402
from alpsar.density import code_density  # noqa: E402
from alpsar.search import ideal_code  # noqa: E402

USAGE = "usage: datasheet_plots.py RUN_FOLDER OUTPUT_FOLDER (RUN_FOLDER as build/signoff/alpsar)"
SIZE = (6.4, 3.2)


def values(run):
    """(row, where, value) of every figure that the sign-off run judged."""
    with open(run / "spec" / "values.csv") as table:
        return [(line["row"], line["where"], float(line["value"])) for line in csv.DictReader(table)]


def folder_of(run, bench, where):
    path = run / "spec" / bench / where.replace(" ", "_")
    if not path.is_dir():
        raise SystemExit(f"no run folder {path}")
    return path


def worst(rows, name, pick):
    found = [(value, where) for row, where, value in rows if row == name]
    if not found:
        raise SystemExit(f"the run has no figure for {name}")
    return pick(found)


def spectrum(run, rows, output):
    value, where = worst(rows, "sndr", min)
    codes = read_codes(folder_of(run, "model", where) / "fast_codes.txt").astype(float)
    window = np.blackman(codes.size)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    decibels = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(power.size) / codes.size * 1.25
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency, decibels, linewidth=0.6)
    axes.set(xlabel="Frequency (MHz)", ylabel="dBFS", ylim=(-140, 5), xlim=(0, 0.625),
             title=f"Fast mode, 600.3 kHz, {where} (model): SNDR {value:.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "spectrum.png", dpi=100)


def linearity(run, rows, output):
    value, where = worst(rows, "dnl", max)
    figures = code_density(read_codes(folder_of(run, "mismatch", where) / "histogram_codes.txt"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    upper.plot(np.arange(1, 1023), figures["dnl"], linewidth=0.5)
    upper.set(ylabel="DNL (LSB)", title=f"Worst mismatch sample, {where} (model)")
    lower.plot(np.arange(1, 1024), figures["inl"], linewidth=0.6)
    lower.set(xlabel="Code", ylabel="INL (LSB)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "dnl_inl.png", dpi=100)


def dc_codes(run, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for shift, corner in zip((-6, 0, 6), ("ss_cold", "tt", "ff_hot")):
        with open(folder_of(run, "dc", corner) / "dc_codes.csv") as table:
            lines = list(csv.DictReader(table))
        x = np.array([float(line["input_lsb"]) for line in lines])
        ideal = ideal_code(x)
        codes = np.array([int(line["code"]) for line in lines]) - ideal
        model = np.array([int(line["model_code"]) for line in lines]) - ideal
        axes.plot(x + 512 + shift, codes, "o", label=f"transistors {corner}")
        axes.plot(x + 512 + shift, model, "x", label=f"model {corner}")
    axes.set(xlabel="Input (LSB from the bottom of the range, corners 6 LSB apart)", ylabel="Code less ideal (LSB)",
             ylim=(-2.5, 2.5), title="dc inputs, transistors (extracted array) and model")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(output / "dc_codes.png", dpi=100)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(USAGE)
    run, output = Path(sys.argv[1]), Path(sys.argv[2])
    rows = values(run)
    spectrum(run, rows, output)
    linearity(run, rows, output)
    dc_codes(run, output)


if __name__ == "__main__":
    main()
