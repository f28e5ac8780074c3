# Design review

The plan was reviewed before design work by readers who had only the requirements and the plan, and
who worked concrete cases through it by hand. A second round of cases came later, from reading the plan
and the specification. Each finding that held is listed with the test or run that covers it and its
status. Figures are schematic simulations; the run that gives each is named.

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| DR1 | Periods cut half a period before the first rising edge put every falling edge on a boundary; silent lead-ins and runts went uncounted | high | periods start a quarter period before the first rising edge and reach back to the window start; a vdd/2 crossing without a full swing is an error | tests/test_edges.py: edges jittered by 0.05 T, a runt, a silent lead-in, a missing and an extra pair, twice the frequency, an inverted output, no edge | passes |
| DR2 | Two or three CMFB loops in parallel on one node cross near 27 MHz with 27 degrees, and their offsets fight | high | one galtone_cmfb on each integrating node drives the loads of every OTA on it; compensation from each OTA output to the load gate line | cmfb bench, row cmfb_pm, lightest and heaviest node | 59.3 deg at fast, 63.9 at tt, 67.4 at slow: met |
| DR3 | A 4-bit bank cannot span +-30% in steps of 4% | medium | cap[4:0], fixed 0.68 and 31 units of 0.02 of nominal | filter, sens and blocker benches print trim_code and trim_end_code | codes 19 (tt), 12 (slow), 27 (fast); no end code |
| DR4 | An interferer at three times the tone can be tested at a benign phase | high | the blocker bench sets the interferer's phase from its own .ac so that it meets the wanted tone at the limiter input at the worst phase | row blocker | 0 edge errors at every corner; the interferer reaches the limiter 50-55 dB under the wanted tone |
| DR5 | BP1's input OTA cannot hold the interferer at the slow corner | high | galtone_ota_in at 12 uA, W/L 0.625, the only OTA that sees the raw input | ota bench (linear_in_mv), row ota_linear | 134 mV at slow; ratio 0.67 at slow: met |
| DR6 | The three corners do not reach the filter's f0 extremes | medium | filter rows at 0, 27 and 70 C at every corner; the code is trimmed at 27 C and held (R2-2) | row rejection and passband | rejection 77.0 dB at worst; passband spread 3.18-3.32 dB at 70 C: open, in signoff/pending. The crossings outside CI are not run yet |
| DR7 | A gain-code change steps the preamp's output common mode | high | gain switched by source degeneration at a fixed load | preamp bench (row preamp_cm); gainstep bench (row gain_step) | common-mode spread under 0.1 mV at every corner; 0 edge errors 100 us after a change from 01 to 11 at tt |
| DR8 | The limiter's common mode puts an NMOS comparator with PMOS loads into triode at slow | high | NMOS pair on res_high_po loads in galtone_comp, window as a resistor ratio | hyst bench through a real limiter stage at its common mode, 20 mismatch samples a corner | all widths inside their rows |
| DR9 | The filter's noise share does not hold with 0 dB in the filter | high | BP1 gain from galtone_ota_in (2.9 times the loop OTAs' Gm) | noise bench prints each block's share | 25.6 nV/rtHz at 27 C, of which the sections after BP1 give 21.7 and the preamp 11.0: open, in signoff/pending |
| DR10 | Gains drift with corners and the sensitivity tone may reach the comparator unlimited | medium | levels budgeted at the worst corner; limiter gain 42.7-52.5 dB | sens bench prints comparator_in_mv | 376 mV (tt), 428 (slow), 240 (fast), all over twice the largest half-window |
| DR11 | MIM does not fit in 200 pF as split | medium | filter with banks 150 pF, couplings 50 pF | mim bench (row mim_total) | filter 150.1 pF, couplings 43.0, total 193.0: the filter is 0.1 pF over its share of the plan |
| R2-1 | An interferer above 1 MHz could add edges while every row passes | high | the blocker bench runs also at the odd harmonic from 1 to 3 MHz that the filter passes most, at the worst phase | blocker_hf bench (row blocker_hf) at every corner | 1.1 MHz, 68-72 dB under the wanted tone at the limiter, 0 edge errors |
| R2-2 | Retrimming at each temperature hides the filter's drift with a fixed code | high | filter, sens and blocker benches search the code at 27 C and hold it at the run's temperature | rows rejection, passband, sensitivity, blocker | rejection holds (77 dB); passband spread reaches 3.32 dB at 70 C: open, in signoff/pending |
