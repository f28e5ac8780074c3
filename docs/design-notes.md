# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and
corner that gave them; all are schematic simulations.

## Preamp pair without tail headroom

The first preamp used a standard-threshold NMOS pair (W 200 / L 1). At the mixer's common mode of
vdd/2 its source sat near 0.3 V at tt and below 0.2 V at ss, 0 C and 1.62 V, so the tails had no room.
The pair is now nfet_01v8_lvt (W 400 / L 1), whose source sits near 0.25 V at the slow corner.

## Resistive load drop at 26 dB

A gain of 20 from a resistively loaded pair needs RL times the branch current equal to 20 / (gm/ID),
over 1 V at gm/ID 17, which leaves the output below the source at 1.62 V. PMOS bleed sources now carry
about 13 uA of each branch's 30 uA, so the 45 kOhm load drops 0.76 V at tt (preamp bench: output
common mode 1.04 V at tt, 0.78 V at slow).

## Notch feed-forward loads the section before it

Capacitors sized section by section from the prototype gave a 60-140 kHz response 4 dB off the
prototype's, with the low-pass and the first notch wrong. Each notch's Cx runs from the previous
section's integrating node into its own node 1, so it loads that node with a frequency-dependent
admittance. tools/filter_fit.py now fits all twelve capacitors at once on the filter's nodal equations,
which match the prototype within 0.12 dB.

## Filter MIM over budget at 3 uA

With the 3 uA OTA (Gm 19.4 uS) the capacitors fitted to the placement came to about 195 pF drawn,
against 150 pF. The regular OTA now runs at 2 uA with W/L 0.5 (Gm 13.7 uS at tt, linear range 57 mV),
and the fit gives 112 pF nominal, 146 pF drawn with the bank, plus 6.3 pF of common-mode Miller
capacitors.

## Common-mode compensation inside the CMFB

Compensation capacitors inside galtone_cmfb formed a second loop that a break at vcmfb does not cut,
and the measured loop gain showed a right-half-plane pole. Capacitors from each OTA output to vcmfb
put every path through the break, and make the load gate line the loop's dominant pole (cmfb bench:
59-67 degrees at the three corners).

## Limiter coupling bias

With the couplings biased at vdd/2 the limiter tails fell to 0.11 V at the slow corner. The bias
divider now sits at 0.6 vdd, which leaves the tails 0.30 V.

## Hysteresis read at the comparator pins

The comparator's feedback resistors load its driver, so the pins jump when out switches. Reading the
switching instant at vdd/2 made the 100 mV window 19 mV wider; the hyst bench reads the instant where
out leaves its rail (10% or 90% of vdd).

## Trim temperature lost at every reset

The trim search sets `option temp=27` and then changes the code with `alterparam` and `reset`. A reset
restores the deck's `.temp`, so a search run at 70 C quietly trimmed at 70 C. The search now sets the
temperature again after every reset, and a unit test checks the order of the two lines.

## Passband spread at 70 C with the code held

The code is trimmed at 27 C and held, as a factory trim would be. With the fixed reference current
the OTAs' Gm falls 7.7% from 27 to 70 C and rises 5.6% at 0 C (ota bench at tt), so f0 follows, and
the 140 kHz edge slides into the skirt. The placement from `tools/filter_prototype.py --qmax 1.5
--drift 0.08` predicts 2.44 dB of spread at f0 x 0.92 on ideal integrators; the transistor filter gives
3.18-3.32 dB at 70 C at the three corners (filter bench), 1.9-2.0 dB at 0 C. Placements that hold
2 dB over a 9-10% drift (`--qmin 0.7 --drift 0.09`) need 167-173 pF of drawn MIM once fitted, over the
filter's 150 pF, and some fit the nodal equations only within 3 dB. The row stays open.

## Noise above 20 nV/rtHz

