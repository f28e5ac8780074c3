import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "galtone_ctrl.sv"
BENCHES = ROOT / "benches" / "rtl"

# Figures that each bench must print once, as "name = count".
FIGURES = {
    "galtone_ctrl_tb": ["failures", "writes", "reads", "resets", "resets_before_load", "back_to_back_writes",
                        "same_register_writes", "searches", "searches_completed", "searches_aborted_by_write",
                        "searches_aborted_by_reset", "starts_while_busy", "windows_checked"],
    "galtone_ctrl_reset_tb": ["failures", "unknown_after_reset"],
}


class LogicError(RuntimeError):
    pass


def figure(log, name):
    """The count printed once in a bench's log as 'name = N'."""
    lines = [line for line in log.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise LogicError(f"{name} printed {len(lines)} times, not once")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
    if not found:
        raise LogicError(f"garbled figure line: {lines[0]!r}")
    return int(found.group(1))


def tool(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited {result.returncode}:\n{log}")
    return log


def run_bench(top, folder):
    """Compiles one bench with the RTL in Icarus, runs it and returns its figures."""
    image = folder / f"{top}.vvp"
    tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL), str(BENCHES / f"{top}.sv")],
         folder, f"{top}_compile.log")
    log = tool(["vvp", "-n", str(image)], folder, f"{top}.log")
    return {name: figure(log, name) for name in FIGURES[top]}


def summary(traffic, reset):
    """The bench's printed figures, from the figures of the traffic and reset testbenches."""
    lines = [f"{name} = {traffic[name]}" for name in
             ("writes", "reads", "resets", "resets_before_load", "back_to_back_writes", "same_register_writes",
              "searches", "searches_completed")]
    aborted = traffic["searches_aborted_by_write"] + traffic["searches_aborted_by_reset"]
    lines.append(f"searches_aborted = {aborted}")
    lines += [f"{name} = {traffic[name]}" for name in
              ("searches_aborted_by_write", "searches_aborted_by_reset", "starts_while_busy", "windows_checked")]
    lines += [f"traffic_failures = {traffic['failures']}",
              f"reset_value_failures = {reset['failures']}",
              f"failures = {traffic['failures'] + reset['failures']}",
              f"unknown_after_reset = {reset['unknown_after_reset']}"]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        traffic = run_bench("galtone_ctrl_tb", folder)
        reset = run_bench("galtone_ctrl_reset_tb", folder)
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in summary(traffic, reset):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
