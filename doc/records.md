# Long records

The records below are too long for CI, so they run on the system model (`model/`) as make targets.
Each takes its parameters from the model bench at tt (`signoff sim signoff/galtone.toml model
--corner tt --out build/records/model_tt`), which fits every stage to block runs. Each record
writes a CSV, whose first comment line names the command that made it and whose second names the
capacitor code it ran with, and a plot. We ran each once, at tt, at code 10000, with N1 extracted
and the other blocks as schematics (commit da87194; the model bench now simulates all five sections
extracted); the CSVs in `doc/` come from those runs, before the code had its own line.

## Model

The model takes from its block runs at the corner:

| stage | parameters | block run |
|---|---|---|
| preamp | .ac at gain 11 from the 2 kOhm source, fitted as a gain and a pole; linear range from a DC sweep; noise with the source and the filter's input coupling | loaded by the input coupling and BP1 |
| coupling | fitted first-order high-pass | the same run |
| BP1, BP2, LP, N1, N2 | poles and zeros fitted to each section's .ac; input-referred noise at 100 kHz | each section driven at vcm from galtone_fbias, loaded by the sections after it and the limiter input, code 10000 or the run's `--at code=N` |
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
kHz, with gain 11, hysteresis 00 and no noise, as in the transistor benches, and code 10000 (the
transistor benches hold their trim code, 16 at tt). The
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
## The tuning decision

`model/tune.py` is the decision of the tuning loop (architecture, "Automatic tuning"): the replica
integrator, its comparator and the search, from the replica's figures, so that the records can run
at the code the loop would choose and the loop's budget in percent of f0 (review R3-5) can be
checked on its equations before `galtone_tune` is simulated. Its figures come as JSON:

| figure | meaning |
|---|---|
| `gm` | the replica OTA's transconductance as its bank sees it (S): differential current into the bank per volt of differential input |
| `go` | the OTA's differential output conductance across the bank (S); 0 for a lossless integrator |
| `unit` | one unit of the replica's bank (F) |
| `fixed` | the bank's fixed part, in units; the filter's fixed-to-step ratio is 0.64 / 0.024 = 26.67 |
| `a` | reference over test voltage, from the resistor string |
| `vt` | test voltage, differential (V) |
| `window` | k, the window register, 16 unless given: N = 96 + 2 k clocks of 50 ns |
| `offset` | the OTA's input offset (V), 0 unless given |
| `trial` | units switched in during each trial, +0.5 unless given |

A missing, non-numeric or non-finite figure, or one outside its range, fails by name.

The replica resets, then integrates for T = N Tclk with the chop at N/2: Vt's polarity and the bank's
connection swap together, so in the bank's own sense, from v(0) = 0,

    C dv/dt = gm (Vt + Vos) - go v        0 < t < T/2
    C dv/dt = gm (Vt - Vos) - go v        T/2 < t < T

    v(T) = A Vt (1 - e^-2x) - A Vos (1 - e^-x)^2,        A = gm / go,  x = go T / (2 C)

on a trial's bank C = unit (fixed + t + trial). Lossless, v(T) = gm Vt T / C. The offset's share is
A Vos (1 - e^-2x) unchopped; the chop leaves tanh(x / 2) of it. The comparator keeps the trial bit
when v(T) > a Vt (the time constant C / gm is under T / a: more C is needed), from cap[4] down to
cap[0]. The threshold is the bank C* on which v(T) = a Vt: with r = Vos / Vt and u = 1 - e^-x,
(1 + r) u^2 - 2 u + a / A = 0, so

    u = (a / A) / (1 + sqrt(1 - (1 + r) a / A)),        C* = go T / (-2 ln(1 - u))

(C* = gm T / a lossless), and x* = C* / unit - fixed in the filter's code. A trial code t is kept when
t + trial < x*, so the search returns the largest code under x* - trial, within 0 and 31; an ideal
loop lands on the code nearest x*. The filter's f0 follows 1 / (fixed + code): a code c lies
100 ((fixed + x) / (fixed + c) - 1) percent of f0 above a continuous code x, and one step is
100 / (fixed + c) percent (2.34% at code 16, 1.83% at 28). `python3 -m model.tune FILE` prints each
trial and `window_clocks`, `threshold_pf`, `threshold_code` (x*), `tune_code`, `ideal_code`, their
distance from the threshold in percent of f0, `code_step_percent`, `window_step_percent` (one step
of k), `lossy_percent` (the target's f0 against a lossless integrator's) and `peak_trial_mv`;
`--code` prints the code alone.

`tests/cases/replica_plan.json` holds the plan's figures (gm 1.66 uS, a quarter of the filter's 13.3
uS as K = Gm / 2; A = 100; a = 4 for 1.6 us in 128 clocks; Vt 20 mV; its unit, 62 fF, set so that the
search returns tt's trim, 14). On them the model gives threshold code 15.31 (2.603 pF), tuned code
14, ideal code 15, one step of k 1.54% of f0, the lossy integration 2.05% and the largest trial
voltage 95 mV (model, `python3 -m model.tune tests/cases/replica_plan.json`). These are not
`galtone_tune`'s figures, which its own runs will give.

What the equations give for the budget, whatever the replica's figures:

- One step of k is two clocks, so the target moves 100 x 2 / (N + 2) = 1.54% of f0 at N = 128, and
  N's calibration at tt can leave up to half of it, 0.77%. The plan counts 0.4% (half a clock).
