"""Pole-zero placement of the composite notched filter from ideal integrators.

Two band-pass biquads, a peaking low-pass and two low-pass notches, placed for the largest equal
rejection from 300 kHz to 3 MHz with the 60-140 kHz passband held within a set spread. The result seeds
the transistor filter, whose placement is then tuned on the transistors.
"""
import argparse
import json

import numpy as np
from scipy import optimize

PASSBAND = (60e3, 140e3)
STOPBAND = (300e3, 3e6)
CENTRE = 100e3


def bandpass(s, w0, q):
    return (w0 / q) * s / (s * s + s * w0 / q + w0 * w0)


def lowpass(s, w0, q):
    return w0 * w0 / (s * s + s * w0 / q + w0 * w0)


def notch(s, wz, wp, q):
    return (wp / wz) ** 2 * (s * s + wz * wz) / (s * s + s * wp / q + wp * wp)


def response(params, f):
    s = 2j * np.pi * np.asarray(f)
    f1, q1, f2, q2, f3, q3, fz1, fp1, qp1, fz2, fp2, qp2 = params
    w = lambda x: 2 * np.pi * x
    return (bandpass(s, w(f1), q1) * bandpass(s, w(f2), q2) * lowpass(s, w(f3), q3)
            * notch(s, w(fz1), w(fp1), qp1) * notch(s, w(fz2), w(fp2), qp2))


def figures(params, scale=1.0):
    """Rejection and passband spread in dB with every pole and zero moved by the factor scale."""
    fp = np.linspace(*PASSBAND, 81) / scale
    fs = np.geomspace(*STOPBAND, 400) / scale
    ref = abs(response(params, [CENTRE / scale])[0])
    gp = 20 * np.log10(abs(response(params, fp)) / ref)
    gs = 20 * np.log10(abs(response(params, fs)) / ref)
    return -gs.max(), gp.max() - gp.min()


def cost(x, spread_max, drift, drift_spread_max, drift_up):
    rejection, spread = figures(x)
    penalty = 50 * max(0.0, spread - spread_max)
    for scale in (1 - drift, 1 - drift / 2, 1 + drift_up / 2, 1 + drift_up):
        moved_rejection, moved_spread = figures(x, scale)
        rejection = min(rejection, moved_rejection)
        penalty += 50 * max(0.0, moved_spread - drift_spread_max)
    return -rejection + penalty


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spread", type=float, default=1.5, help="passband spread allowed, dB")
    parser.add_argument("--drift", type=float, default=0.0,
                        help="relative f0 drift of a held trim code that the placement must survive")
    parser.add_argument("--drift-up", type=float, help="upward drift, if not the same as --drift")
    parser.add_argument("--drift-spread", type=float, default=2.5, help="passband spread allowed under drift, dB")
    parser.add_argument("--qmax", type=float, default=2.5, help="largest section Q allowed")
    parser.add_argument("--qmin", type=float, default=0.5, help="smallest section Q allowed")
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--out", help="write the placement to this JSON file")
    args = parser.parse_args()

    drift_up = args.drift if args.drift_up is None else args.drift_up
    q = (args.qmin, args.qmax)
    bounds = [(60e3, 160e3), q, (60e3, 160e3), q, (80e3, 250e3), q,
              (300e3, 600e3), (100e3, 300e3), q, (350e3, 1500e3), (100e3, 300e3), q]
    result = optimize.differential_evolution(cost, bounds, args=(args.spread, args.drift, args.drift_spread, drift_up), seed=args.seed,
                                             maxiter=300, popsize=20, tol=1e-8, polish=True)
    rejection, spread = figures(result.x)
    for scale in (1 - args.drift, 1 + drift_up):
        moved_rejection, moved_spread = figures(result.x, scale)
        print(f"at f0 x {scale:.3f}: rejection {moved_rejection:.2f} dB, passband spread {moved_spread:.2f} dB")
    names = ["f_bp1", "q_bp1", "f_bp2", "q_bp2", "f_lp", "q_lp",
             "fz_n1", "fp_n1", "q_n1", "fz_n2", "fp_n2", "q_n2"]
    placement = {name: float(value) for name, value in zip(names, result.x)}

    # The lower band-pass goes first: it takes more off the interferer before the next OTAs.
    if placement["f_bp1"] > placement["f_bp2"]:
        for key in ("f", "q"):
            placement[f"{key}_bp1"], placement[f"{key}_bp2"] = placement[f"{key}_bp2"], placement[f"{key}_bp1"]
    placement["generated_by"] = ("tools/filter_prototype.py --qmin {} --qmax {} --drift {} --drift-up {} "
                                 "--drift-spread {} --seed {}".format(args.qmin, args.qmax, args.drift, drift_up,
                                                                      args.drift_spread, args.seed))
    text = json.dumps(placement, indent=1) + "\n"
    print(text, end="")
    if args.out:
        with open(args.out, "w") as file:
            file.write(text)
    print(f"rejection_db = {rejection:.2f}")
    print(f"passband_spread_db = {spread:.2f}")


if __name__ == "__main__":
    main()
