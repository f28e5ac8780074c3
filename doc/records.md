# Long records

The records below are too long for CI, so they run on the system model (`model/`) as make targets.
Each takes its parameters from the model bench at tt (`signoff sim signoff/galtone.toml model
--corner tt --out build/records/model_tt`), which fits every stage to block runs with N1 extracted
and the other blocks as schematics. Each record writes a CSV, whose first comment line names the
command that made it, and a plot. We ran each once, at tt.

## Model

The model takes from its block runs at the corner:

| stage | parameters | block run |
|---|---|---|
| preamp | .ac at gain 11 from the 2 kOhm source, fitted as a gain and a pole; linear range from a DC sweep; noise with the source and the filter's input coupling | loaded by the input coupling and BP1 |
| coupling | fitted first-order high-pass | the same run |
| BP1, BP2, LP, N1, N2 | poles and zeros fitted to each section's .ac; input-referred noise at 100 kHz | each section driven at vcm from galtone_fbias, loaded by the sections after it and the limiter input, code 10000 |
| filter OTAs | linear range of each OTA kind (incremental Gm at 90%) | DC sweep, outputs held at vcm |
| limiter stage | gain and limiting level from a DC sweep, pole and couplings from .ac, noise | loaded by the next coupling and stage |
| comparator | rising and falling trip points at hysteresis 00 | slow triangle through a limiter stage |

In the time-domain receiver the preamp and each section's input OTA are a tanh with their
small-signal gain and linear range, the sections are their fitted transfer functions (bilinear),
each limiter stage is a tanh of its gain and limiting level behind its coupling, and the comparator
switches at its two trip points. The output is counted by `galtone/edges.py`, as in the transistor
benches.

The model bench gives the 100 kHz gain from the IP input to the filter output within 0.011 dB of the
transistor .ac at tt, 0.093 dB at slow and 0.044 dB at fast (row `model`, limit 1 dB).

## Blocker table

`make blocker-table` runs the model bench and the transistor `blocker` and `blocker_hf` benches at
tt (`--samples 0`), then `python3 -m model.blocker_table`. The wanted tone is 119 uV peak at 100
kHz, with gain 11, hysteresis 00 and code 10000, and no noise, as in the transistor benches. The
interferer runs from 0 to 45 dB above the wanted tone in 5 dB steps, at 300, 450, 700, 1000, 1100,
1300, 1450, 1700, 2100, 2350, 2500 and 3000 kHz. Each cell is the worst of four random phases from
seed 7 and, where the offset is an odd harmonic of the wanted tone, the phase that the blocker
benches' worst-phase rule gives. Each cell gives the edge errors from 200 to 400 us and the largest
peak on a filter section's input or the filter output over the linear range of the narrowest OTA on
that node.

Results are in `doc/blocker_table.csv` and `doc/blocker_table.png`.

- The model finds no edge error in any of the 120 cells, up to 45 dB at every offset.
- From 20 dB up, BP1's input OTA is the node nearest its limit at every offset. Its peak is
  0.48-0.50 of the linear range at 30 dB, 0.84-0.88 at 35 dB, 1.48-1.54 at 40 dB and 2.60-2.71 at 45
  dB, so the specification's invariant (no filter OTA outside its linear range) holds to about 36
  dB.
- Above 36 dB the verdicts rest on the tanh that stands for BP1's input OTA and are not checked on
  transistors.

The model agrees with the transistor benches at the specification's level (3.77 mV), so nothing was
mended:

| point | transistors (tt) | model |
|---|---|---|
| blocker, 300 kHz, worst phase | 0 edge errors, ota_linear_ratio 0.500 | 0 edge errors, 0.501 |
| blocker_hf, 1100 kHz, worst phase | 0 edge errors, ota_linear_ratio 0.498 | 0 edge errors, 0.498 |

## BER at 75 kbps

`make ber` runs the model bench and then `python3 -m model.ber`. Binary FSK at 75 kbps with tones at
62.5 and 137.5 kHz (one bit period apart, so orthogonal) drives the receiver model with white noise
of 12.89 nV/rtHz at the input, the model's input-referred density with the source. The signal level
sets Eb/N0 from 4 to 14 dB. The discriminator correlates the limited output with both tones in
quadrature over each bit and picks the larger energy. Its bit timing is the delay that decodes a
clean training run best (69 samples, 11.5 us). Every point has 1,000,000 bits from seed 11. The same
discriminator also runs alone on the clean signal plus the same noise.

Results are in `doc/ber.csv` and `doc/ber.png`.

| Eb/N0 | theory | discriminator alone | receiver model |
|---|---|---|---|
| 8 dB | 2.13e-2 | 2.42e-2 | 4.80e-2 |
| 10 dB | 3.37e-3 | 4.56e-3 | 1.28e-2 |
| 12 dB | 1.81e-4 | 4.23e-4 | 1.65e-3 |
| 14 dB | 1.76e-6 | 1.3e-5 | 9.1e-5 |

At a BER of 1e-3 the receiver model needs 1.44 dB more Eb/N0 than Pb = 0.5 exp(-Eb/2N0), and the
discriminator alone 0.39 dB more.

- The discriminator's own loss comes from the tones, which complete 0.83 and 1.83 cycles a bit: each
  correlator also sees the tone's image, so a bit's energy depends on its phase. With tones of one
  and two cycles a bit the same discriminator meets the theory within the count's statistics (unit
  test).
- The receiver's further 1.05 dB comes from the limiter and comparator, not the filter. A run of the
  same model with the discriminator on the filter output (200,000 bits, not part of the record) gave
  4.5e-3 at 10 dB and 5.9e-4 at 12 dB, close to the discriminator alone.