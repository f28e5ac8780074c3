"""Spread of the preamp's output common mode over the four gain codes, from the bench's log."""
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^cm_v_c([0-3]) = (\S+)$", re.MULTILINE)


def spread(log):
    levels = {int(code): float(value) for code, value in LINE.findall(log)}
    if sorted(levels) != [0, 1, 2, 3]:
        raise ValueError(f"common mode printed for codes {sorted(levels)}, not 0 to 3")
    return max(levels.values()) - min(levels.values())


def main():
    log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
    print(f"cm_spread_mv = {1e3 * spread(log):.2f}")


if __name__ == "__main__":
    sys.exit(main())
