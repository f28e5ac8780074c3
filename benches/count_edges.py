"""Edge errors of a bench's output record, judged at the run's corner supply."""
import argparse
import os
import sys
from pathlib import Path

from galtone.edges import count_edge_errors
from galtone.wave import read_wrdata


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="wrdata file in the run folder")
    parser.add_argument("--frequency", type=float, default=100e3)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--column", default="v(out)")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(folder / args.record, [args.column])
    time = next(iter(wave.values()))
    report = count_edge_errors(time, wave[args.column], vdd, args.frequency, args.start, args.stop)
    print(f"edge_errors = {report.errors}")
    print(f"edge_periods = {report.periods}")


if __name__ == "__main__":
    sys.exit(main())
