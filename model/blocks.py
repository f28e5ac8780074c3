"""Block runs of the model at the corner: each stage alone, driven and loaded as in the IP."""
import math
import re

import numpy as np

from galtone.linear import linear_range
from galtone.ngspice import CIRCUITS, run
from galtone.trim import CODE_BITS, LAST_CODE, MID_CODE, format_code
from galtone.wave import read_figures, read_wrdata, read_wrdata_complex

SECTIONS = ["bp1", "bp2", "lp", "n1", "n2"]
NOTCH_CELLS = ("galtone_notch1", "galtone_notch2")
OTA_KINDS = ["galtone_ota", "galtone_ota_in", "galtone_ota_wide"]

# fitted form of each section's own cell; a section that drives a notch also carries that
# notch's Cx load, a pole pair and a zero pair more
CELL_KINDS = {"galtone_bp1": "bandpass", "galtone_bp2": "bandpass", "galtone_lp": "lowpass",
              "galtone_notch1": "notch", "galtone_notch2": "notch"}

# OTA kind whose input the section's input drives (the input OTA, or the notch's XA)
INPUT_OTA = {"bp1": "galtone_ota_in", "bp2": "galtone_ota_in", "lp": "galtone_ota_wide",
             "n1": "galtone_ota", "n2": "galtone_ota"}

# narrowest OTA input on each section's input and on the filter output, as the blocker benches take it
NODE_OTA = {"bp1": "galtone_ota_in", "bp2": "galtone_ota_wide", "lp": "galtone_ota_wide",
            "n1": "galtone_ota", "n2": "galtone_ota", "out": "galtone_ota"}

AC_POINTS = "dec 40 1k 10meg"
# the filter's code in the block runs unless a run names another
FIT_CODE = MID_CODE
NOISE_FREQUENCY = 100e3
HYSTERESIS_CODE = 0

