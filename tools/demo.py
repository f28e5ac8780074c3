"""Whole channel at the typical corner: runs the chain bench, prints its figures and plots it."""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from galtone.wave import read_wrdata  # noqa: E402

RUN = ROOT / "build/signoff/galtone.sim.chain/spec/chain/tt"
PLOT = ROOT / "build/demo/chain_tt.png"


def main():
    result = subprocess.run(["signoff", "sim", "signoff/galtone.toml", "chain", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        print(result.stderr, end="", file=sys.stderr)
        return result.returncode
    wave = read_wrdata(RUN / "chain_out.txt", ["mixer_in", "filter_out", "v(out)"])
    time = next(iter(wave.values())) * 1e6
    shown = time >= 300
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5))
    axes[0].plot(time[shown], wave["mixer_in"][shown] * 1e3)
    axes[0].set_ylabel("input (mV)")
    axes[1].plot(time[shown], wave["filter_out"][shown] * 1e3)
    axes[1].set_ylabel("filter out (mV)")
    axes[2].plot(time[shown], wave["v(out)"][shown])
    axes[2].set_ylabel("out (V)")
    axes[2].set_xlabel("time (us)")
    figure.suptitle("chain bench at tt, filter sections extracted, other blocks schematic\n"
                    "1 mV at 100 kHz, gain 10, hyst 01, cap 10000", fontsize=9)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=80)
    print(f"plot: {PLOT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
