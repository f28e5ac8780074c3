Design review
=============

The plan was reviewed before design work against the requirements and the plan alone. Concrete
cases were worked through it by reading and arithmetic, with no simulation. A second round took the
revised plan after the first whole channel, and a fourth round the bank widening and N1's redraw,
by reading and by rerunning the filter bench. The third round's findings concern the tuning loop
and the sections not drawn before; R3-3 is listed now that every section is drawn; R3-1, R3-2, R3-4 and R3-5 are listed with the
parts of the tuning loop built so far. Each finding that held is
listed with its fix and the test or run that covers it. Figures are from the benches of
``signoff/galtone.toml`` and ``signoff/notch.toml`` in CI's run of commit 8312d36 at the three
corners (tt; slow: ss, 1.62 V, 0 C, res and cap high; fast: ff, 1.98 V, 70 C, res and cap low),
with N1 extracted from its layout and every other block as its schematic, unless a row names
another run (commit 11c614b: all five sections extracted).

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
     - cmfb bench, row cmfb_pm: each OTA kind's lightest and heaviest node, a notch's node 1 and
       the LP's output. 50.1 deg at fast (N2's node 1), met.
   * - DR3
     - A 4-bit bank cannot span +-30% in steps of 4%.
     - medium
     - cap[4:0], fixed 0.68 and 31 units of 0.02 of nominal.
     - filter, sens and blocker benches print trim_code and trim_end_code. Codes 14 (tt), 6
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
     - CI run of .ci/run on a clean clone: row rejection 77.4 dB worst, row passband 2.48 dB
       worst (slow, 0 C), both met. ``doc/crossings.md``: 76.3 dB and 2.81 dB at worst over the
       crossings (ff with passives high, 70 C).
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
     - Row noise: 13.1 nV/rtHz at 27 C and 15.1 at 70 C (tt), met; the noise bench prints each
       block's share (preamp 7.9, N1 5.8, BP1 5.5 at 70 C).
   * - DR10
     - Gains drift with corners and the sensitivity tone may reach the comparator unlimited.
     - medium
     - Levels budgeted at the worst corner; limiter gain 42.7-52.5 dB.
     - sens bench prints comparator_in_mv: 409 (tt), 434 (slow), 356 (fast), each over twice the
       largest half-window.
   * - DR11
     - MIM does not fit in 200 pF as split.
     - medium
     - Filter with banks and compensation, couplings at 2 pF in the limiter.
     - Row mim_total: 183.9 pF at tt with N1 extracted, met (see R4-4 and R4-10).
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
     - Rows ota_headroom and ota_headroom_hf (0.77): 0.60 worst, at slow, met. The ota bench
       and the blocker benches print each kind's range at each corner.
   * - RV2
     - With Gm set by a resistor the bank no longer reaches the fast corner.
     - high
     - A bank of 0.64 + 0.024 code of nominal (C from 0.64 to 1.38), and the filter's Gm set
       by R3 so that the codes centre on the extracted filter (R4-1).
     - filter, sens and blocker benches: codes 8 to 28, trim_end_code 0 at every corner; the
       crossings give 8 to 27, and their mismatch samples 8 to 29, inside the 2 to 29 that the
       bank keeps clear of its ends (``doc/crossings.md``, all five sections extracted). Met.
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
       0.46-0.53 (0.77 allowed), met. Rows rejection_mismatch and passband_mismatch, 5 samples at
       27 and 70 C (CI run of .ci/run): 77.9 dB and 2.58 dB at worst, met.
   * - RV5
     - A replica servo driven by iref sets a chord Gm, not the small-signal Gm.
     - medium
     - No servo: a constant-gm cell whose reference device is the OTA pair's finger at its
       current density sets Gm against 35 kOhm.
     - ota bench: Gm within +0.6/-1.4% from 0 to 70 C at tt; row fbias_startup (0.02% at worst),
       met.
   * - R3-3
     - A ring of full-size dummy units around each of the four new sections' banks, with the wider
       bank, would put the MIM at 226-256 pF.
     - high
     - Each section's banks share one array and one ring of 1 um strips, each grid holds no spare
       place, the fixed parts are counted on the extracted cells, and the LP and N1 are not scaled
       up.
     - Row mim_total with all five sections extracted, every strip counted: 196.1 pF against
       200 pF, met (CI, commit 11c614b).
   * - R3-1
     - The replica OTA's offset, about 2 mV against a 20 mV test voltage, would move the tuning
       decision by about four codes at mid code.
     - high
     - The replica is chopped: at mid-window the test voltage's polarity and the replica bank's
       connection swap together (tune_chop, driven by galtone_ctrl at N/2), and the comparator is
       auto-zeroed during reset.
     - Open: the logic bench checks that tune_chop rises after N/2 of the window's clocks (planted
       fault_search, the chop one clock early, gives failures = 489 in ``benches/logic.py`` on a
       patched copy); the replica's offset deck (``benches/tune_offset.sp``) has not been recorded
       and the replica is not in galtone_top (``signoff/pending``).
   * - R3-2
     - A code tuned at the corner's temperature, compared with a 27 C trim, misses by 1.2 codes at
       fast with no loop error at all.
     - medium
     - The tune bench runs its reference trim search at the run's own temperature; the binding rows
       keep the 27 C code.
     - Built: ``galtone.search.search(..., temperature=...)``, whose unit test gives the gains of a
       reset search at 70 C and never shares a 70 C search with a 27 C one; ``benches/tune.py``
       uses it. Open: the tune bench's rows wait for the replica (``signoff/pending``).
   * - R3-4
     - One register bit both enabled the channel and started a search, so clearing enable would
       start a search with every bias off.
     - high
     - Register 3 holds start (self-clearing, ignored while busy) and busy and done (read only);
       a search runs only on start, and a reset or a cap write ends it with done low.
     - Row logic_bench: 0 failures over 48,281 clocks with 235 searches started, 38 completed and
       197 ended by a cap write or a reset, 449 starts while busy ignored; row logic_reset 0
       unknown bits (``signoff sim signoff/galtone.toml logic``, 2026-12-23).
   * - R3-5
     - The loop's allowances exceeded one code at the high-C end.
     - high
     - The replica takes a window near 128 clocks and each trial weighs the filter's capacitance
       at the trial code less half a unit, so the search rounds to the nearest code.
     - ``model/tune.py``: with half a unit added to each trial, as the plan first read, the search
       returns the code nearest x* - 1 (threshold at code 15.31 gave 14); with half a unit taken
       off it returns 15 (``tests/test_model_tune.py``). The window register's step of two clocks
       leaves up to 0.77% of f0 of calibration residue, against 0.4% in the budget; open until the
       tune bench runs (``signoff/pending``).
   * - R4-1
     - The trim codes were centred on the schematic, where N1 sits 11% under its drawn value, so
       the extracted filter trimmed slow to code 2 and missed passband at 70 C.
     - high
     - R3 from 40.4 to 34.0 um, centring the codes on the filter that signoff simulates, N1
       extracted; 34.5 um once all five sections are drawn.
     - Filter bench (CI, commit 11c614b, every section extracted): codes 14, 6 and 26 at tt, slow
       and fast, 13-15 on the five tt samples; rows passband and passband_mismatch met (2.62 dB and
       2.57 dB at worst). ``make crossings``: 5-27, its mismatch samples 6-28
       (``doc/crossings.md``). Model bench at slow: 0.104 dB, met.
   * - R4-2
     - The undrawn sections had no wiring on their banks, so drawing each would move the codes
       again.
     - high
     - Each undrawn bank carries wire loads scaled from N1's extraction, its fixed part reduced to
       match; the loads go when the section is drawn.
     - Filter bench at tt: code 9 without the loads, 8 with them (R3 at 40.4 um). With all five
       sections drawn and extracted, their wire loads gone: codes 13, 6 and 26 at tt, slow and
       fast at R3 35.0 um (filter bench, 2026-12-23) against 13, 5 and 25 at 35.0 um with N1 alone
       drawn, so one code at most; CI at 34.5 um: 14, 6 and 26, tt samples 13-15 (commit 11c614b).
   * - R4-3
     - Rows met before N1's redraw were listed as pending, so CI was green on a regression.
     - high
     - The four rows are mended (R4-1, R4-4); no row of ``signoff/galtone.toml`` is in
       ``signoff/pending``.
     - CI run of .ci/run on a clean clone: ``signoff run signoff/galtone.toml`` ends SIGNOFF PASS.
   * - R4-4
     - Full-size dummy rings put the MIM at 206.9 pF; N2's compensation took 6.6 pF.
     - high
     - N1's banks share one array a side in a ring of 1 um strips; N2's compensation squares at
       34 um (2.4 pF a side) against the cmfb and notch2loop margins.
     - Row mim_total: 183.9 pF at tt, met. Row cmfb_pm: 50.1 deg, N2's node 1 at fast, met;
       notch2loop on the schematic: 76.5 deg or more at every corner. ``signoff run
       signoff/notch.toml``: SIGNOFF PASS, notch_cmfb_pm 60.7 deg at fast, fault_layout caught.
   * - R4-5
     - Five sections drawn as five floorplans is most of the layout effort.
     - medium
     - Two floorplans (notch, biquad), each a build function taking a bank table and an OTA list;
       the array function already takes a bank table (N1's shared arrays).
     - ``make layout`` writes all five cells from ``build_notch`` (N1, N2) and ``build_biquad``
       (BP1, BP2, LP), which share the array, row, OTA and CMFB functions; N1's shapes stayed the
       same polygon by polygon. The five configurations end SIGNOFF PASS in CI (commit 11c614b).
   * - R4-6
     - Capacitor groups written with m= share one mismatch draw.
     - medium
     - Every kit MIM with m=N also takes mf=N.
     - ``signoff extract signoff/notch.toml galtone_notch1`` matches with mf; rows
       rejection_mismatch and passband_mismatch met in CI after the change (77.9 dB, 2.58 dB; blocker samples 0 edge errors).
   * - R4-7
     - Wire loads to ground cannot stand for a bank's wiring and would load node 1's common mode
       with several pF.
     - high
     - A load across each bank and a share to vss on each side; the cmfb bench opens the LP's
       output loop with its loads and N1 after it.
     - cmfb bench (CI): the LP's output loop 58.6 deg at worst. The lploop bench on the
       schematic had shown 43.5 deg at fast on that loop, mended by 0.3 pF split capacitors.
   * - R4-8
     - N1's wiring fraction does not carry to other unit sizes.
     - medium
     - Each estimate is scaled by the bank's unit side: 0.65 um / side across, 0.31 um / side to
       vss a side, of the bank at code 16.
     - The wire loads in each section cell; against the extraction the drawn banks came out 1-2
       units a half lighter at codes 2 and 29 and heavier at mid codes (N2, BP1, BP2, LP, design
       notes), so each fixed part was recounted on its extracted cell.
   * - R4-9
     - Shrinking the units to place a bank for extraction narrows its range.
     - medium
     - Fixed units removed, never the unit shrunk: 24 to 17 fixed units a half.
     - The crossing run trims from 8 to 27 with every pairing of res and cap, 8-29 with mismatch,
       all five sections extracted (``doc/crossings.md``, 2026-12-23).
   * - R4-10
     - The MIM budget left out the spare places inside each grid.
     - medium
     - N1's grids hold their units and no spare place; the budget note counts every dummy.
     - Row mim_total with every section drawn and every dummy strip counted: 196.1 pF (CI, commit
       11c614b); 3.9 pF left for the tuning replica (design notes, "MIM with every section
       drawn").
   * - R4-11
     - Grouped MOSFETs share one mismatch draw as grouped MIMs do.
     - medium
     - Every kit MOSFET with m=N also takes mult=N (constant-gm core, tail diode, OTA pairs and
       loads, mirrors, switches).
     - LVS of N1 matches with mult; the mismatch rows of the filter and blocker benches run after
       the change (77.9 dB, 2.58 dB; blocker samples 0 edge errors).
   * - X1
     - ff, 1.62 V, 70 C, res and cap high: passband 3.12 dB at code 5.
     - low
     - Notches placed on the extracted filter: fixed parts six (N1) and four (N2) units a half
       fewer.
     - Corner kept in ``make crossings``: 1.88 dB, met.
