"""BER of noncoherent FSK at 75 kbps through the receiver model, beside Pb = 0.5 exp(-Eb/2N0)."""

import argparse
import csv
import math
import sys

import numpy as np

from model import chain, discriminator
from model.parameters import ParameterError, load
from model.tune import TuneError, record_code
from model.receiver import Receiver

BIT_RATE = 75e3
TONES = (62.5e3, 137.5e3)
SAMPLES_PER_BIT = 80
RATE = BIT_RATE * SAMPLES_PER_BIT
EBN0_DB = list(range(4, 15))
BITS = 1_000_000
BLOCK = 20_000
SEED = 11
# bits at the start of each run, while the couplings settle, are not counted
SETTLE_BITS = 40
TRAINING_BITS = 400
TRAINING_EBN0_DB = 12


class Link:
    """Bits to the decisions of the discriminator on the receiver's limited output (or, without a
    receiver, on the input itself), one block at a time."""

    def __init__(self, receiver, delay, peak, sigma, rng):
        self.receiver, self.delay, self.peak, self.sigma, self.rng = receiver, delay, peak, sigma, rng
        self.phase = self.rng.uniform(0, 2 * math.pi)
        self.leftover = np.empty(0)

    def __call__(self, bits):
        samples, self.phase = discriminator.waveform(bits, RATE, BIT_RATE, TONES, self.peak, self.phase)
        if self.sigma:
            samples = samples + self.rng.normal(0.0, self.sigma, samples.size)
        if self.receiver is not None:
            output, _ = self.receiver(samples)
            samples = 2 * output / self.receiver.vdd - 1
        if self.delay:
            dropped = min(self.delay, samples.size)
            samples, self.delay = samples[dropped:], self.delay - dropped
        stream = np.concatenate([self.leftover, samples])
        whole = stream.size // SAMPLES_PER_BIT * SAMPLES_PER_BIT
        self.leftover = stream[whole:]
        return discriminator.decide(stream[:whole], RATE, BIT_RATE, TONES)


def delay_of(parameters, density):
    """Bit timing of the receiver: the delay (samples) that decodes a clean training run best."""
    rng = np.random.default_rng(SEED)
    bits = rng.integers(0, 2, TRAINING_BITS)
    peak = discriminator.amplitude(10 ** (TRAINING_EBN0_DB / 10), density, BIT_RATE)
    samples, _ = discriminator.waveform(bits, RATE, BIT_RATE, TONES, peak)
    output, _ = Receiver(parameters, RATE)(samples)
    output = 2 * output / parameters["corner"]["vdd"] - 1

    best = None
    for delay in range(2 * SAMPLES_PER_BIT):
        energies = discriminator.energies(output[delay:], RATE, BIT_RATE, TONES)
        decided = np.argmax(energies, axis=1)
        count = decided.size
        errors = int(np.count_nonzero(decided[SETTLE_BITS:] != bits[SETTLE_BITS:count]))
        chosen = energies[np.arange(count), bits[:count]]
        margin = float(np.mean((2 * chosen - energies.sum(axis=1))[SETTLE_BITS:] / energies.sum(axis=1)[SETTLE_BITS:]))
        if best is None or (errors, -margin) < (best[1], -best[2]):
            best = (delay, errors, margin)
    return best


def count_errors(link, rng, bits):
    """Errors in the given number of bits, after the settling bits."""
    total = bits + SETTLE_BITS
    errors = decided = 0
    pending = np.empty(0, dtype=np.int64)
    while decided < total:
        block = rng.integers(0, 2, BLOCK)
        pending = np.concatenate([pending, block])
        got = link(block)
        wanted, pending = pending[:got.size], pending[got.size:]
        index = decided + np.arange(got.size)
        counted = (index >= SETTLE_BITS) & (index < total)
        errors += int(np.count_nonzero(got[counted] != wanted[counted]))
        decided += got.size
    return errors


def interval(errors, bits):
    """Approximate 95% interval of the error rate: normal about the count, 3/bits when none."""
    if errors == 0:
        return 0.0, 3.0 / bits
    spread = 1.96 * math.sqrt(errors)
    return max(errors - spread, 0.0) / bits, (errors + spread) / bits


