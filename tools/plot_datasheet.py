"""Datasheet curves from the run folders of one signoff run of signoff/galtone.toml."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from galtone.wave import read_wrdata, read_wrdata_complex  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
TEMPERATURES = [0, 27, 70]
WINDOWS = {"hyst45": 90, "hyst75": 150, "hyst100": 200}  # nominal widths, mV


def required(path):
    if not path.is_file():
        raise SystemExit(f"plot_datasheet: {path} does not exist")
    return path


def filter_corners(run, out, label):
    figure, axes = plt.subplots(2, 3, figsize=(9, 4.6), sharey="row")
    for column, corner in enumerate(CORNERS):
        for temperature in TEMPERATURES:
            path = required(run / "spec/filter" / f"{corner}_temp_{temperature}" / "filter_ac.txt")
            wave = read_wrdata_complex(path, ["filter_in", "filter_out"])
            frequency = next(iter(wave.values())).real
            gain = 20 * np.log10(np.abs(wave["filter_out"] / wave["filter_in"]))
            axes[0, column].semilogx(frequency, gain, label=f"{temperature} C")
            band = (frequency >= 40e3) & (frequency <= 200e3)
            axes[1, column].semilogx(frequency[band], gain[band], label=f"{temperature} C")
        axes[0, column].set_title(corner, fontsize=9)
        axes[0, column].set_ylim(-100, 15)
        axes[0, column].axvspan(300e3, 3e6, alpha=0.08, color="red")
        axes[1, column].axvspan(60e3, 140e3, alpha=0.1)
        axes[1, column].set_xlabel("frequency (Hz)")
        for row in (0, 1):
            axes[row, column].grid(True, which="both", alpha=0.3)
    axes[0, 0].set_ylabel("gain (dB)")
    axes[1, 0].set_ylabel("passband gain (dB)")
    axes[1, 0].legend(fontsize=7)
    figure.suptitle(f"Filter response, code trimmed at 27 C and held\n({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "filter_corners.png", dpi=80)
    plt.close(figure)


def noise_spectrum(run, out, label):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for temperature in (27, 70):
        path = required(run / "spec/noise" / f"tt_temp_{temperature}" / "noise_spectrum.txt")
        wave = read_wrdata(path, ["inoise_spectrum"])
        frequency = next(iter(wave.values()))
        axes.loglog(frequency, wave["inoise_spectrum"] * 1e9, label=f"tt, {temperature} C")
    axes.axhline(20, color="red", linestyle="--", linewidth=1, label="limit at 100 kHz")
    axes.axvspan(60e3, 140e3, alpha=0.1)
    axes.set_xlim(1e4, 3e6)
    axes.set_ylim(5, 1e3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Input-referred noise with the 2 kOhm source, gain 11\n({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "noise_spectrum.png", dpi=80)
    plt.close(figure)


def hysteresis(run, out, label):
    widths = {}
    with open(required(run / "spec/values.csv"), newline="") as table:
        for line in csv.DictReader(table):
            if line["row"] in WINDOWS:
                corner = line["where"].split()[0]
                widths.setdefault((line["row"], corner), []).append(float(line["value"]))
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for position, (row, nominal) in enumerate(WINDOWS.items()):
        for offset, corner in enumerate(CORNERS):
            values = widths.get((row, corner))
            if not values:
                raise SystemExit(f"plot_datasheet: no {row} values at {corner} in {run}")
            x = position + (offset - 1) * 0.22
            axes.plot([x] * len(values), values, "o", markersize=3, color=f"C{offset}",
                      label=corner if position == 0 else None)
        axes.hlines([0.8 * nominal, 1.2 * nominal], position - 0.4, position + 0.4, colors="red",
                    linestyles="--", linewidth=1)
        axes.hlines(nominal, position - 0.4, position + 0.4, colors="gray", linewidth=1)
    axes.set_xticks(range(len(WINDOWS)), [f"{nominal // 2} mV setting" for nominal in WINDOWS.values()])
    axes.set_ylabel("window width (mV)")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Hysteresis widths, 20 mismatch samples a corner\n({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "hysteresis.png", dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a signoff run of signoff/galtone.toml")
    parser.add_argument("--label", required=True, help="the run's name, printed on each plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    filter_corners(args.run, args.out, args.label)
    noise_spectrum(args.run, args.out, args.label)
    hysteresis(args.run, args.out, args.label)


if __name__ == "__main__":
    main()
