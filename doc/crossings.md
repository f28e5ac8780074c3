# Crossings

The sign-off corners pair slow process with low supply, cold and high passives, and fast process
with high supply, hot and low passives. Each block's shortest bench runs once at the pairings that
those corners leave out:

| corner | process | vdd | temp | res and cap |
|---|---|---|---|---|
| ff_low_supply | ff | 1.62 V | 70 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |

The run is `make crossings`, which calls `signoff sim crossings/galtone.toml preamp ota cmfb limiter
hyst filter chain --corner ff_low_supply,ss_passives_low,ff_passives_high --samples 2`. The
configuration includes `signoff/galtone.toml`, so the five filter sections are simulated extracted
and every other block as its schematic. The filter bench runs at 0, 27 and 70 C with the code trimmed at 27 C and held.
`--samples 2` is the smallest mismatch run that signoff takes; it gives the hysteresis rows their
figures and adds two samples of the filter's mismatch rows. The slow corner (ss, 1.62 V, 0 C, passives
high) is one of the sign-off corners and runs in CI.

## Results

The run below was made by `make crossings` on 2026-12-23, on commit f525d83, with all five filter
sections drawn and extracted (R3 at 34.5 um), 22 min 33 s on this machine's 8 cores (106 CPU-minutes
of user time) while a CI run shared the cores. Every row that these benches feed is met at all three
crossings, and every code lies from 2 to 29.

| bench | figure | ff_low_supply | ss_passives_low | ff_passives_high | limit |
|---|---|---|---|---|---|
| chain | edge_errors, nominal and 2 samples | 0 | 0 | 0 | 0 |
| chain | idd_ua | 283.0 | 271.6 | 254.3 | 440 |
| filter | trim_code at 27 C | 26 | 27 | 5 | 2 to 29 |
| filter | trim_code at 27 C, 2 mismatch samples | 27, 27 | 28, 28 | 6, 6 | 2 to 29 |
| filter | rejection_db, worst of 0/27/70 C | 77.1 | 75.7 | 75.7 | 40 |
| filter | passband_spread_db, worst of 0/27/70 C | 2.11 | 1.95 | 2.74 | 3 |
| filter | mismatch samples: rejection_db / passband_spread_db, worst | 77.8 / 2.09 | 76.7 / 2.11 | 75.0 / 2.78 | 40 / 3 |
| cmfb | pm_deg (lowest loop) | 55.2 | 66.0 | 48.8 | 45 |
| cmfb | pm_deg of the LP's output loop | 60.6 | 66.0 | 60.4 | 45 |
| hyst | width45 / 75 / 100 mV, 2 samples | 81.5-82.1 / 135.6-135.8 / 183.2-183.3 | 81.6-81.9 / 135.8-136.1 / 182.8-183.4 | 100.3-100.7 / 165.7-166.3 / 222.8-223.7 | 72-108 / 120-180 / 160-240 |
| preamp | gain at code 11, dB | 24.8 | 25.0 | 26.9 | |
| preamp | common-mode spread over the codes | 0 mV | 0 mV | 0 mV | 50 mV |
| preamp | tail saturation margin, mV | 216 | 162 | 370 | above 0 |
| limiter | gain_db at 100 kHz, 2 samples | 37.9-39.2 | 38.6-40.0 | 49.5-50.8 | 36 at fast (plan) |
| ota | gm_us of galtone_ota, 2 samples | 14.4-14.5 | 15.5-15.7 | 11.3-11.5 | |
| ota | linear range, ota / wide / input, mV, 2 samples | 69-70 / 180 / 171-174 | 60-61 / 153 / 142-145 | 57-58 / 139 / 132-134 | |

The lowest CMFB margin at every crossing is N2's node 1 with its input held at vcm, the heaviest
case of that loop.

## Findings

- Trim range. With the nominal models the codes at 27 C run from 5 (ff_passives_high) to 27
  (ss_passives_low); the sign-off corners give 14 (tt), 6 (slow) and 26 (fast). The mismatch
  samples add one code at each crossing: 6 at ff_passives_high and 28 at ss_passives_low, inside
  the range 2 to 29 that the bank keeps clear of its ends. The five tt samples of the filter bench
  trim to 13-15 (CI). Drawing BP1, BP2, the LP and N2 moved the codes by one at most (design
  notes, "Passband at slow, 70 C at the limit with every section extracted"); R3 went from 34.0 to
  34.5 um with them, and the top of the range came down from 29 to 28.
- Passband at ff_passives_high. The largest spread, 2.74 dB (2.78 dB on the mismatch samples), is at
  0 C on code 5, where a step is 3.3% of C and the drawn banks sit furthest from their wire-loaded
  values. It is under 3 dB; the same corner gives 2.54 dB at 27 C.
- The input and wide OTAs, written as their drawn fingers, have less linear range than the single
  devices they replace (143 against 163 mV for the input OTA and 153 against 164 mV for the wide
  one at ss_passives_low); the blocker
  benches' ota_linear row is 0.69 at slow in CI, against its limit of 1.
- The preamp's gain at maximum code spans 24.8-26.9 dB over the crossings, against 25.1-26.7 dB at
  the sign-off corners (preamp bench). The limiter keeps 37.9 dB or more.

### The run before the sections were drawn

On 2026-12-22, commit 6ba5740 (N1 drawn, the other four sections with their wiring estimates, R3 at
34.0 um), the same run trimmed from 5 to 28 with the nominal models and 6 to 29 on its mismatch
samples, with 2.81 dB of passband spread at worst (ff_passives_high, 70 C) and 49.0 deg of CMFB
margin at worst.