INSTANCE = re.compile(r"^(X\w+)\s+(.*)$", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


def instances(path):
    """Cell and parameters of every instance line of a circuit file: {name: (cell, parameters)}."""
    found = {}
    for line in path.read_text().splitlines():
        match = INSTANCE.match(line.strip())
        if not match:
            continue
        words = match.group(2).split()
        parameters = [word for word in words if "=" in word]
        nets = [word for word in words if "=" not in word]
        found[match.group(1).lower()] = (nets[-1], " ".join(parameters))
    return found


def section_kinds(cells):
    """Fitted kind of each section, from its cell and the cell it drives."""
    kinds = {}
    for index, name in enumerate(SECTIONS):
        cell = cells[name][0]
        if cell not in CELL_KINDS:
            raise BlockError(f"section {name} is a {cell}, which the model does not know")
        following = cells[SECTIONS[index + 1]][0] if index + 1 < len(SECTIONS) else None
        kinds[name] = CELL_KINDS[cell] + ("_into_notch" if following in NOTCH_CELLS else "")
    return kinds


def filter_instances():
    """Section, coupling and limiter-coupling instances exactly as the filter and limiter write them."""
    filter_cells = instances(CIRCUITS / "galtone_filter.spice")
    limiter_cells = instances(CIRCUITS / "galtone_limiter.spice")
    try:
        sections = {name: filter_cells[f"x{name}"] for name in SECTIONS}
        couple = filter_cells["xcouple"]
        limiter_couple = limiter_cells["xc1"]
    except KeyError as missing:
        raise BlockError(f"instance {missing.args[0]} not found in the filter or limiter") from None
    return sections, couple, limiter_couple


def limiter_stages():
    cells = instances(CIRCUITS / "galtone_limiter.spice")
    count = sum(1 for cell, _ in cells.values() if cell == "galtone_limstage")
    if count == 0:
        raise BlockError("galtone_limiter holds no galtone_limstage")
    return count


# SMALL-SIGNAL DECK

def section(name, tag, inp, inn, outp, outn, cells):
    """One section with its two CMFB loops closed, fb1 on g1 and fb2 on g2, as the filter joins them."""
    cell, parameters = cells[name]
    pins = f"{inp} {inn} {outp} {outn} c0 c1 c2 c3 c4 vcm vbn {tag}_g1 {tag}_g1 {tag}_g2 {tag}_g2 vdd 0"
    return f"X{tag} {pins} {cell} {parameters}".rstrip()


def wires(*nodes, value="10f"):
    return "\n".join(f"Cw_{node} {node} 0 {value}" for node in nodes)


def limiter_input(tag, inp, inn, limiter_couple):
    """The limiter's first coupling and stage, with the second coupling on the stage's outputs."""
    _, parameters = limiter_couple
    return "\n".join([
        f"X{tag}_c1 {inp} {inn} {tag}_g1p {tag}_g1n vref 0 galtone_couple {parameters}",
        f"X{tag}_s1 {tag}_g1p {tag}_g1n {tag}_o1p {tag}_o1n ib_lim vdd 0 galtone_limstage",
        f"X{tag}_c2 {tag}_o1p {tag}_o1n {tag}_g2p {tag}_g2n vref 0 galtone_couple {parameters}",
        wires(f"{tag}_g1p", f"{tag}_g1n", f"{tag}_o1p", f"{tag}_o1n", f"{tag}_g2p", f"{tag}_g2n", value="1f"),
    ])


def drive(tag, reference, p, n):
    """Differential drive of 1 V ac about a buffered copy of the reference node."""
    return "\n".join([
        f"V{tag} {tag}_drive 0 dc 0 ac 1",
        f"E{tag}_ref {tag}_ref 0 {reference} 0 1",
        f"E{tag}_p {p} {tag}_ref {tag}_drive 0 0.5",
        f"E{tag}_n {n} {tag}_ref {tag}_drive 0 -0.5",
    ])


def bias_lines(code=FIT_CODE):
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Iref 0 iref 5u",
        "Xbias iref ib_pre ib_filt ib_lim ib_comp vdd 0 galtone_bias",
        "Xfbias ib_filt vbn vcm vdd 0 galtone_fbias",
        "* the limiter's bias diode and coupling bias divider, as in galtone_limiter",
        "XMB ib_lim ib_lim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "XRtop vdd vref 0 sky130_fd_pr__res_high_po_0p35 l=720",
        "XRbot vref 0 0 sky130_fd_pr__res_high_po_0p35 l=1080",
        wires("vbn", "vcm"),
        f"* gain 11, cap {format_code(code)}",
        "Rg0 vdd gain0 1k", "Rg1 vdd gain1 1k",
        *[f"Rc{bit} {'vdd' if code >> bit & 1 else '0'} c{bit} 1k" for bit in reversed(range(CODE_BITS))],
    ])


