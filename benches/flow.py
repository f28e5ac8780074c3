import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGES = Path("sky130hd/galtone_ctrl/base")
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^worst_(setup|hold)_slack_ns[ \t]+(\S+)[ \t]*$", re.MULTILINE)
SETUP_CLEAN = re.compile(r"^timing_setup_clean[ \t]+(\S+)[ \t]*$", re.MULTILINE)


def route_violations(metrics_text, drc_report_text):
    """DRC violations and antenna nets left after detailed routing, from the route step's metrics;
    the DRC count must match the entries of the router's own report."""
    metrics = json.loads(metrics_text)
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ValueError(f"route metric {key} is missing or not a count: {value!r}")
        counts.append(value)
    entries = len(re.findall(r"^violation type:", drc_report_text, re.MULTILINE))
    if entries != counts[0]:
        raise ValueError(f"the DRC report lists {entries} violations, the route metrics {counts[0]}")
    return sum(counts)


def worst_slack(sta_text):
    """Worst of setup and hold slack (ns) from one corner's session of flow/slack.tcl."""
    clean = SETUP_CLEAN.findall(sta_text)
    if clean != ["1"]:
        raise ValueError(f"check_setup is not clean or did not run: {clean}")
    found = SLACK.findall(sta_text)
    kinds = sorted(kind for kind, _ in found)
    if kinds != ["hold", "setup"]:
        raise ValueError(f"expected one setup and one hold slack, found {kinds}")
    values = [float(value) for _, value in found]
    # OpenSTA reports an unconstrained design as a slack of 1e30
    if not all(math.isfinite(value) and abs(value) < 1e3 for value in values):
        raise ValueError(f"slack out of range: {values}")
    return min(values)


def floor_ns(value):
    """Rounded down to the picosecond, so that a small negative slack never prints as 0."""
    return math.floor(round(value * 1000, 6)) / 1000


def run(command, log, environment=None):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
                              env={**os.environ, **(environment or {})})
    if done.returncode != 0:
        sys.stderr.write(Path(log).read_text()[-4000:])
        raise RuntimeError(f"{command[0]} failed with code {done.returncode}, see {log}")
    return Path(log).read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow_bench")).resolve()
    work = folder / "flow"
    run([str(ROOT / "flow/run.sh"), str(work)], folder / "flow.log")

    results = work / "results" / STAGES
    violations = route_violations((work / "logs" / STAGES / "5_2_route.json").read_text(),
                                  (work / "reports" / STAGES / "5_route_drc.rpt").read_text())

    slack = {}
    for corner in CORNERS:
        text = run(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow/slack.tcl")],
                   folder / f"slack_{corner}.log", {"RESULTS": str(results), "CORNER": corner})
        slack[corner] = worst_slack(text)

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {floor_ns(slack[corner]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"flow bench: {error}")
