"""Blocker table of the model over interferer level and offset, against the transistor blocker runs."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from benches.receive import INTERFERER_PEAK, WANTED_FREQUENCY, WANTED_PEAK, compressing_stage, worst_phase
from galtone.edges import count_edge_errors
from galtone.trim import format_code
from galtone.wave import read_figures
from model import chain
from model.parameters import ParameterError, load
from model.tune import TuneError, record_code
from model.receiver import Receiver, tones

LEVELS_DB = list(range(0, 50, 5))
OFFSETS = [300e3, 450e3, 700e3, 1.0e6, 1.1e6, 1.3e6, 1.45e6, 1.7e6, 2.1e6, 2.35e6, 2.5e6, 3.0e6]
PHASE_SEED = 7
RANDOM_PHASES = 4
RATE = 32e6
SETTLE = 200e-6
STOP = 400e-6


def stage_responses(parameters, harmonics):
    """Linear response from the IP input to each limiter stage's input and the comparator's, at each
    harmonic of the wanted tone: [{harmonic: complex}], as the blocker benches take from .ac."""
    frequency = WANTED_FREQUENCY * np.asarray(harmonics, dtype=float)
    limiter = parameters["limiter"]
    response = chain.node_gains(parameters, frequency)["limiter"]
    found = []
    for stage in range(limiter["stages"]):
        if stage:
            response = response * chain.evaluate(limiter["coupling"], frequency)
        found.append(dict(zip(harmonics, response)))
        response = response * chain.evaluate(limiter["response"], frequency)
    found.append(dict(zip(harmonics, response)))
    return found


def phases(parameters, frequency, rng):
    """The worst-phase rule of the blocker benches for an odd harmonic, then random phases."""
    chosen = []
    harmonic = frequency / WANTED_FREQUENCY
    if abs(harmonic - round(harmonic)) < 1e-9 and round(harmonic) % 2 == 1:
        harmonic = int(round(harmonic))
        responses = stage_responses(parameters, [1, harmonic])
        stage = compressing_stage(responses, parameters["limiter"]["linear_range"])
        chosen.append(worst_phase(responses[stage], harmonic))
    chosen += list(rng.uniform(0, 2 * math.pi, RANDOM_PHASES))
    return chosen


def worst_of(results):
    """Largest edge error count and largest OTA ratio (with its node) over per-phase results."""
    if not results:
        raise ValueError("no phase was run")
    errors = max(results, key=lambda result: result["edge_errors"])
    headroom = max(results, key=lambda result: result["ota_ratio"])
    return {"edge_errors": errors["edge_errors"], "periods": errors["periods"],
            "ota_ratio": headroom["ota_ratio"], "ota_node": headroom["ota_node"]}


def cell(parameters, frequency, peak, phase_list):
    """Edge errors and largest OTA peak ratio of one level and offset, worst over the phases."""
    time = np.arange(int(round(STOP * RATE)) + 1) / RATE
    settled = time >= SETTLE
    ranges = chain.node_ranges(parameters)
    results = []
    for phase in phase_list:
        components = [(WANTED_PEAK, WANTED_FREQUENCY, 0.0), (peak, frequency, phase)]
        output, nodes = Receiver(parameters, RATE)(tones(time, components), keep=True)
        report = count_edge_errors(time, output, parameters["corner"]["vdd"], WANTED_FREQUENCY, SETTLE, STOP)
        ratios = {node: float(np.abs(nodes[node][settled]).max() / reach) for node, reach in ranges.items()}
        node = max(ratios, key=ratios.get)
        results.append({"edge_errors": report.errors, "periods": report.periods,
                        "ota_ratio": ratios[node], "ota_node": node})
    return worst_of(results)


def transistor_figures(folder, bench, corner):
    """Figures printed by a transistor blocker bench's run."""
    log = Path(folder) / bench / corner / "command.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log} does not exist: run the {bench} bench first")
    figures = read_figures(log.read_text())
    for name in ("trim_code", "edge_errors", "ota_linear_ratio", "interferer_khz"):
        if name not in figures:
            raise ValueError(f"{log} prints no {name}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.blocker_table", description=__doc__)
    parser.add_argument("--parameters", required=True, help="model_parameters.json of the model bench")
    parser.add_argument("--transistors", required=True, help="spec folder of the blocker and blocker_hf runs")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--command", required=True, help="the command that made the record, for its CSV")
    tuned = parser.add_mutually_exclusive_group()
    tuned.add_argument("--replica", help="JSON of galtone_tune's figures: run at the model's tuning decision "
                                         "(python3 -m model.tune)")
    tuned.add_argument("--code", type=int, help="run at this cap code")
    parser.add_argument("--levels", type=int, nargs="+", default=LEVELS_DB,
                        help="interferer levels over the wanted tone, dB (a short case)")
    parser.add_argument("--offsets", type=float, nargs="+", default=[offset / 1e3 for offset in OFFSETS],
                        help="interferer offsets, kHz (a short case); blocker_hf's is always added")
    arguments = parser.parse_args(argv)

    try:
        parameters, code_words = record_code(load(arguments.parameters), arguments.replica, arguments.code)
    except (ParameterError, TuneError) as error:
        print(f"blocker_table: {error}", file=sys.stderr)
        return 1
    print(code_words, flush=True)
    corner = parameters["corner"]["name"]
    blocker = transistor_figures(arguments.transistors, "blocker", corner)
    blocker_hf = transistor_figures(arguments.transistors, "blocker_hf", corner)
    offsets = sorted({1e3 * offset for offset in arguments.offsets} | {1e3 * blocker_hf["interferer_khz"]})
    rng = np.random.default_rng(PHASE_SEED)

    rows = []
    for offset in offsets:
        phase_list = phases(parameters, offset, rng)
        for level in arguments.levels:
            result = cell(parameters, offset, WANTED_PEAK * 10 ** (level / 20), phase_list)
            rows.append({"offset_khz": offset / 1e3, "level_db": level,
                         "interferer_mv": 1e3 * WANTED_PEAK * 10 ** (level / 20), **result})
            print(f"{offset / 1e3:7.0f} kHz {level:3d} dB: edge_errors {result['edge_errors']:2d}, "
                  f"ota_ratio {result['ota_ratio']:.3f} ({result['ota_node']})", flush=True)

    # the transistor benches' own points: the specification's 3.77 mV at 300 kHz and at blocker_hf's
    checks = []
    for name, figures in (("blocker", blocker), ("blocker_hf", blocker_hf)):
        frequency = 1e3 * figures["interferer_khz"]
        result = cell(parameters, frequency, INTERFERER_PEAK, phases(parameters, frequency, rng))
        agree = (result["edge_errors"] == 0) == (figures["edge_errors"] == 0)
        checks.append((name, frequency, figures, result, agree))
        print(f"{name} at {frequency / 1e3:.0f} kHz, {1e3 * INTERFERER_PEAK:.2f} mV: transistors "
              f"edge_errors {figures['edge_errors']:.0f}, ota_linear_ratio {figures['ota_linear_ratio']:.3f}; "
              f"model edge_errors {result['edge_errors']}, ota_ratio {result['ota_ratio']:.3f}: "
              f"{'agree' if agree else 'DISAGREE'}")

    write_csv(arguments.csv, arguments.command, parameters, code_words, rows, checks)
    plot(arguments.png, rows, offsets, arguments.levels)
    return 0 if all(check[-1] for check in checks) else 1