def small_signal_deck(corner, parts, code=FIT_CODE):
    """.ac and .noise of the given parts: "front" (preamp and coupling), "stage", or section names,
    with the filter's banks at the code."""
    cells, couple, limiter_couple = filter_instances()
    couple_cell, couple_parameters = couple
    lines = [
        f"Galtone model: small signal of {', '.join(parts)}",
        corner.preamble("filter"),
        bias_lines(code),
        "Vcomp ib_comp 0 0.6",
    ]
    vectors, noises = {}, {}

    if "front" in parts:
        lines += [
            "",
            "* PREAMP: 2 kOhm source at vdd/2, loaded by the filter's input coupling and BP1",
            "Vcm cm 0 {vdd/2}",
            drive("vfront", "cm", "sp", "sn"),
            "Rsp sp inp 1k",
            "Rsn sn inn 1k",
            "Xpre inp inn pre_p pre_n gain0 gain1 ib_pre vdd 0 galtone_preamp",
            f"Xcouple pre_p pre_n in_p in_n vcm 0 {couple_cell} {couple_parameters}".rstrip(),
            section("bp1", "front_bp1", "in_p", "in_n", "front_s1p", "front_s1n", cells),
            wires("pre_p", "pre_n", "in_p", "in_n", "front_s1p", "front_s1n"),
        ]
        vectors["pre"] = "v(pre_p) - v(pre_n)"
        vectors["front"] = "v(in_p) - v(in_n)"
        noises["front"] = ("in_p", "in_n", "vvfront")

    # each section driven alone, loaded by the stages after it as in the IP
    for index, name in enumerate(SECTIONS):
        if name not in parts:
            continue
        lines += ["", f"* {name.upper()} driven at vcm"]
        lines.append(drive(f"v{name}", "vcm", f"{name}_0p", f"{name}_0n"))
        nodes = [(f"{name}_{k}p", f"{name}_{k}n") for k in range(len(SECTIONS) - index + 1)]
        for step, load in enumerate(SECTIONS[index:]):
            (inp, inn), (outp, outn) = nodes[step], nodes[step + 1]
            lines.append(section(load, f"{name}_{load}", inp, inn, outp, outn, cells))
            lines.append(wires(outp, outn))
            # an OTA input isolates what follows it, so the load ends at the next section
            if step == 1 and load in ("bp2", "lp"):
                break
        else:
            lines.append(limiter_input(f"{name}_lim", *nodes[-1], limiter_couple))
            if name == "n2":
                vectors["fil_to_lim"] = "v(n2_lim_g1p) - v(n2_lim_g1n)"
        lines.append(wires(*nodes[0]))
        vectors[f"{name}_out"] = f"v({name}_1p) - v({name}_1n)"
        noises[name] = (f"{name}_1p", f"{name}_1n", f"vv{name}")

    if "stage" in parts:
        lines += ["", "* LIMITER STAGE driven at the coupling bias, loaded by the next coupling and stage",
                  drive("vstage", "vref", "st_gp", "st_gn"),
                  "Xstage st_gp st_gn st_op st_on ib_lim vdd 0 galtone_limstage",
                  limiter_input("st_next", "st_op", "st_on", limiter_couple),
                  wires("st_gp", "st_gn", "st_op", "st_on", value="1f")]
        vectors["stage_out"] = "v(st_op) - v(st_on)"
        vectors["stage_next"] = "v(st_next_g1p) - v(st_next_g1n)"
        noises["stage"] = ("st_op", "st_on", "vvstage")

    stem = "_".join(parts)
    # no .save: it would drop the noise analysis's own vectors
    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac {AC_POINTS}",
        *[f"let {name} = {expression}" for name, expression in vectors.items()],
        f"wrdata {stem}_ac.txt {' '.join(vectors)}",
    ]
    for name, (p, n, source) in noises.items():
        control += [f"noise v({p}, {n}) {source} lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                    f"let noise_{name} = inoise_spectrum",
                    f"echo \"noise_{name} = $&noise_{name}\""]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control), stem, list(vectors), list(noises)


# SWEEP DECKS

def sweep_deck(corner, part):
    """DC sweep of "ota" (every OTA kind, outputs held at vcm), "preamp" or "stage"."""
    lines = [f"Galtone model: DC sweep of the {part}", corner.preamble(), bias_lines(), "Vcomp ib_comp 0 0.6", ""]
    if part == "ota":
        lines += [
            "* each kind's load gate line from its own CMFB, as benches/receive.py sweeps them",
            "Vid vid 0 0",
            "Eref ota_ref 0 vcm 0 1",
            "Einp ota_p ota_ref vid 0 0.5",
            "Einn ota_n ota_ref vid 0 -0.5",
        ]
        for kind in OTA_KINDS:
            lines += [
                f"Xcm_{kind} {kind}_op {kind}_on vcm {kind}_gate vbn vdd 0 galtone_cmfb",
                f"X{kind} ota_p ota_n {kind}_op {kind}_on {kind}_gate vbn vdd 0 {kind}",
                f"Vop_{kind} {kind}_hp {kind}_op 0",
                f"Von_{kind} {kind}_hn {kind}_on 0",
                f"Eop_{kind} {kind}_hp 0 vcm 0 1",
                f"Eon_{kind} {kind}_hn 0 vcm 0 1",
            ]
        sweep = ["dc Vid -0.4 0.4 2m", *[f"let {kind} = i(Vop_{kind}) - i(Von_{kind})" for kind in OTA_KINDS],
                 f"wrdata sweep_ota.txt {' '.join(OTA_KINDS)}"]
    elif part == "preamp":
        lines += [
            "* maximum gain, inputs at vdd/2",
            "Vcm cm 0 {vdd/2}",
            "Vpd vpd 0 0",
            "Epp pp cm vpd 0 0.5",
            "Epn pn cm vpd 0 -0.5",
            "Xpre pp pn pre_p pre_n gain0 gain1 ib_pre vdd 0 galtone_preamp",
            wires("pre_p", "pre_n"),
        ]
        sweep = ["dc Vpd -0.12 0.12 1m", "let preamp = v(pre_p) - v(pre_n)", "wrdata sweep_preamp.txt preamp"]
    elif part == "stage":
        lines += [
            "* at the coupling bias",
            "Vsd vsd 0 0",
            "Eref_stage stage_ref 0 vref 0 1",
            "Esp st_gp stage_ref vsd 0 0.5",
            "Esn st_gn stage_ref vsd 0 -0.5",
            "Xstage st_gp st_gn st_op st_on ib_lim vdd 0 galtone_limstage",
        ]
        sweep = ["dc Vsd -0.3 0.3 2m", "let stage = v(st_op) - v(st_on)", "wrdata sweep_stage.txt stage"]
    else:
        raise ValueError(f"no sweep of {part!r}")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *sweep,
              ".endc", ".end", ""]
    return "\n".join(lines)


