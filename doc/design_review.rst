Design review
=============

The plan was reviewed before design work against the requirements and the plan alone. Concrete
cases were worked through it by reading and arithmetic, with no simulation. A second round took the revised plan after the
first whole channel. Each finding that held is listed with its fix and the test or run that covers
it. Figures are from ``signoff sim`` runs of the benches of ``signoff/galtone.toml`` and
``signoff/notch.toml`` at the three corners (tt; slow: ss, 1.62 V, 0 C, res and cap high; fast:
ff, 1.98 V, 70 C, res and cap low), with N1 extracted from its layout and every other block as
its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status and figure
   * - DR1
     - Periods cut half a period before the first rising edge put every falling edge on a
       boundary; silent lead-ins and runts went uncounted.
     - high
     - Periods start a quarter period before the first rising edge and reach back to the window
       start; a vdd/2 crossing without a full swing is an error.
     - ``tests/test_edges.py``: jittered edges, a runt, a silent lead-in, a missing and an extra
       pair, twice the frequency, an inverted output, no edge. Passes.
   * - DR2
     - Two or three CMFB loops in parallel on one node cross near 27 MHz with 27 degrees, and
       their offsets fight.
     - high
     - One ``galtone_cmfb`` on each integrating node drives the loads of every OTA on it.
     - cmfb bench, row cmfb_pm: each OTA kind's lightest and heaviest node and a notch's node 1.
       54.8 deg at fast, met.
   * - DR3
     - A 4-bit bank cannot span +-30% in steps of 4%.
     - medium
     - cap[4:0], fixed 0.68 and 31 units of 0.02 of nominal.
     - filter, sens and blocker benches print trim_code and trim_end_code. Codes 14 (tt), 5
       (slow), 26 (fast), no end code.
   * - DR4
     - An interferer at three times the tone can be tested at a benign phase.
     - high
     - The blocker bench sets the interferer's phase from its own .ac (see RV3 for where).
     - Row blocker: 0 edge errors at every corner, the interferer 47.6-52.1 dB under the wanted
       tone at the stage that decides the crossings.
   * - DR5
     - BP1's input OTA cannot hold the interferer at the slow corner.
     - high
     - ``galtone_ota_in`` at 12 uA, W/L 0.625, the only OTA that sees the raw input.
     - Row ota_linear: 0.64 at slow, met; BP1's input OTA has 123 mV of range there.
   * - DR6
     - The three corners do not reach the filter's f0 extremes.
     - medium
     - Filter rows at 0, 27 and 70 C at every corner, with the code trimmed at 27 C and held;
       crossings outside CI.
     - CI run of .ci/run on a clean clone, N1 extracted on the 0.024-step bank: row rejection
       75.6 dB worst, met; row passband 3.03 dB at slow, 70 C, missed (listed in
       ``signoff/pending``). ``doc/crossings.md`` holds the crossing run made before that bank.
   * - DR7
     - A gain-code change steps the preamp's output common mode.
     - high
     - Gain switched by source degeneration at a fixed load.
     - Rows preamp_cm (spread under 0.01 mV at every corner) and gain_step (0 edge errors at tt),
       met.
   * - DR8
     - The limiter's common mode puts an NMOS comparator with PMOS loads into triode at slow.
     - high
     - NMOS pair on res_high_po loads in ``galtone_comp``, window as a resistor ratio.
     - hyst bench through a real limiter stage, 20 mismatch samples a corner. All widths inside
       their rows.
   * - DR9
     - The filter's noise share does not hold with 0 dB in the filter.
     - high
     - The gain sits in BP2 (RV1), the preamp runs at 44 uA a side.
     - Row noise: 13.2 nV/rtHz at 27 C and 15.2 at 70 C (tt), met; the noise bench prints each
       block's share (preamp 7.9, N1 6.0, BP1 5.5 at 70 C).
   * - DR10
     - Gains drift with corners and the sensitivity tone may reach the comparator unlimited.
     - medium
     - Levels budgeted at the worst corner; limiter gain 42.7-52.5 dB.
     - sens bench prints comparator_in_mv: 409 (tt), 434 (slow), 357 (fast), each over twice the
       largest half-window.
   * - DR11
     - MIM does not fit in 200 pF as split.
     - medium
     - Filter with banks and compensation, couplings at 2 pF in the limiter.
     - Row mim_total: 206.9 pF at tt with N1 extracted on the 0.024-step bank and its four
       full-size dummy rings, missed (listed in ``signoff/pending``); 191.5 pF on the schematic.
   * - R2-1
     - An interferer above 1 MHz could add edges while every row passes.
     - high
     - The blocker bench also runs at the odd harmonic from 1 to 3 MHz that the filter passes
       most, at the worst phase.
     - Row blocker_hf: 1.1 MHz, 68.6-70.0 dB under the wanted tone, 0 edge errors at every
       corner.
   * - R2-2
     - Retrimming at each temperature hides the filter's drift with a fixed code.
     - high
     - Filter, sens and blocker benches search the code at 27 C and hold it.
     - Rows rejection, passband, sensitivity and blocker, met at every corner.
   * - RV1
     - Gain after BP1 overloads the next OTAs at slow.
     - high
     - BP2 carries the gain with ``galtone_ota_in`` at its input; every OTA that reads BP1's
       output, BP2's nodes or the LP's first node is ``galtone_ota_wide`` (2.3 times the linear
       range); the LP and notches keep a DC gain of 1.
     - Rows ota_headroom and ota_headroom_hf (0.77): 0.64 worst, at slow, met. The ota bench
       and the blocker benches print each kind's range at each corner.
   * - RV2
     - With Gm set by a resistor the bank no longer reaches the fast corner.
     - high
     - Nominal Gm 8% low (12.6 uS at tt against 13.7).
     - filter, sens and blocker benches: codes 5 to 26, trim_end_code 0 at every corner; the
       crossings give 4 to 28. Met with the nominal models. With mismatch, both samples at ss
       with passives low trim to 31, the bank's end, while the rows still hold: listed in
       ``doc/crossings.md``, no wider bank built.
   * - RV3
     - The blocker's worst phase is taken where the crossings are not decided.
     - high
     - The phase comes from the .ac at the input of the first limiter stage whose wanted tone at
       sensitivity exceeds its linear range.
     - blocker and blocker_hf print phase_stage (2 at slow, 3 at tt and fast) and the phase;
       ``tests/test_receive.py`` checks the rule through a known 20 kHz coupling. Passes.
   * - RV4
     - DC gain after the band-passes multiplies OTA offsets.
     - high
     - Gain in BP2 only; the LP and notches at a DC gain of 1.
     - Rows blocker_mismatch and ota_linear_mismatch, 3 samples at tt: 0 edge errors, ratio
       0.48-0.52 (0.77 allowed), met. Rows rejection_mismatch and passband_mismatch, 5 samples at
       27 and 70 C (CI run of .ci/run, N1 extracted on the 0.024-step bank): 76.3 dB, met, and
       3.18 dB at tt, 70 C, sample 4, missed (listed in ``signoff/pending``).
   * - RV5
     - A replica servo driven by iref sets a chord Gm, not the small-signal Gm.
     - medium
     - No servo: a constant-gm cell whose reference device is the OTA pair's finger at its
       current density sets Gm against 37 kOhm.
     - ota bench: Gm within +0.6/-1.4% from 0 to 70 C at tt; row fbias_startup (0.02% at worst),
       met.
