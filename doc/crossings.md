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

Every row that these benches feed is met at all three crossings.

| bench | figure | ff_low_supply | ss_passives_low | ff_passives_high | limit |
|---|---|---|---|---|---|
| chain | edge_errors | 0 | 0 | 0 | 0 |
| chain | idd_ua | 277.6 | 271.5 | 251.0 | 440 |
| filter | trim_code at 27 C | 25 | 28 | 4 | no end code |
| filter | rejection_db, worst of 0/27/70 C | 76.2 | 76.5 | 75.7 | 40 |
| filter | passband_spread_db, worst of 0/27/70 C | 1.99 | 2.02 | 2.37 | 3 |
| cmfb | pm_deg | 56.5 | 65.2 | 54.5 | 45 |
| hyst | width45 / 75 / 100 mV, 2 samples | 81.5-82.1 / 135.4-135.8 / 183.2-183.3 | 81.8-81.9 / 135.4-136.1 / 182.8-183.2 | 100.3-100.7 / 165.8-166.3 / 222.7-223.6 | 72-108 / 120-180 / 160-240 |
| preamp | gain at code 11, dB | 24.8 | 25.0 | 26.9 | |
| preamp | common-mode spread over the codes | 0 mV | 0 mV | 0 mV | 50 mV |
| preamp | smallest saturation margin (tail), mV | 216 | 162 | 370 | above 0 |
| limiter | gain_db at 100 kHz | 39.2 | 40.0 | 50.8 | 36 at fast (plan) |
| ota | gm_us, galtone_ota | 14.0 | 15.2 | 11.1 | |
| ota | linear range, ota / wide / input, mV | 67 / 194 / 191 | 59 / 166 / 159 | 56 / 150 / 148 | |

The filter's mismatch rows, with two samples at each crossing, gave 76.9 dB or more of rejection
and 2.82 dB of spread at worst (ff_passives_high, 70 C).

## Findings

- Trim range with mismatch. With the nominal models the codes at 27 C run from 4 (ff_passives_high)
  to 28 (ss_passives_low), so every pairing of res and cap trims without an end code. With the
  mismatch models, both samples at ss_passives_low trimmed to 31, the bank's end, and both at
  ff_passives_high to 6; at tt the five samples of the filter bench in CI trim to 12-16 around the
  nominal 14. The filter rows still hold there (rejection 77.8 dB, spread 1.41-2.35 dB), so no row
  fails, but the bank has no code to spare at that crossing with mismatch. A wider bank (a sixth bit
  or a smaller fixed part) would restore the margin; it changes every bank and the drawn N1, and is
  not done.
- An earlier crossing run, before the filter's Gm was set 3% lower, trimmed ss_passives_low to code
  30 and one mismatch sample to 31 (doc/design-notes.md, "Bank end code at a crossing").
- The preamp's gain at maximum code spans 24.8-26.9 dB over the crossings, against 25.1-26.7 dB at
  the sign-off corners (preamp bench). The highest, 26.9 dB at ff_passives_high, is 0.2 dB over the
  slow corner's, where BP1's input OTA has the least range; at ff_passives_high that OTA's range is
  148 mV against 123 mV at slow (blocker bench), so the margin grows. The limiter keeps 39 dB or more.