# COMPARATOR DECK

COMPARATOR_STOP = 200e-6


def comparator_deck(corner):
    h0, h1 = HYSTERESIS_CODE & 1, HYSTERESIS_CODE >> 1
    level = lambda bit: "vdd" if bit else "0"
    return "\n".join([
        "Galtone model: comparator trip points, driven by a limiter stage",
        corner.preamble(),
        "Vdd vdd 0 {vdd}",
        "Iref 0 iref 5u",
        "Xbias iref ib_pre ib_filt ib_lim ib_comp vdd 0 galtone_bias",
        "Vpre ib_pre 0 0.6",
        "Vfilt ib_filt 0 0.6",
        "XMB ib_lim ib_lim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "* +-40 mV triangle at the last stage's gates, at the coupling bias",
        "Vcm cm 0 {0.6*vdd}",
        "Vtp gp cm pwl(0 -40m 100u 40m 200u -40m)",
        "Vtn gn cm pwl(0 40m 100u -40m 200u 40m)",
        "Xdriver gp gn lim_p lim_n ib_lim vdd 0 galtone_limstage",
        f"Xcomp lim_p lim_n out {level(h0)} {level(h1)} ib_comp vdd 0 galtone_comp",
        wires("lim_p", "lim_n"),
        "Cload out 0 50f",
        ".option klu",
        ".save v(lim_p) v(lim_n) v(out)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20n {COMPARATOR_STOP:g} 0 50n",
        "let comparator_in = v(lim_p) - v(lim_n)",
        "wrdata comparator.txt comparator_in v(out)",
        ".endc",
        ".end",
        "",
    ])


# REFERENCE DECK

def reference_deck(corner, code=FIT_CODE):
    from benches.receive import circuit
    deck = circuit(corner, "model reference", ramp=False)
    if ".param code=16" not in deck:
        raise BlockError("the receive benches' circuit no longer sets .param code=16")
    return deck.replace(".param code=16", f".param code={code}") + "\n".join([
        ".save v(xdut.fil_p) v(xdut.fil_n)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac {AC_POINTS}",
        "let ip = v(xdut.fil_p) - v(xdut.fil_n)",
        "wrdata reference_ac.txt ip",
        ".endc",
        ".end",
        "",
    ])


# READERS

def read_small_signal(folder, stem, vectors, noises, log):
    """Responses (per volt at the part's drive) and input-referred noise densities of one deck."""
    wave = read_wrdata_complex(folder / f"{stem}_ac.txt", vectors)
    frequency = next(iter(wave.values())).real
    figures = read_figures(log)
    missing = [name for name in noises if f"noise_{name}" not in figures]
    if missing:
        raise BlockError(f"{stem}: the noise runs printed nothing for {', '.join(missing)}")
    noise = {name: figures[f"noise_{name}"] for name in noises}
    for name, density in noise.items():
        if not (math.isfinite(density) and density > 0):
            raise BlockError(f"{stem}: noise of {name} is {density}")
    return frequency, {name: wave[name] for name in vectors}, noise


