"""Sensitivity and blocker benches: trim search at 27 C, then the whole IP from a supply ramp.

The blocker's interferer phase is set from the bench's own .ac so that it meets the wanted tone at
the worst phase at the input of the first limiter stage that compresses at sensitivity, where the
crossings are decided, since each coupling ahead of it turns the interferer against the wanted tone.
For an odd harmonic n of the wanted tone that is sin(x) + r sin(n x + pi): the interferer's slope
opposes the wanted tone's at every zero crossing. The blocker_hf mode puts the interferer at the odd
harmonic from 1 to 3 MHz where the filter passes the most, with the same level and phase rule.
"""
import argparse
import math
import sys

import numpy as np

from galtone.edges import count_edge_errors
from galtone.linear import linear_range, ratio
from galtone.ngspice import Corner, bit_level, code_sources, run
from galtone.search import search
from galtone.trim import format_code
from galtone.wave import peak, read_wrdata, read_wrdata_complex

WANTED_PEAK = 119e-6
WANTED_FREQUENCY = 100e3
INTERFERER_PEAK = 3.77e-3
INTERFERER_FREQUENCY = 300e3
STOP = 400e-6
SETTLE = 200e-6

# Differential nodes of the filter, with the narrowest kind of OTA input on each.
OTA_NODES = {
    "bp1_input": ("xfilt.in_p", "xfilt.in_n", "galtone_ota_in"),
    "bp1_node1": ("xfilt.s1p", "xfilt.s1n", "galtone_ota_wide"),
    "bp1_node2": ("xfilt.xbp1.n2p", "xfilt.xbp1.n2n", "galtone_ota"),
    "bp2_node1": ("xfilt.s2p", "xfilt.s2n", "galtone_ota_wide"),
    "bp2_node2": ("xfilt.xbp2.n2p", "xfilt.xbp2.n2n", "galtone_ota_wide"),
    "lp_node1": ("xfilt.xlp.n1p", "xfilt.xlp.n1n", "galtone_ota_wide"),
    "lp_node2": ("xfilt.s3p", "xfilt.s3n", "galtone_ota"),
    "n1_node1": ("xfilt.s4p", "xfilt.s4n", "galtone_ota"),
    "n1_node2": ("xfilt.xn1.n2p", "xfilt.xn1.n2n", "galtone_ota"),
    "n2_node1": ("fil_p", "fil_n", "galtone_ota"),
    "n2_node2": ("xfilt.xn2.n2p", "xfilt.xn2.n2n", "galtone_ota"),
}

# Inputs of the limiter's stages and of the comparator, in signal order.
STAGE_INPUTS = [("xlim.g1p", "xlim.g1n"), ("xlim.g2p", "xlim.g2n"), ("xlim.g3p", "xlim.g3n"),
                ("xlim.g4p", "xlim.g4n"), ("lim_p", "lim_n")]

CIRCUIT = """Galtone {name} bench
{preamble}
.param code=16
.param gain=3
.param hyst=0
Vdd vdd 0 {supply}
Iref 0 iref {reference}

* mixer, 1 kOhm a side at vdd/2
Vcm cm 0 {common}
Vsp sp cm dc 0 ac 0.5 {wanted_p}
Vsn sn cm dc 0 ac -0.5 {wanted_n}
{interferer}
Rsp spi inp 1k
Rsn sni inn 1k
{codes}
Xdut inp inn out iref gain0 gain1 hyst0 hyst1 cap0 cap1 cap2 cap3 cap4 vdd 0 galtone_top
Cload out 0 50f
"""

OTA_SWEEP = """Galtone OTA sweep
{preamble}
Vdd vdd 0 {{vdd}}
Iref 0 iref 5u
Xbias iref ib_pre ib_filt ib_lim ib_comp vdd 0 galtone_bias
Vpre ib_pre 0 0.6
Vlim ib_lim 0 0.6
Vcomp ib_comp 0 0.6
Xfbias ib_filt vbn vcm vdd 0 galtone_fbias
Xcmfb op on vcm vcmfb vbn vdd 0 galtone_cmfb
Vid vid 0 0
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5
X1 inp inn op on vcmfb vbn vdd 0 {cell}
Vop op_hold op 0
Von on_hold on 0
Eop op_hold 0 vcm 0 1
Eon on_hold 0 vcm 0 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vid -0.4 0.4 2m
let iout = i(Vop) - i(Von)
wrdata {cell}_sweep.txt iout
.endc
.end
"""