- With half a unit in each trial (`trial` +0.5), a kept trial t means x* > t + 1/2, so the search
  returns the code nearest x* - 1, one under the nearest. N's calibration at tt absorbs that code
  there, but then the replica's threshold sits one unit above the filter's in a bank of fixed + code
  units, which at a code c leaves 100 (1 / (fixed + c_tt) - 1 / (fixed + c)) percent of f0 with the
  replica tracking the filter: +0.56% at fast's code 26 and -0.60% at slow's 6, for 14 at tt. With
  half a unit out of each trial (`trial` -0.5, or a fixed part one unit under the filter's ratio),
  the search returns the code nearest x* and the term vanishes (unit test).
- The lossy integration puts the target's f0 -ln(1 - a/A) / (a/A) - 1 above a lossless one's, about
  a / 2A: 2.59%, 2.05% and 1.63% at A = 80, 100 and 125 with a = 4; each 10% of A moves it 0.2%.
- The chop leaves tanh(x/2), about a / 4A, of the offset's share: 1% at A = 100, so 2 mV of offset
  on 20 mV moves the target by 0.1% of f0 where it would move it 10% unchopped.

## The filter at another code

The model bench fits the sections at code 10000. There are two ways to the filter at another code.

- From the equations, `chain.at_code(parameters, code)`: every pole and zero of a gm-C section is a
  Gm over a C, so with every capacitor in the bank each section's response moves by the bank's
  ratio, H_code(s) = H_16(s (0.64 + 0.024 code) / (0.64 + 0.024 x 16)). It does not scale the
  capacitors outside the banks: the OTAs' and CMFB sense devices' own on every node, the switches'
  (one size for every bit), the differential share of the LP's, N1's and N2's compensation squares
  (0.15 pF of the LP's C2, 1.2 pF of N2's C1) and the wiring between sections; nor do the drawn
  banks follow 0.64 + 0.024 code exactly. The sections' input noise is kept as fitted.
- Block runs at the code: `signoff sim signoff/galtone.toml model --corner tt --at code=N` holds the
  filter's code pins at N in every block run and in the IP's .ac, and the parameters name their
  `code`. A run takes under a minute at tt (37-45 s).

The cost of the scaling, from the model bench at tt run at codes 2, 6, 14, 16, 18, 26 and 29 (the
command above with `--out build/codes/tt_N -j1`) and `python3 -m model.codes` (the code-16 run's
sections scaled to each code against that code's .ac; each section's largest pole error, scaled
over run, and the whole filter's largest gain error from 60 to 140 kHz; model against schematic
blocks with the sections extracted):

| code | BP1 | BP2 | LP | N1 (notch) | N2 (notch) | filter, 60-140 kHz | filter, 100 kHz |
|---|---|---|---|---|---|---|---|
| 2 | -1.0% | -0.4% | +3.8% | +9.0% (+3.9%) | +6.1% (-0.3%) | 0.81 dB | -0.43 dB |
| 6 | -1.3% | -1.5% | +0.6% | +4.4% (+1.1%) | +2.6% (-1.5%) | 0.44 dB | -0.26 dB |
| 14 | -0.4% | -0.4% | -0.7% | +0.8% (-0.0%) | +0.6% (-0.2%) | 0.12 dB | -0.12 dB |
| 18 | -0.2% | -0.2% | -0.8% | -0.9% (-0.7%) | -0.5% (+0.0%) | 0.12 dB | +0.09 dB |
| 26 | -0.9% | -1.6% | -4.2% | -5.2% (-3.7%) | -4.1% (-1.7%) | 1.48 dB | +0.25 dB |
| 29 | -1.2% | -2.1% | -5.3% | -6.5% (-4.7%) | -5.1% (-2.2%) | 2.41 dB | -0.02 dB |

The band-pass sections follow the bank within 2.1%; the poles of the LP and the notches move less
than the bank at both ends, as capacitance outside the banks makes them. So the records run on
block runs at their code: the tuned code lies wherever the corner puts it (6 to 26 over the
sign-off corners at 27 C), where the scaling misses by up to 2.4 dB, while a model bench run at the
code costs under a minute. A record may still scale by two codes at most from its block runs
(within 0.12 dB at 14 and 18); farther, it stops and names the model bench run to make.

## Records at the tuned code

`make ber REPLICA=FILE` and `make blocker-table REPLICA=FILE` take the code from `python3 -m
model.tune FILE --code`, run the model bench at it (`--at code=N`) and pass `--replica FILE` to the
record; `python3 -m model.ber` and `python3 -m model.blocker_table` also take `--code N`. Without
either, both run at code 10000 as before. The CSV's second comment line names the code, where it
came from and whether the sections were scaled, and the blocker table's checks name the transistor
benches' trim code.

The long records were not rerun at a tuned code. A short case of the option path, on the plan's
figures at tt (model against the transistor blocker benches at their trim code): `make
records-model REPLICA=tests/cases/replica_plan.json` ran the model bench at code 14 (37 s); `python3
-m model.ber` on its parameters with `--replica tests/cases/replica_plan.json --bits 2000` wrote

    # cap code 01110 (14), the model's tuning decision on tests/cases/replica_plan.json (window k 16, N 128, threshold code 15.31); sections from block runs at code 14

and `python3 -m model.blocker_table` with `--levels 0 35 --offsets 300` the same line, with 0 edge
errors in its four cells and at both checks, where the model at code 14 gave ota_ratio 0.533 and
0.530 against 0.532 and 0.532 from the transistor benches at their trim code 14 (`signoff sim
signoff/galtone.toml blocker blocker_hf --corner tt --samples 0`, schematic blocks with the sections
extracted, 3 min 26 s on two cores). From the code-16 parameters the same command scales the
sections to 14 and says so; `--code 26` on them stops.