def gap_db(ebn0_db, rates, target=1e-3):
    """Eb/N0 (dB) at which the rates fall through the target, less the theory's, by log interpolation;
    None if they do not."""
    theory_db = 10 * math.log10(-2 * math.log(2 * target))
    for k in range(1, len(rates)):
        if rates[k - 1] > target >= rates[k] > 0:
            low, high = math.log10(rates[k - 1]), math.log10(rates[k])
            share = (math.log10(target) - low) / (high - low)
            return ebn0_db[k - 1] + share * (ebn0_db[k] - ebn0_db[k - 1]) - theory_db
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.ber", description=__doc__)
    parser.add_argument("--parameters", required=True, help="model_parameters.json of the model bench")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--command", required=True, help="the command that made the record, for its CSV")
    tuned = parser.add_mutually_exclusive_group()
    tuned.add_argument("--replica", help="JSON of galtone_tune's figures: run at the model's tuning decision "
                                         "(python3 -m model.tune)")
    tuned.add_argument("--code", type=int, help="run at this cap code")
    parser.add_argument("--bits", type=int, default=BITS)
    arguments = parser.parse_args(argv)

    try:
        parameters, code_words = record_code(load(arguments.parameters), arguments.replica, arguments.code)
    except (ParameterError, TuneError) as error:
        print(f"ber: {error}", file=sys.stderr)
        return 1
    print(code_words, flush=True)
    density = chain.noise_density(parameters)
    delay, training_errors, margin = delay_of(parameters, density)
    print(f"noise {1e9 * density:.2f} nV/rtHz, bit delay {delay} samples ({1e6 * delay / RATE:.2f} us), "
          f"training errors {training_errors}, margin {margin:.2f}", flush=True)

    rows = []
    for ebn0_db in EBN0_DB:
        ebn0 = 10 ** (ebn0_db / 10)
        peak = discriminator.amplitude(ebn0, density, BIT_RATE)
        sigma = discriminator.noise_sigma(density, RATE)
        row = {"ebn0_db": ebn0_db, "peak_uv": 1e6 * peak, "bits": arguments.bits,
               "theory": float(discriminator.theory(ebn0))}
        for name, receiver, link_delay in (("receiver", Receiver(parameters, RATE), delay), ("alone", None, 0)):
            rng = np.random.default_rng([SEED, ebn0_db, 0 if receiver else 1])
            link = Link(receiver, link_delay, peak, sigma, rng)
            errors = count_errors(link, rng, arguments.bits)
            low, high = interval(errors, arguments.bits)
            row.update({f"{name}_errors": errors, f"{name}_ber": errors / arguments.bits,
                        f"{name}_low": low, f"{name}_high": high})
        rows.append(row)
        print(f"{ebn0_db:3d} dB: receiver {row['receiver_errors']:7d}, alone {row['alone_errors']:7d} errors "
              f"in {arguments.bits} bits; theory {row['theory'] * arguments.bits:.1f}", flush=True)

    gaps = {name: gap_db(EBN0_DB, [row[f"{name}_ber"] for row in rows]) for name in ("receiver", "alone")}
    for name, gap in gaps.items():
        print(f"{name}: {'no crossing' if gap is None else f'{gap:.2f} dB'} from the theory at BER 1e-3")
    write_csv(arguments.csv, arguments.command, parameters, code_words, density, delay, rows, gaps)
    plot(arguments.png, rows)
    return 0


def write_csv(path, command, parameters, code_words, density, delay, rows, gaps):
    corner = parameters["corner"]
    describe = lambda gap: "no crossing" if gap is None else f"{gap:.2f} dB"
    with open(path, "w", newline="") as handle:
        handle.write(f"# made by: {command}\n")
        handle.write(f"# {code_words}\n")
        handle.write(f"# model parameters from the model bench at {corner['name']}; FSK {BIT_RATE / 1e3:g} kbps, "
                     f"tones {TONES[0] / 1e3:g} and {TONES[1] / 1e3:g} kHz, {RATE / 1e6:g} MHz sampling, "
                     f"white input noise {1e9 * density:.2f} nV/rtHz (source and IP, model), seed {SEED}, "
                     f"bit delay {delay} samples, first {SETTLE_BITS} bits of each run not counted\n")
        handle.write(f"# distance from the theory at BER 1e-3: receiver {describe(gaps['receiver'])}, "
                     f"discriminator alone {describe(gaps['alone'])}\n")
        fields = ["ebn0_db", "peak_uv", "bits", "theory", "receiver_errors", "receiver_ber", "receiver_low",
                  "receiver_high", "alone_errors", "alone_ber", "alone_low", "alone_high"]
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def plot(path, rows):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    ebn0 = np.array([row["ebn0_db"] for row in rows])
    dense = np.linspace(ebn0[0], ebn0[-1], 200)
    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    axis.semilogy(dense, discriminator.theory(10 ** (dense / 10)), "k-", label="0.5 exp(-Eb/2N0)")
    for name, style, label in (("alone", "s--", "discriminator alone"), ("receiver", "o-", "receiver model")):
        rates = np.array([row[f"{name}_ber"] for row in rows])
        low = np.array([row[f"{name}_low"] for row in rows])
        high = np.array([row[f"{name}_high"] for row in rows])
        shown = rates > 0
        bars = np.array([rates - np.maximum(low, rates / 10), high - rates])[:, shown]
        line = axis.errorbar(ebn0[shown], rates[shown], yerr=bars, fmt=style, ms=4, capsize=2, label=label)
        # no error in the run: the 95% upper bound
        axis.plot(ebn0[~shown], high[~shown], "v", color=line[0].get_color(), ms=5)
    axis.set_xlabel("Eb/N0 (dB)")
    axis.set_ylabel("bit error rate")
    axis.set_ylim(1e-7, 0.5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"FSK {BIT_RATE / 1e3:g} kbps, {rows[0]['bits']} bits a point", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