STAGE_SWEEP = """Galtone limiter stage sweep
{preamble}
Vdd vdd 0 {{vdd}}
Iref 0 iref 5u
Xbias iref ib_pre ib_filt ib_lim ib_comp vdd 0 galtone_bias
Vpre ib_pre 0 0.6
Vfilt ib_filt 0 0.6
Vcomp ib_comp 0 0.6
* the limiter's own bias diode and coupling bias, as in galtone_limiter
XMB ib_lim ib_lim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRtop vdd vref 0 sky130_fd_pr__res_high_po_0p35 l=720
XRbot vref 0 0 sky130_fd_pr__res_high_po_0p35 l=1080
Vid vid 0 0
Einp inp vref vid 0 0.5
Einn inn vref vid 0 -0.5
Xstage inp inn outp outn ib_lim vdd 0 galtone_limstage
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vid -0.3 0.3 1m
let vout = v(outp) - v(outn)
wrdata stage_sweep.txt vout
.endc
.end
"""


def circuit(corner, name, ramp, interferer_phase=None, interferer_frequency=INTERFERER_FREQUENCY):
    supply = "pwl(0 0 10u {vdd})" if ramp else "dc {vdd}"
    wanted = lambda sign: f"sin(0 {sign}{WANTED_PEAK / 2} {WANTED_FREQUENCY})" if ramp else ""
    if interferer_phase is None:
        interferer = "Vip spi sp 0\nVin sni sn 0"
    else:
        tone = lambda sign: (f"sin(0 {sign}{INTERFERER_PEAK / 2} {interferer_frequency} 0 0 "
                             f"{math.degrees(interferer_phase):.3f})")
        interferer = f"Vip spi sp {tone('')}\nVin sni sn {tone('-')}"
    codes = "\n".join([code_sources("cap", "code", 5, ramp)]
                      + [f"V{pin}{bit} {pin}{bit}_source 0 {bit_level(parameter, bit, ramp)}\n"
                         f"R{pin}{bit} {pin}{bit}_source {pin}{bit} 1k"
                         for pin, parameter in (("gain", "gain"), ("hyst", "hyst")) for bit in range(2)])
    return CIRCUIT.format(name=name, preamble=corner.preamble("top"), supply=supply,
                          reference="pwl(0 0 10u 5u)" if ramp else "dc 5u",
                          common="pwl(0 0 10u {vdd/2})" if ramp else "dc {vdd/2}",
                          wanted_p=wanted(""), wanted_n=wanted("-"), interferer=interferer, codes=codes)