def read_sweeps(folder):
    ota = read_wrdata(folder / "sweep_ota.txt", OTA_KINDS)
    preamp = read_wrdata(folder / "sweep_preamp.txt", ["preamp"])
    stage = read_wrdata(folder / "sweep_stage.txt", ["stage"])
    scale = lambda data: next(iter(data.values()))
    ranges = {kind: linear_range(scale(ota), ota[kind]) for kind in OTA_KINDS}
    return ranges, (scale(preamp), preamp["preamp"]), (scale(stage), stage["stage"])


def transfer(vin, vout):
    """Small-signal gain at zero input, linear range and limiting level of a DC transfer."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    slope = np.gradient(vout, vin)
    gain = float(np.interp(0.0, vin, slope))
    limit = float(min(abs(vout[0]), abs(vout[-1])))
    if not (gain > 0 and limit > 0):
        raise BlockError(f"DC transfer has gain {gain} and limiting level {limit}")
    return gain, linear_range(vin, vout), limit


def trip_points(time, vin, out, vdd, stop=COMPARATOR_STOP):
    """Comparator input where out leaves its low rail (rising trip) and its high rail (falling trip).

    The drive is one triangle, up then down, so each trip must come once, on its own slope.
    """
    def first(level, rising):
        above = out >= level
        index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
        if index.size == 0:
            raise BlockError(f"comparator output never {'rises' if rising else 'falls'} through {level:.3f} V")
        k = index[0]
        share = (level - out[k]) / (out[k + 1] - out[k])
        return float(vin[k] + share * (vin[k + 1] - vin[k])), float(time[k])

    rising, rise_time = first(0.1 * vdd, True)
    falling, fall_time = first(0.9 * vdd, False)
    if not rise_time < stop / 2 < fall_time:
        raise BlockError(f"comparator switched at {rise_time:.3g} s and {fall_time:.3g} s, "
                         "not once on each slope of the triangle")
    if not rising > falling:
        raise BlockError(f"rising trip {rising:.4f} V is not above falling trip {falling:.4f} V")
    return rising, falling


def read_trip_points(folder, vdd):
    wave = read_wrdata(folder / "comparator.txt", ["comparator_in", "v(out)"])
    return trip_points(next(iter(wave.values())), wave["comparator_in"], wave["v(out)"], vdd)


def read_reference(folder):
    wave = read_wrdata_complex(folder / "reference_ac.txt", ["ip"])
    return next(iter(wave.values())).real, wave["ip"]


# RUNS

# small-signal decks, grouped so that each stays quick to solve
GROUPS = [["front", "stage", "bp1", "bp2"], ["lp"], ["n1", "n2"]]


def simulate(corner, code=FIT_CODE):
    """Every block run at the corner with the filter at the code; returns the raw block results."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= LAST_CODE:
        raise BlockError(f"code {code!r} is not an integer in 0..{LAST_CODE}")
    folder = corner.folder
    frequency, responses, noise = None, {}, {}
    for parts in GROUPS:
        deck, stem, vectors, noises = small_signal_deck(corner, parts, code)
        log = run(deck, folder, stem)
        group_frequency, group_responses, group_noise = read_small_signal(folder, stem, vectors, noises, log)
        if frequency is None:
            frequency = group_frequency
        elif not np.array_equal(frequency, group_frequency):
            raise BlockError(f"{stem}: frequencies differ from the other small-signal runs")
        responses.update(group_responses)
        noise.update(group_noise)

    for part in ("ota", "preamp", "stage"):
        run(sweep_deck(corner, part), folder, f"sweep_{part}")
    ranges, preamp_sweep, stage_sweep = read_sweeps(folder)

    run(comparator_deck(corner), folder, "comparator")
    trip = read_trip_points(folder, corner.vdd)

    run(reference_deck(corner, code), folder, "reference")
    reference_frequency, reference = read_reference(folder)
    if not np.array_equal(reference_frequency, frequency):
        raise BlockError("the reference .ac does not share the block runs' frequencies")

    return {
        "code": code,
        "frequency": frequency,
        "responses": responses,
        "noise": noise,
        "ota_linear_range": ranges,
        "preamp_sweep": preamp_sweep,
        "stage_sweep": stage_sweep,
        "trip": trip,
        "reference": reference,
    }