def write_csv(path, command, parameters, code_words, rows, checks):
    corner = parameters["corner"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# made by: {command}\n")
        handle.write(f"# {code_words}\n")
        handle.write(f"# model parameters from the model bench at {corner['name']} ({corner['vdd']} V, "
                     f"{corner['temp']:g} C); wanted {1e6 * WANTED_PEAK:.0f} uV peak at 100 kHz, gain 11, "
                     f"hysteresis 00, cap code {format_code(parameters['code'])}, no noise; "
                     f"window {1e6 * SETTLE:.0f}-{1e6 * STOP:.0f} us; "
                     f"phases: the blocker benches' worst-phase rule on odd harmonics, then {RANDOM_PHASES} "
                     f"from seed {PHASE_SEED}; each cell the worst over its phases\n")
        for name, frequency, figures, result, agree in checks:
            handle.write(f"# {name} at {frequency / 1e3:.0f} kHz, {1e3 * INTERFERER_PEAK:.2f} mV: transistors "
                         f"at their trim code {figures['trim_code']:.0f}, edge_errors {figures['edge_errors']:.0f} "
                         f"ota_linear_ratio {figures['ota_linear_ratio']:.3f}; model edge_errors "
                         f"{result['edge_errors']} ota_ratio {result['ota_ratio']:.3f}; "
                         f"{'agree' if agree else 'disagree'}\n")
        writer = csv.DictWriter(handle, fieldnames=["offset_khz", "level_db", "interferer_mv", "edge_errors",
                                                    "periods", "ota_ratio", "ota_node"])
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "interferer_mv": f"{row['interferer_mv']:.4g}",
                             "ota_ratio": f"{row['ota_ratio']:.3f}"})


def plot(path, rows, offsets, levels):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    errors = np.array([[row["edge_errors"] for row in rows if row["offset_khz"] == offset / 1e3]
                       for offset in offsets]).T
    ratios = np.array([[row["ota_ratio"] for row in rows if row["offset_khz"] == offset / 1e3]
                       for offset in offsets]).T
    labels = [f"{offset / 1e3:g}" for offset in offsets]
    figure, axes = pyplot.subplots(1, 2, figsize=(11, 4.2), dpi=100)
    panels = ((axes[0], errors, "edge errors, worst phase", "Reds", 0, max(1, errors.max()), "{:.0f}"),
              (axes[1], ratios, "largest filter-node peak / OTA linear range", "viridis", 0, max(1.5, ratios.max()),
               "{:.2f}"))
    for axis, data, title, colours, low, high, text in panels:
        image = axis.imshow(data, origin="lower", aspect="auto", cmap=colours, vmin=low, vmax=high)
        for (row, column), value in np.ndenumerate(data):
            axis.text(column, row, text.format(value), ha="center", va="center", fontsize=5,
                      color="white" if (value - low) > 0.6 * (high - low) else "black")
        axis.set_xticks(range(len(offsets)), labels, rotation=60, fontsize=7)
        axis.set_yticks(range(len(levels)), levels, fontsize=7)
        axis.set_xlabel("interferer offset (kHz)")
        axis.set_ylabel("interferer over wanted (dB)")
        axis.set_title(title, fontsize=9)
        figure.colorbar(image, ax=axis)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
