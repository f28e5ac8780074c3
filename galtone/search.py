"""Trim search: .ac of every capacitor code in one ngspice session, at the trim temperature.

A search is shared by the runs that repeat it. The filter bench runs its corner at 0, 27 and 70 C
and the sens, blocker and blocker_hf benches each run the same whole IP, but every search runs at
27 C, so the runs of one corner or one mismatch sample search the same deck. The first run of a
deck searches and keeps its log under build/trim, named by the deck's key; a later run of the same
deck waits for that log and reads its gains. The key is the deck as ngspice reads it, each included
file's text in place of its line, without the title, comment lines and the .temp line: the search
sets its own temperature, and check() confirms that every analysis ran at it.
"""

import fcntl
import hashlib
import re
from pathlib import Path

from galtone.ngspice import ROOT, bit_of, code_sources, run
from galtone.trim import CODE_BITS, LAST_CODE, choose_code

TRIM_TEMPERATURE = 27
PIN = "cap"
PARAMETER = "code"
LINE = re.compile(r"^trim_gain\s+(\d+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
SUPPLY = re.compile(r"^trim_supply\s+(\S+)\s*$", re.MULTILINE)
LEVELS = re.compile(r"^trim_levels\s+(\d+)" + r"\s+(\S+)" * CODE_BITS + r"\s*$", re.MULTILINE)
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SHARED = ROOT / "build" / "trim"


def search_control(probe_in, probe_out, temperature=TRIM_TEMPERATURE):
    """Control block that prints 'trim_gain CODE G60 G140' for codes 0 to 31.

    Each code is set by alter of the static code sources, with the same bit arithmetic as their
    .param expressions, and with no reset: a reset re-builds the whole circuit, a quarter of the
    search's time. The code is held once trimmed, so the search runs at the trim temperature
    whatever the run's own; with no reset, the one option temp holds for every code. Each code
    prints the levels that its sources took, for check().

    noopiter: the IP's operating point never converges by plain Newton (every code of every CI
    search fell to gmin stepping), and gmin stepping starts again from zero, so going there at
    once gives the same point and skips 100 failing iterations, over a third of a code's time.
    """
    gain = f"db({probe_out[0]} - {probe_out[1]}) - db({probe_in[0]} - {probe_in[1]})"
    codes = " ".join(str(code) for code in range(LAST_CODE + 1))
    alters = "\n".join(f"  alter v{PIN}{bit} dc = trim_vdd*({bit_of('trim_code', bit)})"
                       for bit in range(CODE_BITS))
    levels = " ".join(f"$&@v{PIN}{bit}[dc]" for bit in range(CODE_BITS))
    return f"""
.csparam trim_vdd = {{vdd}}
.control
set num_threads=1
option temp={temperature}
option noopiter
echo "trim_supply $&trim_vdd"
foreach code_value {codes}
  let trim_code = $code_value
{alters}
  ac lin 3 60k 140k
  let edge_gain = {gain}
  let low_gain = edge_gain[0]
  let high_gain = edge_gain[2]
  echo "trim_levels $code_value {levels}"
  echo "trim_gain $code_value $&low_gain $&high_gain"
end
.endc
"""


def parse(log):
    gains = {int(code): (float(low), float(high)) for code, low, high in LINE.findall(log)}
    missing = [code for code in range(LAST_CODE + 1) if code not in gains]
    if missing:
        raise ValueError(f"trim search printed no gains for codes {missing}")
    return gains


def check(log, temperature=TRIM_TEMPERATURE):
    """Raises unless each code's sources took its bits at the supply, and every .ac ran at the trim
    temperature."""
    supplies = SUPPLY.findall(log)
    if len(supplies) != 1 or not float(supplies[0]) > 0:
        raise ValueError(f"trim search printed supplies {supplies}, not one positive supply")
    supply = float(supplies[0])
    levels = {int(code): [float(level) for level in found] for code, *found in LEVELS.findall(log)}
    for code in range(LAST_CODE + 1):
        expected = [supply * ((code >> bit) & 1) for bit in range(CODE_BITS)]
        if levels.get(code) != expected:
            raise ValueError(f"code {code}: sources at {levels.get(code)} V, not {expected} V")
    analyses = [float(value) for value in ANALYSIS.findall(log)]
    if len(analyses) != LAST_CODE + 1 or any(value != temperature for value in analyses):
        raise ValueError(f"trim search ran {len(analyses)} analyses at {sorted(set(analyses))} C, "
                         f"not {LAST_CODE + 1} at {temperature} C")


def _lines(text):
    """Lines that ngspice reads, without comments and the .temp line."""
    return [line for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*") and not line.lower().startswith(".temp")]


def deck_key(deck, folder):
    """sha256 of the deck as ngspice reads it (module docstring); relative includes from folder."""
    digest = hashlib.sha256()
    for line in _lines(deck.split("\n", 1)[1] if "\n" in deck else ""):
        found = INCLUDE.match(line.strip())
        if found:
            path = Path(folder) / found.group(1)
            if not path.is_file():
                raise ValueError(f"the deck includes {path}, which does not exist")
            line = "\n".join(_lines(path.read_text()))
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def shared_run(deck, folder, stem, shared=SHARED, temperature=TRIM_TEMPERATURE):
    """Log of the search deck: run here, or read from the first run of the same deck.

    A log is kept only once check() has passed; a run that finds one writes it into its own folder
    as STEM.log, and says in STEM.shared which run made it.
    """
    folder = Path(folder)
    shared = Path(shared)
    shared.mkdir(parents=True, exist_ok=True)
    key = deck_key(deck, folder)
    kept = shared / f"{key}.log"
    origin = shared / f"{key}.origin"
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.is_file() and origin.is_file():
            log = kept.read_text()
            check(log, temperature)
            (folder / f"{stem}.sp").write_text(deck)
            (folder / f"{stem}.log").write_text(log)
            (folder / f"{stem}.shared").write_text(
                f"the log of the same search deck (key {key}), run in {origin.read_text().strip()}\n")
            return log
        log = run(deck, folder, stem)
        check(log, temperature)
        kept.with_suffix(".part").write_text(log)
        kept.with_suffix(".part").replace(kept)
        origin.write_text(f"{folder.resolve()}\n")
        return log


def search(circuit, probe_in, probe_out, folder, stem="trim", shared=SHARED, temperature=TRIM_TEMPERATURE):
    """Runs the search on a deck whose circuit sets its codes from .param code; returns TrimResult.

    The binding rows trim at 27 C; the tune bench searches at its run's own temperature, the
    reference that a code tuned there is held to.

    alter reaches a source's dc value only: a deck whose code sources ramp (pwl) or are not
    code_sources' own cannot be searched this way, and is refused.
    """
    if code_sources(PIN, PARAMETER, CODE_BITS) not in circuit:
        raise ValueError(f"the circuit has no static code sources {PIN}0..{PIN}{CODE_BITS - 1} "
                         f"from .param {PARAMETER}, which the search alters")
    log = shared_run(circuit + search_control(probe_in, probe_out, temperature) + "\n.end\n", folder, stem,
                     shared, temperature)
    return choose_code(parse(log))
