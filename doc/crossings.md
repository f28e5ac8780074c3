# Crossings

The sign-off corners pair slow process with low supply, cold and high passives, and fast process
with high supply, hot and low passives. Each block's shortest bench runs once at the pairings that
those corners leave out:

| corner | process | vdd | temp | res and cap |
|---|---|---|---|---|
| ff_low_supply | ff | 1.62 V | 70 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |
| ff_low_supply_passives_high | ff | 1.62 V | 70 C | high |

The run is `make crossings`, which calls `signoff sim crossings/galtone.toml preamp ota cmfb limiter
hyst filter chain --corner ff_low_supply,ss_passives_low,ff_passives_high,ff_low_supply_passives_high
--samples 2`. The configuration includes `signoff/galtone.toml`, so the five filter sections are
simulated extracted and every other block as its schematic. The filter bench runs at 0, 27 and 70 C
with the code trimmed at 27 C and held. `--samples 2` is the smallest mismatch run that signoff
takes; it gives the hysteresis rows their figures and adds two samples of the filter's mismatch rows.
The slow corner (ss, 1.62 V, 0 C, passives high) is one of the sign-off corners and runs in CI.

## Results

The run below was made by `make crossings` on 2026-12-23, on commit b318655, with all five filter
sections drawn and extracted (R3 at 34.5 um, N1's fixed parts 21 units a half, N2's 19, 23 and 15),
6 min 2 s on this machine's 8 cores (37 CPU-minutes of user time). Every row that these benches feed
is met at all four crossings, and every code lies from 2 to 29.

| bench | figure | ff_low_supply | ss_passives_low | ff_passives_high | ff_low_supply_passives_high | limit |
|---|---|---|---|---|---|---|
| chain | edge_errors, nominal and 2 samples | 0 | 0 | 0 | 0 | 0 |
| chain | idd_ua | 282.9 | 271.6 | 254.3 | 247.2 | 440 |
| filter | trim_code at 27 C | 27 | 27 | 8 | 8 | 2 to 29 |
| filter | trim_code at 27 C, 2 mismatch samples | 28, 29 | 28, 29 | 8, 9 | 8, 8 | 2 to 29 |
| filter | rejection_db, worst of 0/27/70 C | 65.5 | 57.8 | 80.8 | 80.6 | 40 |
| filter | passband_spread_db at 0 / 27 / 70 C | 0.83 / 0.66 / 1.10 | 0.94 / 0.70 / 1.15 | 1.15 / 1.16 / 1.59 | 1.23 / 1.44 / 1.88 | 3 |
| filter | mismatch samples: rejection_db / passband_spread_db, worst | 67.4 / 1.21 | 60.1 / 1.33 | 80.9 / 1.54 | 81.0 / 1.44 | 40 / 3 |
| cmfb | pm_deg (lowest loop) | 56.8 | 66.9 | 50.8 | 51.1 | 45 |
| cmfb | pm_deg of the LP's output loop | 61.6 | 66.9 | 61.7 | 61.7 | 45 |
| hyst | width45 / 75 / 100 mV, 2 samples | 81.5-82.1 / 135.6-135.8 / 183.2-183.3 | 81.6-81.9 / 135.8-136.1 / 182.8-183.4 | 100.3-100.7 / 165.7-166.3 / 222.8-223.7 | 82.4-82.8 / 136.1-136.4 / 182.2-183.4 | 72-108 / 120-180 / 160-240 |
| preamp | gain at code 11, dB | 24.8 | 25.0 | 26.9 | 26.4 | |
| preamp | common-mode spread over the codes | 0 mV | 0 mV | 0 mV | 0 mV | 50 mV |
| preamp | tail saturation margin, mV | 216 | 162 | 370 | 214 | above 0 |
| limiter | gain_db at 100 kHz, 2 samples | 37.9-39.2 | 38.6-40.0 | 49.5-50.8 | 48.3-49.6 | 36 at fast (plan) |
| ota | gm_us of galtone_ota, 2 samples | 14.4-14.5 | 15.5-15.7 | 11.3-11.5 | 11.2-11.3 | |
| ota | linear range, ota / wide / input, mV, 2 samples | 69-70 / 180 / 171-174 | 60-61 / 153 / 142-145 | 57-58 / 139 / 132-134 | 57-58 / 136 / 130-132 | |

The lowest CMFB margin at three crossings is N2's node 1 with its input held at vcm, the heaviest
case of that loop; at ss_passives_low it is the LP's output loop. The sens and blocker benches were
run once more at ff_low_supply_passives_high (`signoff sim crossings/galtone.toml blocker sens
--corner ff_low_supply_passives_high --samples 0`, same commit): 0 edge errors in both, and the
blocker's largest OTA input is 0.563 of its linear range (BP1's input OTA).

## Findings

- Passband at ff_low_supply_passives_high. This pairing of fast process, low supply and heat with
  high passives was first left out. Run on commit f3e5c7e with the corner added (N1's fixed parts
  27 units a half, N2's 23, 27 and 19), the filter bench trimmed it to code 5 and missed the
  passband row at 70 C: 2.52, 2.68 and 3.12 dB at 0, 27 and 70 C, and 3.17 dB on a mismatch
  sample. The notches sat low against the biquads, most at the low codes (design notes, "Passband
  at ff, 1.62 V, 70 C with passives high"). With the notches' fixed parts placed on the extracted
  filter the same corner gives 1.88 dB at worst, and the corner stays in the configuration.
- Trim range. With the nominal models the codes at 27 C run from 8 (ff_passives_high and
  ff_low_supply_passives_high) to 27 (ff_low_supply and ss_passives_low); the sign-off corners
  give 16 (tt), 8 (slow) and 28 (fast). The mismatch samples add one code at most: 9 at
  ff_passives_high and 29 at ff_low_supply and ss_passives_low, the top of the range 2 to 29 that
  the bank keeps clear of its ends. The five tt samples of the filter bench trim to 15-17.
- Rejection. Placing the notches higher took the worst rejection from 75.7 to 57.8 dB
  (ss_passives_low, 0 C), still 11.8 dB over the stretch row's 46 dB.
- The input and wide OTAs, written as their drawn fingers, have less linear range than the single
  devices they replace (143 against 163 mV for the input OTA and 153 against 164 mV for the wide
  one at ss_passives_low); the blocker benches' ota_linear row is 0.68 at slow in CI, against its
  limit of 1.
- The preamp's gain at maximum code spans 24.8-26.9 dB over the crossings, against 25.1-26.7 dB at
  the sign-off corners (preamp bench). The limiter keeps 37.9 dB or more.

### Earlier runs

On 2026-12-23, commit f525d83 (all five sections drawn, N1's fixed parts 27 units a half), the
three crossings of that run trimmed from 5 to 27 with the nominal models and 6 to 28 on their
mismatch samples, with 2.74 dB of passband spread at worst (ff_passives_high, 0 C) and 48.8 deg of
CMFB margin at worst. On 2026-12-22, commit 6ba5740 (N1 drawn, the other four sections with their
wiring estimates, R3 at 34.0 um), the same run trimmed from 5 to 28 with the nominal models and 6 to
29 on its mismatch samples, with 2.81 dB of passband spread at worst (ff_passives_high, 70 C) and
49.0 deg of CMFB margin at worst.
