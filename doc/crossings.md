# Crossings

The sign-off corners pair slow process with low supply, cold and high passives, and fast process
with high supply, hot and low passives. We ran each block's shortest bench once at the pairings that
those corners leave out, before closing the corners:

| corner | process | vdd | temp | res and cap |
|---|---|---|---|---|
| ff_low_supply | ff | 1.62 V | 70 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |

The run is `make crossings`, which calls `signoff sim crossings/galtone.toml preamp ota cmfb limiter
hyst filter chain --corner ff_low_supply,ss_passives_low,ff_passives_high --samples 2`. The
configuration includes `signoff/galtone.toml`, so N1 is simulated extracted and every other block as
its schematic. The filter bench runs at 0, 27 and 70 C with the code trimmed at 27 C and held.
`--samples 2` is the smallest mismatch run that signoff takes; it gives the hysteresis rows their
figures and adds two samples of the filter's mismatch rows. The slow corner (ss, 1.62 V, 0 C, passives
high) is one of the sign-off corners and runs in CI.

## Results

The run below was made by `make crossings` on 2026-12-22, on commit 6ba5740, which centres the trim codes
(R3 at 34.0 um, N1 drawn with shared arrays and narrow dummy strips, the other four sections with
their wiring estimates), 10 min 16 s on 8 cores. Every row that these benches feed is met at all
three crossings, and every code lies from 2 to 29.

| bench | figure | ff_low_supply | ss_passives_low | ff_passives_high | limit |
|---|---|---|---|---|---|
| chain | edge_errors, nominal and 2 samples | 0 | 0 | 0 | 0 |
| chain | idd_ua | 288.6 | 282.4 | 258.1 | 440 |
| filter | trim_code at 27 C | 25 | 28 | 5 | 2 to 29 |
| filter | trim_code at 27 C, 2 mismatch samples | 26, 27 | 29, 29 | 6, 6 | 2 to 29 |
| filter | rejection_db, worst of 0/27/70 C | 77.8 | 77.9 | 76.3 | 40 |
| filter | passband_spread_db, worst of 0/27/70 C | 1.87 | 2.22 | 2.81 | 3 |
| filter | mismatch samples: rejection_db / passband_spread_db, worst | 78.8 / 2.10 | 75.9 / 2.17 | 78.1 / 2.69 | 40 / 3 |
| cmfb | pm_deg (lowest loop) | 56.5 | 67.8 | 49.0 | 45 |
| cmfb | pm_deg of the LP's output loop | 61.6 | 67.8 | 60.7 | 45 |
| hyst | width45 / 75 / 100 mV, 2 samples | 81.5-82.1 / 135.6-135.8 / 183.2-183.3 | 81.6-81.9 / 135.8-136.1 / 182.8-183.4 | 100.3-100.7 / 165.7-166.3 / 222.8-223.7 | 72-108 / 120-180 / 160-240 |
| preamp | gain at code 11, dB | 24.8 | 25.0 | 26.9 | |
| preamp | common-mode spread over the codes | 0 mV | 0 mV | 0 mV | 50 mV |
| preamp | tail saturation margin, mV | 216 | 162 | 370 | above 0 |
| limiter | gain_db at 100 kHz, 2 samples | 37.9-39.2 | 38.6-40.0 | 49.5-50.8 | 36 at fast (plan) |
| ota | gm_us of galtone_ota, 2 samples | 14.5-14.7 | 15.7-15.9 | 11.5-11.6 | |
| ota | linear range, ota / wide / input, mV | 69 / 204 / 197 | 60 / 164 / 163 | 58 / 157 / 152 | |

The lowest CMFB margin at every crossing is N2's node 1 with its input held at vcm, the heaviest
case of that loop.

## Findings

- Trim range. With the nominal models the codes at 27 C run from 5 (ff_passives_high) to 28
  (ss_passives_low); the sign-off corners give 14 (tt), 6 (slow) and 26 (fast). The mismatch
  samples add one code at each crossing: 6 at ff_passives_high, and 29 at ss_passives_low, the top
  of the range 2 to 29 that the bank keeps clear of its ends. The five tt samples of the filter bench
  trim to 13-15. The codes were centred on the filter as signoff simulates it, N1 extracted; a run
  before that (R3 at 40.4 um) trimmed the schematic to 4-25 and the extracted filter about four codes
  lower, with slow on code 2 (design notes, "Trim codes centred on the schematic").
- Passband at ff_passives_high. The largest spread, 2.81 dB (2.69 dB on the mismatch samples), is at
  70 C on code 5, where a step is 3.3% of C. It is under 3 dB, and it is the crossing's low code, not
  temperature alone, that sets it: the same corner gives 2.22 dB at 27 C.
- The preamp's gain at maximum code spans 24.8-26.9 dB over the crossings, against 25.1-26.7 dB at
  the sign-off corners (preamp bench). The highest, 26.9 dB at ff_passives_high, is 0.2 dB over the
  slow corner's, where BP1's input OTA has the least range; at ff_passives_high that OTA's range is
  152 mV, so the margin grows. The limiter keeps 37.9 dB or more.
