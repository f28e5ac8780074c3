"""Integrating capacitors of the gm-C filter fitted to the prototype, with every section's loading.

Each notch's feed-forward capacitor loads the integrating node before it, so capacitors sized
section by section miss the prototype. The filter is written here as differential nodal equations
(OTA: current K vid into its output node, K = Gm / 2; floating C: admittance sC; a pair of
single-ended Cs: sCs / 2) and the capacitors are fitted to the prototype's complex response.
Node conductance g_out stands for the OTAs' output resistance, so the fit can be rerun with the
transistors' figures.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
from filter_prototype import response  # noqa: E402

NODES = ["s1", "b1", "s2", "b2", "l1", "s3", "s4", "m1", "out", "m2"]
CAPACITORS = ["bp1_c1", "bp1_c2", "bp2_c1", "bp2_c2", "lp_c1", "lp_c2",
              "n1_c1", "n1_c2", "n1_cx", "n2_c1", "n2_c2", "n2_cx"]


def network(frequency, caps, k, k_in, g_out=0.0, c_node=0.0):
    """Differential transfer from the filter input to its output for capacitors caps (F)."""
    index = {name: number for number, name in enumerate(NODES)}
    size = len(NODES)
    result = []
    for f in np.atleast_1d(frequency):
        s = 2j * np.pi * f
        y = np.zeros((size, size), complex)
        source = np.zeros(size, complex)

        def ota(into, gain, control):
            # current gain * v(control) into node 'into'; control 'in' is the filter input
            if control == "in":
                source[index[into]] += gain
            else:
                y[index[into], index[control]] -= gain

        def cap(node, value):
            y[index[node], index[node]] += s * value

        def coupling(a, b, value):
            # pair of single-ended capacitors from a to b; a == 'in' is the input
            admittance = s * value / 2
            y[index[b], index[b]] += admittance
            if a == "in":
                source[index[b]] += admittance
            else:
                y[index[a], index[a]] += admittance
                y[index[a], index[b]] -= admittance
                y[index[b], index[a]] -= admittance

        for node in NODES:
            y[index[node], index[node]] += g_out + s * c_node

        def biquad(prefix, node1, node2, source_node, c1, c2, k_first, output_low):
            ota(node1, k_first, source_node) if not output_low else ota(node1, k, source_node)
            ota(node1, -k, node1)
            ota(node1, -k, node2)
            ota(node2, k, node1)
            cap(node1, c1)
            cap(node2, c2)

        biquad("bp1", "s1", "b1", "in", caps["bp1_c1"], caps["bp1_c2"], k_in, False)
        biquad("bp2", "s2", "b2", "s1", caps["bp2_c1"], caps["bp2_c2"], k, False)
        biquad("lp", "l1", "s3", "s2", caps["lp_c1"], caps["lp_c2"], k, True)

        def notch(node1, node2, source_node, c1, c2, cx):
            coupling(source_node, node1, cx)
            ota(node1, -k, node1)
            ota(node1, -k, node2)
            ota(node2, k, node1)
            ota(node2, -k, source_node)
            cap(node1, c1)
            cap(node2, c2)

        notch("s4", "m1", "s3", caps["n1_c1"], caps["n1_c2"], caps["n1_cx"])
        notch("out", "m2", "s4", caps["n2_c1"], caps["n2_c2"], caps["n2_cx"])
        result.append(np.linalg.solve(y, source)[index["out"]])
    return np.array(result)


def sectionwise(params, k):
    """Capacitors sized section by section, as if no section loaded another (the fit's start)."""
    f1, q1, f2, q2, f3, q3, fz1, fp1, qp1, fz2, fp2, qp2 = params
    w = lambda f: 2 * np.pi * f
    caps = {"bp1_c1": q1 * k / w(f1), "bp1_c2": k / (q1 * w(f1)),
            "bp2_c1": q2 * k / w(f2), "bp2_c2": k / (q2 * w(f2)),
            "lp_c1": q3 * k / w(f3), "lp_c2": k / (q3 * w(f3))}
    for name, fz, fp, q in (("n1", fz1, fp1, qp1), ("n2", fz2, fp2, qp2)):
        total = q * k / w(fp)
        caps[f"{name}_cx"] = 2 * total * (fp / fz) ** 2
        caps[f"{name}_c1"] = total * (1 - (fp / fz) ** 2)
        caps[f"{name}_c2"] = k / (q * w(fp))
    return caps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("prototype", help="JSON of the placement from filter_prototype.py")
    parser.add_argument("--k", type=float, default=6.5e-6, help="Gm / 2 of galtone_ota, S")
    parser.add_argument("--k-in", type=float, default=13e-6, help="Gm / 2 of galtone_ota_in, S")
    parser.add_argument("--g-out", type=float, default=0.0, help="output conductance a node, S")
    parser.add_argument("--c-node", type=float, default=0.0, help="parasitic capacitance a node, F")
    args = parser.parse_args()

    placement = json.loads(Path(args.prototype).read_text())
    params = [placement[name] for name in ["f_bp1", "q_bp1", "f_bp2", "q_bp2", "f_lp", "q_lp",
                                           "fz_n1", "fp_n1", "q_n1", "fz_n2", "fp_n2", "q_n2"]]
    frequency = np.geomspace(20e3, 3e6, 160)
    target = response(params, frequency) * (args.k_in / args.k)
    start = sectionwise(params, args.k)

    # A finite node conductance bounds the notches' depth, so the fit stops 60 dB below the peak.
    floor = 1e-3 * np.abs(target).max()
    shown = np.abs(target) > 10 * floor

    def error(logscale):
        caps = {name: start[name] * np.exp(x) for name, x in zip(CAPACITORS, logscale)}
        h = network(frequency, caps, args.k, args.k_in, args.g_out, args.c_node)
        # a light pull towards the section-by-section sizes picks one of the equal fits
        return np.concatenate([np.log((np.abs(h) + floor) / (np.abs(target) + floor)),
                               0.3 * np.angle(h[shown] / target[shown]), 0.02 * np.asarray(logscale)])

    fit = optimize.least_squares(error, np.zeros(len(CAPACITORS)), method="lm")
    caps = {name: start[name] * np.exp(x) for name, x in zip(CAPACITORS, fit.x)}
    h = network(frequency, caps, args.k, args.k_in, args.g_out, args.c_node)
    worst = np.max(np.abs(20 * np.log10((np.abs(h) + floor) / (np.abs(target) + floor))))
    for name in CAPACITORS:
        print(f"{name} = {caps[name] * 1e12:.3f}p")
    # each notch's cx is one bank a side
    nominal = sum(caps.values()) + caps["n1_cx"] + caps["n2_cx"]
    print(f"mim_nominal_pf = {nominal * 1e12:.1f}")
    print(f"mim_drawn_pf = {1.30 * nominal * 1e12:.1f}")
    print(f"worst_error_db = {worst:.3f}")


if __name__ == "__main__":
    main()