The noise bench gives 25.6 nV/rtHz at 27 C and 31.3 at 70 C. Each filter OTA has about 90 nV/rtHz
at its input (thermal and 1/f at 2 uA, ota bench), and the eighteen OTAs after BP1 add up to about
21.7 nV at the IP's input, because BP1 gives only about 4 dB at 100 kHz (its centre is 60 kHz). The
preamp adds 11.0 nV, of which the bleed sources are a fifth. Raising the OTAs' Gm lowers their noise
but raises every integrating capacitor in proportion, against the MIM budget; more gain in BP1 raises
the interferer at the next OTAs' inputs. The row stays open.

## OTA gain on a node under 46 dB

Each OTA alone has 48-49 dB of gm over its output conductance (ota bench), but two or three outputs
share an integrating node, and the node's gain falls to about 42.5 dB, or 41.7 dB on BP1's node 1 with
galtone_ota_in (slow corner). The nfet's Early voltage levels off near 27 V at L 8 um and beyond, so
longer devices do not help. The notches still give 77 dB of rejection (filter bench), so the plan's
46 dB figure is not needed for the rows; it is kept here as a known shortfall.

## Filter Gm set against a resistor

The passband row missed at 70 C because the OTAs' Gm followed the fixed reference current (see
Passband spread at 70 C with the code held). galtone_fbias is now a constant-gm cell. Its reference
device is the OTA input pair's (nfet, L 8, same current density), and a 36 kOhm res_high_po sets
gm R = 0.94 at every corner. Every tail is mirrored from the cell, so the pair's Gm follows 1/R, and
only the resistor's +0.5e-3/K is left. The ota bench gives +0.8% at 0 C and -1.6% at 70 C at tt,
+0.6/-1.3% at slow and +1.0/-1.9% at fast. Gm at tt, 27 C is 12.9 uS, 5.5% under the old 13.7 uS,
so the trim codes at slow and fast are 4 and 29 and neither stops on an end code. The filter bench
then gives a passband spread of 2.2 dB or less at 0, 27 and 70 C at all three corners.

The tails now carry less current at high res and more at low res, so the OTAs' linear range moves
with the corner. At slow and 0 C it is 48 mV (galtone_ota) and 113 mV (galtone_ota_in), down from
54 and 134 mV, and the blocker bench at slow gives an ota_linear_ratio of 0.78 (0.67 before). That
is inside the row's 1.0 but over the plan's 0.77 for each OTA. The cell draws 10.6 uA from vdd at tt
besides the 5 uA into ib, and the chain bench gives 214 uA for the whole IP.

## Common-mode reference low at the slow corner

With the constant-gm bias the vcm replica's current fell with the tails, by 24% at slow and 0 C.
vcm dropped from 1.04 to 0.96 V there, and galtone_ota_in's tail from 0.17 to 0.14 V (ota bench).
The replica's source resistor is now 125 kOhm instead of 100 kOhm. That tail then sits at 0.16 V at
slow and 0 C (saturation voltage 0.08 V) and 0.24 V at fast and 70 C, with vcm from 0.99 to 1.10 V.

## Constant-gm cell at zero current

A constant-gm cell has a second operating point at zero current. With the kick switch XM8 held
off, the startup bench left the cell at zero after both the 10 us and the 1 ms ramp at tt (100%
error), while the operating point on a steady supply found the running state. A DC operating
point therefore shows nothing about start-up. The kick from the ib pin stays on until the cell's
sense mirror carries more than 0.43 uA, and the cell then runs within 10 us of the end of a 10 us
ramp at every corner.

## Trapezoidal ringing in the startup bench

The first startup deck read 0.6% of settling error at the slow corner. The tail current alternated
by plus and minus 0.6% from one time step to the next, which is integration ringing and not the
circuit. The deck now uses gear integration and reads 0.02%.

## OTA linear range read from a stray sweep point

At fast and 0 C the ota bench prints linear_mv = 30 and linear_in_mv = 30. In that run one point
of the DC sweep near -31 mV lands off the curve for both OTAs at once, and the derivative there
falls below 0.9 of its value at zero. The same circuit, rerun with other vectors saved, gives a
smooth sweep with 55 and 134 mV. The first cut's run had the same fault (linear_in_mv = 95 at fast
and 0 C). The bench still takes the 0.9 crossing from the raw derivative.