def harmonic_responses(corner, deck):
    """Response from the input to each stage input at every harmonic of the wanted tone to 3 MHz."""
    harmonics = int(3e6 // WANTED_FREQUENCY)
    names = [f"stage{number}" for number in range(1, len(STAGE_INPUTS) + 1)]
    control = f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {harmonics} {WANTED_FREQUENCY} {harmonics * WANTED_FREQUENCY}
{chr(10).join(f"let {name} = v(xdut.{p}) - v(xdut.{n})" for name, (p, n) in zip(names, STAGE_INPUTS))}
wrdata phase_ac.txt {' '.join(names)}
.endc
.end
"""
    run(deck + control, corner.folder, "phase")
    wave = read_wrdata_complex(corner.folder / "phase_ac.txt", names)
    harmonic = np.rint(next(iter(wave.values())).real / WANTED_FREQUENCY).astype(int)
    if list(harmonic) != list(range(1, harmonics + 1)):
        raise ValueError(f"the .ac did not land on the harmonics: {harmonic}")
    return [dict(zip(harmonic, wave[name])) for name in names]


def compressing_stage(responses, linear_input):
    """Index of the first stage whose wanted tone at sensitivity exceeds its linear input range.

    The crossings are decided there; if no limiter stage compresses, the comparator decides them.
    """
    if linear_input <= 0:
        raise ValueError(f"linear input range {linear_input} is not positive")
    for index, response in enumerate(responses[:-1]):
        if abs(response[1]) * WANTED_PEAK >= linear_input:
            return index
    return len(responses) - 1


def worst_phase(response, harmonic):
    """Source phase that puts harmonic n against the wanted tone's zero crossings."""
    wanted, interferer = np.angle(response[1]), np.angle(response[harmonic])
    return (harmonic * wanted + math.pi - interferer) % (2 * math.pi)


def loudest_harmonic(response, low, high):
    """Odd harmonic in [low, high] Hz that the filter passes the most."""
    odd = [n for n in response if n % 2 == 1 and low <= n * WANTED_FREQUENCY <= high]
    if not odd:
        raise ValueError(f"no odd harmonic from {low} to {high} Hz")
    return max(odd, key=lambda n: abs(response[n]))


def swept_range(corner, deck, stem, vector):
    """Linear input range from a DC sweep that writes one vector to STEM.txt."""
    run(deck, corner.folder, stem)
    sweep = read_wrdata(corner.folder / f"{stem}.txt", [vector])
    return linear_range(next(iter(sweep.values())), sweep[vector])


def stage_linear_range(corner):
    return swept_range(corner, STAGE_SWEEP.format(preamble=corner.preamble()), "stage_sweep", "vout")


def linear_ranges(corner):
    return {cell: swept_range(corner, OTA_SWEEP.format(preamble=corner.preamble(), cell=cell),
                              f"{cell}_sweep", "iout")
            for cell in ("galtone_ota", "galtone_ota_in", "galtone_ota_wide")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["sens", "blocker", "blocker_hf"])
    args = parser.parse_args()
    corner = Corner()

    trim = search(circuit(corner, args.mode, ramp=False), ("v(xdut.pre_p)", "v(xdut.pre_n)"),
                  ("v(xdut.fil_p)", "v(xdut.fil_n)"), corner.folder)
    print(f"trim_code = {trim.code}")
    print(f"trim_bits = {format_code(trim.code)}")
    print(f"trim_end_code = {int(trim.end_code)}")
    held = lambda deck: deck.replace(".param code=16", f".param code={trim.code}")

    phase, frequency = None, INTERFERER_FREQUENCY
    if args.mode != "sens":
        responses = harmonic_responses(corner, held(circuit(corner, args.mode, ramp=False)))
        stage_range = stage_linear_range(corner)
        stage = compressing_stage(responses, stage_range)
        response = responses[stage]
        harmonic = 3 if args.mode == "blocker" else loudest_harmonic(response, 1e6, 3e6)
        frequency = harmonic * WANTED_FREQUENCY
        phase = worst_phase(response, harmonic)
        print(f"stage_linear_mv = {1e3 * stage_range:.1f}")
        print(f"phase_stage = {stage + 1}")
        print(f"interferer_khz = {frequency / 1e3:.0f}")
        print(f"interferer_phase_deg = {math.degrees(phase):.1f}")
        level = abs(response[harmonic]) * INTERFERER_PEAK / (abs(response[1]) * WANTED_PEAK)
        print(f"interferer_over_wanted_db = {20 * np.log10(level):.1f}")

    nodes = [f"v(xdut.{p}) v(xdut.{n})" for p, n, _ in OTA_NODES.values()]
    control = f"""
.option klu
.save v(out) v(xdut.lim_p) v(xdut.lim_n) {' '.join(nodes)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n {STOP} 0 100n uic
let comparator_in = v(xdut.lim_p) - v(xdut.lim_n)
wrdata {args.mode}_out.txt v(out) comparator_in
{chr(10).join(f"let {name} = v(xdut.{p}) - v(xdut.{n})" for name, (p, n, _) in OTA_NODES.items())}
wrdata {args.mode}_ota.txt {' '.join(OTA_NODES)}
.endc
.end
"""
    run(held(circuit(corner, args.mode, ramp=True, interferer_phase=phase, interferer_frequency=frequency))
        + control, corner.folder, "tran")

    wave = read_wrdata(corner.folder / f"{args.mode}_out.txt", ["v(out)", "comparator_in"])
    time = next(iter(wave.values()))
    report = count_edge_errors(time, wave["v(out)"], corner.vdd, WANTED_FREQUENCY, SETTLE, STOP)
    window = time >= SETTLE
    print(f"comparator_in_mv = {1e3 * peak(time[window], wave['comparator_in'][window]):.1f}")
    print(f"edge_periods = {report.periods}")
    print(f"edge_errors = {report.errors}")

    if args.mode != "sens":
        ranges = linear_ranges(corner)
        ota = read_wrdata(corner.folder / f"{args.mode}_ota.txt", list(OTA_NODES))
        time = next(iter(ota.values()))
        window = time >= SETTLE
        peaks = {name: peak(time[window], ota[name][window]) for name in OTA_NODES}
        limits = {name: ranges[kind] for name, (_, _, kind) in OTA_NODES.items()}
        worst, where = ratio(peaks, limits)
        for name in OTA_NODES:
            print(f"peak_{name}_ratio = {peaks[name] / limits[name]:.3f}")
        print(f"ota_linear_mv = {1e3 * ranges['galtone_ota']:.1f}")
        print(f"ota_in_linear_mv = {1e3 * ranges['galtone_ota_in']:.1f}")
        print(f"ota_wide_linear_mv = {1e3 * ranges['galtone_ota_wide']:.1f}")
        print(f"ota_worst_peak_mv = {1e3 * peaks[where]:.1f}")
        print(f"ota_linear_ratio = {worst:.3f}")


if __name__ == "__main__":
    sys.exit(main())
