"""Filter response plots from filter bench runs: gain against frequency, one curve a run folder."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from galtone.wave import read_wrdata_complex  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="filter bench run folders (each holds filter_ac.txt)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    figure, (whole, passband) = plt.subplots(1, 2, figsize=(8, 3.2))
    for run in args.runs:
        wave = read_wrdata_complex(Path(run) / "filter_ac.txt", ["filter_in", "filter_out"])
        frequency = next(iter(wave.values())).real
        gain = 20 * np.log10(np.abs(wave["filter_out"] / wave["filter_in"]))
        label = Path(run).name
        whole.semilogx(frequency, gain, label=label)
        band = (frequency >= 40e3) & (frequency <= 200e3)
        passband.semilogx(frequency[band], gain[band], label=label)
    for axes in (whole, passband):
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
    whole.set_ylabel("gain (dB)")
    whole.set_ylim(-100, 10)
    passband.axvspan(60e3, 140e3, alpha=0.1)
    passband.legend(fontsize=7)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
