"""The kit's capm.10 lines in KLayout on drawn cells: python3 layout/capm10.py CELL.gds [...]."""
import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

RULE = "capm.10"
LAYERS = ("diff", "tap", "nwell", "poly", "li", "m1", "capm")
WILDCARDS = ("li_wildcard", "m1_wildcard")


class CheckError(RuntimeError):
    pass


def kit_deck():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"


def rule_lines(deck_text):
    """The definitions that the capm.10 lines use, then those lines, as the kit's deck writes them."""
    lines = deck_text.splitlines()
    script = []
    for name in WILDCARDS + LAYERS:
        found = [line for line in lines if re.match(rf"^{name}\s*=", line)]
        if len(found) != 1:
            raise CheckError(f"the kit's deck defines {name} {len(found)} times, not once")
        script.append(found[0])
    checks = [line for line in lines if f'.output("{RULE}"' in line]
    if len(checks) != 6:
        raise CheckError(f"the kit's deck has {len(checks)} {RULE} lines, not 6")
    return script + checks


def deck_script(deck_path):
    try:
        text = ElementTree.parse(deck_path).getroot().findtext("text")
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the kit's deck {deck_path}: {error}") from None
    if not text:
        raise CheckError(f"the kit's deck {deck_path} holds no script")
    return "\n".join(["source($input)", f'report("{RULE}", $report)', "deep", "threads(1)"]
                     + rule_lines(text)) + "\n"


def count_items(report_path):
    """Items of the rule in a KLayout report database; a report without the rule's category fails."""
    try:
        root = ElementTree.parse(report_path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the report {report_path}: {error}") from None
    categories = [category.findtext("name") for category in root.iter("category")]
    if f"'{RULE}'" not in categories and RULE not in categories:
        raise CheckError(f"the report {report_path} has no {RULE} category")
    return sum(1 for item in root.iter("item") if item.findtext("category") in (RULE, f"'{RULE}'"))


def check(gds, deck_path=None):
    """capm.10 items in one GDS file."""
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds} does not exist")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "capm10.drc"
        report = Path(folder) / "capm10.lyrdb"
        script.write_text(deck_script(deck_path or kit_deck()))
        try:
            result = subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"input={gds.resolve()}",
                                     "-rd", f"report={report}"], capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise CheckError("klayout is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise CheckError(f"klayout did not finish on {gds} in 600 s") from None
        if result.returncode != 0:
            raise CheckError(f"klayout exited {result.returncode} on {gds}: {result.stderr.strip()[-500:]}")
        return count_items(report)


def main(paths):
    if not paths:
        print("no GDS given")
        return 1
    failed = False
    for path in paths:
        try:
            items = check(path)
        except CheckError as error:
            print(f"{path}: {RULE} check did not run: {error}")
            failed = True
            continue
        print(f"{path}: {RULE} items = {items}")
        failed |= items > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
