# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and
corner that gave them. Early entries are schematic runs; since N1 was drawn, a bench that holds the
filter simulates N1 extracted unless the entry says schematic.

## Preamp pair without tail headroom

The first preamp used a standard-threshold NMOS pair (W 200 / L 1). At the mixer's common mode of
vdd/2 its source sat near 0.3 V at tt and below 0.2 V at ss, 0 C and 1.62 V, so the tails had no room.
The pair is now nfet_01v8_lvt (W 400 / L 1), whose source sits near 0.25 V at the slow corner.

## Resistive load drop at 26 dB

A gain of 20 from a resistively loaded pair needs RL times the branch current equal to 20 / (gm/ID),
over 1 V at gm/ID 17, which leaves the output below the source at 1.62 V. PMOS bleed sources now carry
part of each branch's current, so the load drops about 0.76 V at tt (now 26 kOhm carrying 29 of
44 uA; preamp bench: output common mode 1.04 V at tt, 0.82 V at slow).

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

The search has since dropped the reset, which re-built the whole circuit for each code: it sets each
code by `alter` of the static code sources, after one `option temp=27`, and refuses a deck whose code
sources ramp. It prints the levels each code's sources took, and `check()` fails the run unless every
code's bits stand at the supply and every `.ac` ran at 27 C. Every code's operating point failed
plain Newton and fell to gmin stepping, which starts again from zero, so the search sets `option
noopiter` and goes there at once. On the 31 search decks of a CI run (filter, sens, blocker,
blocker_hf, every corner, temperature and sample) it printed the same gains for all 32 codes as the
reset search.

## Passband spread at 70 C with the code held

The code is trimmed at 27 C and held, as a factory trim would be. With the fixed reference current
the OTAs' Gm falls 7.7% from 27 to 70 C and rises 5.6% at 0 C (ota bench at tt), so f0 follows, and
the 140 kHz edge slides into the skirt. The placement from `tools/filter_prototype.py --qmax 1.5
--drift 0.08` predicts 2.44 dB of spread at f0 x 0.92 on ideal integrators; the transistor filter gives
3.18-3.32 dB at 70 C at the three corners (filter bench), 1.9-2.0 dB at 0 C. Placements that hold
2 dB over a 9-10% drift (`--qmin 0.7 --drift 0.09`) need 167-173 pF of drawn MIM once fitted, over the
filter's 150 pF, and some fit the nodal equations only within 3 dB. The row stayed open until the
filter's Gm was set against a resistor (below).

## Noise above 20 nV/rtHz

The first whole channel gave 25.6 nV/rtHz at 27 C and 31.3 at 70 C (noise bench, tt). Each filter
OTA has about 90 nV/rtHz at its input (thermal and 1/f at 2 uA, ota bench), and the eighteen OTAs
after BP1 added about 21.7 nV at the IP's input at 27 C (N1 14.0, LP 12.0, BP2 9.1, N2 6.8), because
the filter ran at about 0 dB after BP1. Raising the OTAs' Gm lowers their noise but raises every
integrating capacitor with it, against the MIM budget.

The gain now sits in BP2, whose input OTA is galtone_ota_in (Gm 2.9 times the loop OTAs'), so every
section after it is referred through about +9 dB more. BP2 is a band-pass, so it has no DC gain to
multiply offsets, and the LP and notches keep a DC gain of 1. With the preamp's own fix below, the
noise bench gives 13.4 nV/rtHz at 27 C and 15.8 at 70 C (tt, schematic), of which the sections
after BP1 give 6.8 at 70 C.

## Interferer on the nodes after the gain

With BP2's gain in place and regular OTAs elsewhere, the slow-corner blocker run put 41 mV of
interferer on the LP's first node (0.76 of a 54 mV range) and 37 mV on BP1's output. Both nodes
now feed only galtone_ota_wide inputs: the galtone_ota topology at W/L 0.23 and 4 uA, with about
galtone_ota's Gm (13.6 uS at tt) and 2.3 times its linear range (133 mV at slow). BP2's loop,
the LP's input and Q OTAs and BP1's Q and forward OTAs are wide; the worst OTA in the slow blocker
run is then BP1's input OTA at 0.59 of its range (blocker bench). The wide OTAs add 18 uA.

## MIM total without the units' m

The drawn notch's banks are unit MIMs with m= counting the units. The mim bench read each device's
capacitance from ngspice's listing and dropped its m, so the total fell from 193 to 168 pF. It now
multiplies by m, and the notch's units give the same capacitance as the capbank they replace
(194.6 pF in all at tt).

## OTA gain on a node under 46 dB

Each OTA alone has 48-49 dB of gm over its output conductance (ota bench), but two or three outputs
share an integrating node, and the node's gain falls to about 42.5 dB, or 41.7 dB on BP1's node 1 with
galtone_ota_in (slow corner). The nfet's Early voltage levels off near 27 V at L 8 um and beyond, so
longer devices do not help. The notches still give 77 dB of rejection (filter bench), so the plan's
46 dB figure is not needed for the rows; it is kept here as a known shortfall.

## Preamp pair at an eighth of its width

The input pair was written as W 50 / L 1 with mult=8, meant as W 400. The kit's mult only scales
the mismatch draw, so each side was one W 50 device at gm/ID 18 (70 C), and its channel noise gave
10.9 of the preamp's 12.4 nV/rtHz (noise bench, tt, 70 C). Every copied kit device now carries m for
its width and mult for its matching draw.

## Preamp noise over its 10 nV/rtHz share

At its full width the pair still left the preamp at 9.9 nV/rtHz (noise bench, tt, 70 C). The kit's
thermal noise model puts about 1.4 times 4kT/gm at the pair's gate in weak inversion, so each side
needs about 1 mS for the pair's share to fall to 7.4 nV. The degeneration switches added about
270 Ohm in series with the input at code 11, and the bleeds ran at gm 110 uS each. The tails now
give 44 uA a side (gm/ID 24, gm 1.06 mS at 27 C), the bleeds 15 uA at gm/ID 7 and L 4, and the
switches are 100 and 50 um wide (42 Ohm at code 11). The preamp gives 7.85 nV/rtHz at 70 C and
6.90 at 27 C (noise bench, tt) and draws 90 uA from vdd plus its 5 uA reference.

A load without bleed was tried first. At 45 uA a side the load's drop left the pair 0.28 V from
drain to source at tt, where its ro of 63 kOhm held code 11 to 25.7 dB, and larger loads
lowered the gain. The bleed keeps the output at 1.04 V at tt and 0.82 V at the slow corner (preamp
bench), with the pair 0.49 V above saturation there.

## Drawn N1: node 1's common-mode loop under 45 degrees

The notchloop bench (galtone_notch1 alone, driven by a real LP section and loaded by N2, each loop
opened at its pins) gives node 1's loop (fb1/g1) 24.2 degrees at tt on the extracted cell, 22.3 at
fast and 28.8 at slow (schematic 25.9, 23.6, 31.4); node 2 holds 70.6-76.2. The Cx banks tie node 1's
common mode to the LP output with 5.3 pF a side, a load that the cmfb bench's differential capacitors
never had, and the node's pole falls near 30 kHz, under the loop's 0.24 MHz crossover. With an ideal
source and no N2 the margin is still 24.4 degrees; without the Cx banks it is 73.7, and without C1 it
does not move. A capacitor from the gate line to vdd made it worse (15.7 degrees at tt), since it
adds a pole without splitting the node's. The fix is a circuit change: XCC1 and XCC2, 0.67 pF from
each output to g1, split the node's pole off as the OTAs' Miller capacitors do, and the CMFB tails
run at a quarter of their current, which lowers every loop's crossover. N2 (galtone_notch, schematic)
has the same loop with 7.5 pF of Cx and the limiter's coupling on its node 1; it gets 3.3 pF a side
(40 um squares), counted as 1.65 pF of its C1, and the cmfb bench now opens that loop too (54.8
degrees at fast). The drawn cell gives node 1 64.4 degrees at tt, 68.1 at slow and 61.1 at fast
(notchloop bench, extracted). The limiter's couplings went from 4.4 to 2.0 pF (16 kHz) to make room
for the compensation in the MIM budget.

## Tail bias pin on the tail rail

The first drawing of galtone_ota put the vbn pin's met2 pad on the tail's met2 rail, which crossed the
same height, and LVS found vbn on three tail nodes. The tail transistor's gate bar now runs left past
the rail, and the pin sits beside it.

## Wire loads refused by LVS

The 1 fF wire-load capacitors (Cw) inside galtone_ota and galtone_cmfb are ideal elements, which the
drawn cell's LVS refuses. They are removed from both cells; the cmfb bench at tt moves from 63.86 to
63.90 degrees, the notchloop schematic run from 25.90 to 25.91.

## OTA Miller capacitors over the device rows

Each galtone_ota drew its two 9 x 9 um common-mode Miller capacitors (XC1, XC2) stacked at the right
of its cell, across the row's met1 rails, their taps and li and the n-well's edge. The kit's rule
capm.10 forbids a capm that straddles nwell, diff, tap, poly, li or met1, but only the kit's
sky130A.lydrc holds it, in a front-end section that is off by default; sky130A_mr.drc, which the
sign-off runs, and Magic's rules do not, so the cell passed with 56 capm.10 edges in all eight
capacitors. The capacitors
now clear every one of those layers: XC1 sits beside the input pair between the vss rail and the
n-well, and XC2 in the middle channel, under XC1 on one plate in the upper row and, in the lower row,
left of it over the loads, with its plate dropping to vcmfb on met3; the OTAs' outn pins moved left
to make room. The cell keeps its 246.5 x 235.3 um. The kit deck's six capm.10 lines, run alone in
KLayout on the cell, give 0 items (56 before); `signoff run signoff/notch.toml` passes, with node
1's loop at 63.6 degrees at tt, 67.4 at slow and 60.2 at fast (notchloop bench, extracted).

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

## Drawn fingers binned apart from the schematic's devices

The first extracted N1 put its notch at 246 kHz where the schematic had 293 kHz (an ac run of N1
alone, driven from vcm). Without the extracted wiring capacitors it still sat at 273 kHz. The layout
draws each OTA device as two fingers (pair W 2, loads W 5.35, tail W 4), and the kit's models bin
a W 2 finger apart from a W 4 device: the fingered tail gives 8% less current and the OTA 7% less
Gm. The schematics of galtone_ota, galtone_cmfb and the bank switches are now written as their
drawn fingers (m=2 on the kit's device), the constant-gm reference and the tail diode use the same
fingers, and galtone_ota_wide was resized to the fingered Gm (12.7 uS at tt, ota bench).

## Drawn banks 10-13% over their value

With the fingers matched, the extracted N1 still sat 10% low: the wiring, the bottom plates and the
switch nodes add 10-13% to each bank at code 16 (fit of the ac run of N1 alone: C2 +12.6%, C1' +10.7%,
Cx +9.7%). Removing units from the extracted netlist showed that fixed parts of 29, 28 and 27 units a
half for Cx, C1 and C2, in place of 34, bring the notch and pole back within 0.7%. The arrays keep
their 10 x 13 grid with the freed places as dummies; the filter bench with N1 extracted then gives
77 dB of rejection and 1.8 dB of spread at tt, 27 C, as the schematic did.

## Bank end code at a crossing

The first crossing run with the resistor-set Gm trimmed ss with res and cap low to code 30 of 31,
and one mismatch sample of the filter bench there to 31, the bank's end. The filter's Gm went 3%
lower (R3 from 35.5 to 36.6 um), and the codes at 27 C now run from 4 to 28 over the three corners
and the crossings.

## Bank too narrow for mismatch

With 5 bits of 0.02 nominal on a fixed part of 0.68, the crossing run's mismatch samples at ss with
passives low trimmed to code 31, the bank's end, so a sample there had no margin left. The step went
to 0.024 of nominal on a fixed part of 0.64 (27 units a half of 0.012 each, 1-16 switched), which
spans 0.64-1.38 of nominal. The first try moved R3 to 34.0 um to centre the codes and made it worse:
a shorter R3 raises the filter's Gm, and a higher Gm needs more capacitance, so the codes went up.
R3 went the other way, to 40.4 um; the filter bench (schematic, 27 C) then trims tt to 13, slow to
5, fast to 24, ss with passives low to 25 and ff with passives high to 4, and its mismatch samples to
6-29, inside 2-29.

## MIM over its row with N1 on the wider bank

Redrawn with the 0.024-step bank (unit sides 5.23, 5.91 and 4.88 um, 27 fixed units a half and seven
dummies in each half's spare places), galtone_notch1 again matches its schematic (signoff run of
signoff/notch.toml: DRC, LVS, notchloop and fault_layout pass), but the mim bench with N1 extracted
counts 206.9 pF at tt against 200 (the schematic, 191.5 pF). The cause is the dummy ring: each of
N1's four arrays is ringed by 50 dummies of a full unit, about 11 pF in all, and each 10 x 13 grid
held seven spare dummies a half beyond its 116 units (12% of a bank).

N1 now has one array on each side of its device rows. Above, the two Cx banks share an array of
8 x 29 units; below, C1 (5.91 um) and C2 (4.88 um) share one ring, each bank 4 x 29 with a 1 um
strip between the two unit sizes. Each bank fills its 4 x 29 grid with no spare place: its A half
takes rows 0 and 2 and its B half rows 1 and 3 as their 180-degree image, so every bit and the
fixed part centre on the bank. The ring is ten strips of 1 um (capm.1's minimum) at the unit gap,
shorted and tied to vss as the old dummies were, so that each edge unit keeps a like neighbour:
2.95 pF against 15.35 pF for the 256 dummy units before. The cell shrank from 251.6 x 239.6 um to
251.8 x 193.6 um.

The first cut moved N1's notch by +1.0% at code 2 (an ac run of the extracted N1 alone), outside
the 0.5% that keeps the trim codes where they are. Two causes were found. Tracks that ran the whole
channel coupled across the section (inn to outp 40 fF, 9 before), which renaming the n-side Cx
halves and reordering the channel slots cured, and each bank lost about 35 fF of direct coupling
between its nodes with the shorter row boundaries. The order of the met2 tracks under each row
(bits 2, 1, the fixed part, 0, 4, 3) restores it: the notch and the pole now sit within 0.32% of the
old cell at codes 2, 16 and 29, and the filter bench at tt trims to the same code. One fixed unit a
half moves f0 by 0.75% at code 2, too coarse to correct with. The mim bench then counts 194.5 pF
with the old sections and, with their wire loads and N2's smaller compensation, 183.9 pF at tt.

Budget for what is still to be drawn, against 200 pF: 16.1 pF are left. The tuning replica takes
about 5 pF, which leaves 11.1 pF for the dummy rings of BP1, BP2, the LP and N2. N1's strips hold
2.3 fF per um of length. With each section's arrays 250 um wide, as N1's are, and no spare places,
the four rings come to about 11.3 pF (BP1 2.9, BP2 2.5, the LP 2.6, N2 3.3 with the strip between
its two unit sizes), 0.2 pF over. The strips between two unit sizes, 0.5 pF in N1 and about 0.6 pF
in N2, are the margin: without them each bank's edge row still faces capm at the unit gap. These
figures are estimates from N1's drawing and must be recounted by the mim bench as each section is
drawn.

## Trim codes centred on the schematic

After N1 was redrawn on the 0.024-step bank, the clean-clone CI run missed passband at slow, 70 C
(3.03 dB) and passband_mismatch at tt, 70 C (3.18 dB), and the model bench gave no value at slow.
R3 had been set on the schematic, where N1 sits about 11% under its drawn capacitance, so the
filter bench trimmed to 13, 6 and 24 (tt, slow, fast) on the schematic but to 9, 2 and 19 with N1
extracted, as signoff simulates it. At code 2 a step is 3.5% of C against 1.8% at code 29, so the
held code at slow left a coarse residue that 70 C then widened, and BP1's fit at slow failed on the
same low code.

The codes are now centred on the filter as signoff/galtone.toml simulates it, with N1 extracted
and the other sections carrying their wiring estimates (next note). R3 went from 40.4 to 34.0 um:
the filter's Gm rises, each corner needs more capacitance, and the codes at 27 C move to 14, 6 and
26 (filter bench, tt, slow and fast). 35.0 um gave 13, 5 and 25. The crossings trim 12 above and
9 below tt, so 34.0 um puts the whole span, 5 to 28, in the middle of 2 to 29. With N1's redrawn
arrays and the LP's split capacitors (below), CI's run gives a worst passband spread of 2.48 dB
(slow, 0 C; 2.43 dB at slow, 70 C), rejection of 77.4 dB or more, and the five tt mismatch samples
trim to 13-15 with 2.58 dB of spread at worst (70 C). The model bench gives 0.006, 0.091 and 0.040
dB at tt, slow and fast.

The shorter R3 raises every filter tail by about 8% (galtone_ota from 1.8 to 1.95 uA, ota bench at
tt). The chain bench's supply current rose from 246.7 to 265.5 uA at tt, still far under 440 uA,
and the input noise fell from 13.89 to 13.08 nV/rtHz at 27 C and from 16.11 to 15.07 at 70 C (noise
bench, tt), since the filter's OTAs gain Gm and their noise referred to the input falls with it.

## Undrawn sections without their wiring

BP1, BP2, the LP and N2 were schematics with no wiring on their banks, while N1's extraction had
shown that drawing adds 11-14% to each bank. Each section would have moved the codes again when
drawn. A load to ground sized for the whole excess would not have done either, since a load on
each side adds only half its value across the node and puts its whole value on the node's common
mode (R4-7). Each undrawn bank now carries a wire load across its nodes and one from each node to
vss, scaled from N1's extracted banks by the unit side, since N1's three arrays keep the fraction
times the side near constant: 0.65 um / side of the bank at code 16 across and 0.31 um / side to vss
a side (N1's C1 gives 0.40 and C2 0.23; the mean is taken). Shrinking the units to hold the value
would have narrowed the bank's range, because the wiring hardly moves with the code, so each bank
instead holds fewer fixed units: 27 a half less round(0.805 um / side x C(16) / 2 units), from 24
in BP1's C1 to 17 in N2's C2. With the loads in, the filter bench trims tt to 8 where it gave 9,
and slow and fast stay at 2 and 19 (R3 at 40.4 um). The cmfb bench gained a section node, the LP's
output with its loads and N1 after it (see "LP output loop under 45 degrees").

## Mismatch drawn for one unit's area

Each bank's fixed part and bits were one kit MIM with m= counting the units, and every MOSFET
copied with m= drew one device's mismatch for the whole group, because the kit scales its mismatch
by the area of one instance times mf (MIM) or mult (MOSFET) and m= copies one draw. The mismatch
samples therefore spread the banks and the constant-gm core by about the square root of the count
too much. Every kit MIM with m=N now also takes mf=N, and every kit MOSFET with m=N takes mult=N.
netgen accepts both parameters (`signoff extract signoff/notch.toml galtone_notch1` matches). The
five tt samples of the filter bench then trim to 13-15 at R3 = 34.0 um in CI's run (8-10 at 40.4 um
before the change, with a sigma of 0.84 codes against 0.89 after; five samples do not resolve the
change).

## N2's compensation capacitors

N2's node-1 loop was compensated with 3.3 pF from each output to its load gates (40 um squares),
five times N1's, which cost 6.6 pF of MIM. The notch2loop bench (N2 driven by N1, schematic) gives
node 1 83 degrees or more at every corner with 34 um squares and 54 at fast with 18 um squares, but
the cmfb bench, which holds N2's input at vcm, is harder: 43.4 degrees at fast with 25 um, 48.7 with
32 and 50.1 with 34. The squares are now 34 um (2.4 pF a side). The 0.46 pF of C1 that they give
up is held by seven more fixed units a half in C1.

## LP output loop under 45 degrees

With the wire loads in and R3 at 34.0 um, the lploop bench (the LP driven by BP2 and loaded by N1,
schematic) gave the output node's loop 45.8 degrees at tt and 43.5 at fast (46.6 at fast before
either change). N1's Cx banks load that node's common mode with 5 pF a side, as they load N1's own
node 1 from the LP. The fix is N1's: 0.3 pF (12 um squares) from each LP output to the node's load
gates split the pole off, and lploop gives 62.0, 66.2 and 58.8 degrees at tt, slow and fast (69.8 at
fast with 18 um squares). The cmfb bench now opens this loop too, with the LP's input at vcm and N1
extracted after it: 58.5 degrees at fast. To the differential signal the pair adds 0.15 pF to C2,
1.2% of it, which is left in place of half a fixed unit a half.

## Demo on a fresh clone

On a fresh clone `make demo` stopped with "there is no file build/layout/galtone_notch1.gds",
because the chain bench simulates N1 from its layout and only `make test` built it. `make demo`
now builds the layout first, and `.ci/run` runs `make demo` before `make test`, as a new user
would.

## Wide OTA against the constant-gm bias

galtone_ota_wide runs at four times galtone_ota's current density, so the constant-gm cell, whose
reference matches galtone_ota, does not hold its Gm: +4% at 0 C and -5.6% at 70 C at tt against
+0.7/-1.4% (ota bench). It sits in BP2 and in parts of BP1 and the LP, and the passband spread with
the code held is still 2.49 dB at worst (filter bench, tt, 70 C), so it is left as is.

## Controller codes frozen in d_cosim

A trial of galtone_ctrl in d_cosim (the controller alone, driven by bench sources through
adc_bridge), built from the RTL without a `timescale`, never moved a code off its reset value.
ivlng steps Icarus in ticks of the simulation's time unit, and without a `timescale` Icarus runs in
its default of 1 s. The RTL now carries `timescale 1ns/1ps`, as the two Icarus testbenches do.

## Two rising edges on each clock edge

With adc_bridge thresholds at 0.3 and 0.7 vdd, the same trial loaded a written gain on the write's
own clock edge (pins at 228 ns for a write on the edge at 225 ns, where 278 ns was due). Between its
thresholds the bridge gives an unknown level, and Icarus takes both 0 to unknown and unknown to 1 as
rising edges, so every clock edge clocked the registers twice. The gain_step bench's bridges now
have one threshold at vdd/2, and the trial then gave 278 ns.

## d_cosim waits on a missing vvp

With the vvp file missing, ngspice printed "Unable to open input file" and then hung in the
transient until it was stopped after 60 s. The gain_step deck builds the vvp in a backquoted
command before tran and quits with status 1 when iverilog fails or is missing.

## Clock edges in a whole-IP transient

Each edge of a 20 MHz clock with 1 ns edges is a breakpoint, and the solver restarts from a small
step after each one. Over the first 30 us of the gain_step deck, a free-running clock gave 15,181
time points and 129 s against 617 points and 15 s without the controller, and the whole 450 us run
had not finished after 23 minutes. Raising trtol back to 7 (ngspice lowers it to 1 when XSPICE
devices are present) gained 5% there. The clock now runs in two bursts, from 0 to 3 us and from 149
to 151 us, around the writes. The whole run then takes 4 min 48 s at trtol 1 (16,833 time points)
and 3 min 1 s at 7 (11,694), against 1 min 53 s before the controller; out's edges after 250 us
move by 33 ns at most between the two, and both give edge_errors = 0 of 19 periods. The deck keeps
trtol at 7, as the other decks have it.

## Section fits with a notch after them

The model first fitted every section as the biquad it is. At tt the LP then missed its .ac by
1.96 dB and 16 degrees, and N1 by 3.3 dB and 20 degrees, and at 100 kHz the two were 1.5 and 0.9 dB
off (model bench). Each of them drives a notch, whose Cx loads its output with sCx (1 - V1/Vin), an
admittance that carries the notch's own poles. A section that drives a notch is now fitted with a
pole pair and a zero pair more. The worst error from 10 kHz to 3 MHz is then 0.10 dB for the LP and
under 0.01 dB for N1, the zero pair that N1 gains sits on N2's poles (220.4 kHz, Q 1.80), and the
product of the five sections meets the whole IP's .ac at 100 kHz within 0.011 dB (model bench, tt).

## Model noise runs dropped by .save

The first small-signal deck of the model saved only the node voltages that it reads. Every .noise
analysis in it then stopped with "no data saved for Noise analysis", because a .save line also drops
the noise analysis's own vectors. The model's small-signal decks have no .save, and their .ac files
hold only the vectors that wrdata names.

## Model block runs over a minute a corner

One deck with every section and its loads took 30 s, most of it in operating points, and one DC deck
that swept the OTAs, the preamp and a limiter stage solved all three at every point (37 s). The
small-signal runs are now three decks (front end, limiter stage, BP1 and BP2; LP; N1 and N2) and
each sweep has its own deck, so the model bench takes 20-26 s a corner.

## Drawn N2 with the fixed parts it had before its wire loads

The first drawing of galtone_notch2 took its fixed parts back to the counts it had before the wire
loads (27, 35 and 27 units a half for Cx, C1 and C2). The extracted section then put its peak 17%
and its notch 16% under the wire-loaded schematic's at code 2 (211.7 against 255.3 kHz and 412.2
against 489.9 kHz; an ac run of N2 alone at tt, driven from vcm with both loops closed). The wire
loads already stood for the wiring that drawing adds, so the drawn fixed parts stay near the
wire-loaded counts. Each bank's capacitance across its nodes, with half of each node's load to vss
and the floating bit nodes eliminated, was counted on the extracted netlist: 23, 27 and 19 units a
half come within 0.6 unit a half of the wire-loaded values (22, 24 and 17 units with their loads)
on the mean of codes 2, 16 and 29. All three fill cc_bank's four rows with an odd column count; the
next such counts, 4 units away, miss by 3.4 units or more. C1 at 29 or 33 (an even column count)
would put the peak at code 2 0.4-1.1% nearer, but raise its height by 0.18-0.37 dB against 0.05.

## N2's notch and peak 2% off at code 2

With 23, 27 and 19 units the extracted N2 puts its notch and peak +1.55% and +1.95% from the wire-
loaded schematic's at code 2, -1.05% and -0.72% at 16 and +0.33% and +0.73% at 29, with the peak
height within 0.05 dB; N1 met 0.5% against its earlier cell. The wire loads are flat over the code
and the drawn banks are not: each extracted bank holds 0.9 to 1.4 units a half more than its
switched units between codes 8 and 21 (Cx 26.0 units at code 0, 27.1 at 16, 26.2 at 31). Adjacent
bit tracks under a row couple by up to 60 fF (Cx bits 3 and 4), which adds across the bank while one
of the two is on and the other off, and an off bit's bottom plate couples by 20-50 fF to the far
node. N1's extracted banks do the same (1.1 units a half more at code 16 than at 2 and 29), but N1
was placed against its own earlier extracted cell. Over the ten sets of fixed counts tried, the best
worst case was 1.55%, and among those that place the notch within 1% on the mean of the three codes
its spread between codes 2 and 16 stays 2.5-3.1%. Drawing N2 with bits 3 and 4 apart (track order 3,
1, fixed, 0, 4, 2) narrowed the Cx bank's spread from 1.16 to 1.04 units only. It is left open: a
flatter bank needs wider or shielded bit tracks in mim_array, which N1 shares.

## Wide and input OTAs lost 8-10% of their Gm as fingers

galtone_ota_wide and galtone_ota_in were single wide devices (pair W 1.65 and 5, loads W 21.4 and
64, tails W 16 and 48). Written as the fingers the OTA function draws, at the same total widths
(pair 2 x 0.825 and 4 x 1.25 a side, loads 4 and 12 x 5.35, tails 4 and 12 x 4), the ota bench at
tt gave 12.3 uS for the wide OTA against 13.3 and 37.9 uS for the input OTA against 42.0, and the
input OTA's current fell from 12.7 to 11.5 uA. The kit bins a narrow finger apart from one wide
device: the tails now match the bias diode's W 4 fingers, so their 16/20 and 48/20 ratios hold
exactly and the wide device's extra current is gone, and a narrow pair finger has less Gm per um.
The pair fingers grew to 2 x 0.95 and 4 x 1.48 a side: 13.3 and 41.9 uS at tt (ota bench), the
linear range 122 and 115 mV at slow against 137 and 130 before, since the tails no longer run high.
The input OTA's 12.7 um Miller squares would reach the row's nwell (capm.10), so each side is two
9 um squares (w=9 l=9 m=2, 324 fF against 334).

## Biquad rows: stubs under a Miller square, vias on the tail rail

The first biquad floorplan placed row 2's cells one after another. Row 2 holds two cells against
row 1's four, so the code inverters' pins rose into the middle channel under the input OTA's C2
square, which hangs below row 1 there, and the met3 claim check stopped the script. Row 2's cells
now sit 1 um right of the row 1 cell they are listed under (the wide X12 under the wide XQ, CM2
under CM1, the inverters under the middle of the input OTA, between its pins and its squares), as
N1's two rows were. The drawn cells then failed DRC on via1 spacing (Magic and KLayout): with four
or twelve tail fingers, the tail's second tail strip came 0.29 um from the pair's on the tail rail.
The tail of the wider OTAs starts 0.29 um further left, where that strip meets the pair's. The input
OTA's W 1.475 fingers put their contact columns off the 5 nm grid (licon.2, ct.1); W 1.48 is on it.

## Biquads drawn with N1's fixed parts ran 8-11% low

The first drawing of BP1, BP2 and the LP took each fixed part back to N1's 27 units a half, as if the
wire loads had been extra. An ac run of each section alone at tt (driven from vcm, both loops closed,
peak frequency and Q against the wire-loaded schematic) put the extracted BP1 8%, BP2 11% under
their peak frequencies at code 16. As for N2, the wire loads stood for the drawn wiring, so the
fixed parts stay near the wire-loaded counts, and cc_bank's odd column counts (fixed 19, 23, 27)
step the peak by about 5%. cc_bank now also takes an even column count (fixed 21, 25, 29 ...), with
A0 and the fixed part's odd unit in the two middle places of row 2: every bit's A and B halves and
the fixed part still centre on the bank. The counts chosen, with the extracted peak frequency and Q
against the wire-loaded schematic at codes 2, 16 and 29:

| section | C1, C2 fixed | peak frequency | Q |
|---|---|---|---|
| BP1 | 23, 25 | +1.2%, -1.7%, -0.6% | -3% |
| BP2 | 23, 21 | +2.3%, -0.6%, +1.2% | +1.7% |
| LP | 23, 23 | 0%, -1.7%, -0.6% (90 degree point) | gain there +0.3, +0.16, +0.10 dB |

BP1 at 23, 23 was +4.1%, +0.6% and +1.2% with its Q on target; the filter bench with it gave 3.00 dB
of passband spread at slow, 70 C (below).

## Passband at slow, 70 C at the limit with every section extracted

With all five sections extracted and R3 at 35.0 um (codes 13, 6 and 26 at tt, slow and fast) the
filter bench gave 3.00 dB of passband spread at slow, 70 C, against 2.43 dB with N1 alone extracted.
At code 6 a step is about 3% of C, and the drawn banks sit 1.5-4% off their wire-loaded values at
low codes (above), so the sections part from each other more at slow than at tt. BP1's C2 at 25
units took it to 2.93 dB; R3 at 34.5 um (every filter Gm about 1.5% higher, slow's code at 6 but
nearer 7) to 2.62 dB at 70 C and 2.44 at 0 C (filter bench, slow and fast, nominal models), with
fast at code 26 and 1.80 dB.

## Passband at ff, 1.62 V, 70 C with passives high

The crossing rule's pairing of fast process, low supply and heat with high passives was not in the
crossing run, which had ff with high passives only at 1.98 V and ff at 1.62 V only with low
passives. Added as ff_low_supply_passives_high, its filter bench trimmed to code 5 and gave 2.52,
2.68 and 3.12 dB of passband spread at 0, 27 and 70 C (3.17 dB on a mismatch sample), against
3 dB. At code 5 a step is 3.2% of C and the trimmed code left 0.31 dB of tilt towards 60 kHz,
but the larger share was the shape: the best the filter reached at 27 C was 2.67 dB there, 1.81
dB at tt (code 14) and 1.25 dB at code 27 (tt, res and cap low). The shape followed the code, not
the process or the Gm: tt with res high and cap low (code 15) and with res low and cap high (code
14) both gave 1.82 dB.

The model bench's section fits showed why. Against BP1's pole, N1's notch sat at 4.84, 4.99 and
5.16 times it at codes 5, 14 and 26 (tt), and N2's pole at 3.69, 3.86 and 4.03; at the failing
corner (code 5, 70 C) N1's notch was at 4.68. So both notches sat low against the biquads, by
about 3% at tt's code and 6% at code 5, and the passband peaked between its edges. The notches'
small banks carry more capacitance that does not follow the code (compensation squares, OTA
Miller and gate capacitance, wiring) than BP1's large units, and the fit had placed them with an
estimate of 0.4 pF a node; which share of the difference each part makes was not separated.

A filter deck with a code bus for each section held N1 and N2 some codes under the biquads:
notches three under at the failing corner gave 1.72 dB at 27 C. Over the three sign-off corners
and the four crossings at 0, 27 and 70 C (trim at 27 C, nominal models), N1 and N2 four under gave
1.99 dB at worst, N1 six and N2 four 1.76 dB with rejection of 60 dB or more, and N1 eight under
1.35 dB but 56 dB and codes at the bank's top. A fixed part must stay odd for cc_bank's grid, so
the offsets are even. N1 six and N2 four were taken, as fixed parts: N1's 27 units a half in every
bank became 21, and N2's 23, 27 and 19 became 19, 23 and 15. Both cells were redrawn; the arrays
narrowed (N2 from 290.4 to 273.5 um) and DRC, LVS and both loop rows pass (63.5 and 77.6 deg at
worst).

With the drawn cells the filter bench gives 1.23, 1.44 and 1.88 dB at the new corner on code 8, and
1.88 dB at worst over every corner and crossing, with 57.8 dB of rejection at worst
(ss_passives_low, 0 C). The codes at 27 C moved up by one to three: 16, 8 and 28 at tt, slow and
fast, 8 to 27 over the crossings, and the crossing mismatch samples reach 29, the top of the range
that the bank keeps clear. The signoff run of signoff/galtone.toml on the same commit is SIGNOFF
PASS: passband 1.62 dB at worst (slow, 70 C; 2.62 before), rejection 66.2 dB (fast, 0 C; 77.2
before), cmfb_pm 51.9 deg (49.9 before), ota_linear 0.68, and mim_total 190.8 pF (196.1 before),
which leaves 9.2 pF of the 200. It was mended at the first attempt.

The note "N2's notch and peak 2% off at code 2" measured N2 against the wire-loaded schematic its
fixed parts were counted on. Both notches are now placed four and six units under those counts on
purpose, so that comparison no longer sets N2's place. What it found in the drawn banks, a notch
that moves against the switched units over the code, is unchanged by the fixed parts; the ac run of
N2 alone over the code was not repeated with the new counts.

## MIM with every section drawn

Counted on the extracted netlists, every dummy strip included, the IP holds 196.1 pF of MIM at tt
(row mim_total, CI's run of commit 11c614b), against 183.9 pF with the four undrawn sections'
schematics and wire loads. 3.9 pF are left for the tuning replica: its bank of about 2.5 pF and a
ring of narrow strips fit, a 5 pF replica would not.

## CI time with every section extracted

With N1 alone extracted `.ci/run` took 22 min 47 s and 127.8 CPU-minutes on 8 cores. The trim search
then lost its reset and its failed Newton attempt (same gains on all 31 searches of that run), which
took a filter-bench search at tt from 61 to 35 s. With all five sections extracted (1,646 unit MIM
and dummy instances in the filter bench's netlist, against 632), the clean-clone run of commit
11c614b took 34 min 55 s and 187.9 CPU-minutes: over the 20 minutes on 8 cores and the 150
CPU-minutes that a 2-core machine needs to finish within CI's 120 minutes. The transients grew the
most: a blocker run at tt from 5.1 to 8.9 min, sens at fast to 9.7 min, and the chain at fast to 6.7
min.

Cause, from `rusage all` on the blocker transient at tt cut to 40 us: the extracted sections hold
1,127 transistor fingers, 1,646 unit MIMs (the kit's MIM model puts two series resistors and two
inner nodes in each) and 3,336 parasitic capacitors, 5,956 equations against 3,376 with the
sections' schematics, and the analysis took 15.2 s against 7.0 s; 73% of it is the load of the
devices, at 2,795 iterations on 826 time points. The 50 ns maximum step set nearly every point (48
ns on average). Three more costs repeated work: the filter bench searched the same code at 0, 27 and
70 C, sens, blocker and blocker_hf each searched the same whole IP at a corner, and the demo and
the five sections' configurations ran one after another, each on one core.

Fix. The whole-IP transients (sens, blocker, blocker_hf, chain, gainstep) take a 100 ns maximum
step, and an OTA node's or the comparator's peak is read from the parabola through each local
maximum and its two neighbours (`galtone.wave.peak`), since a point spaced by the step under-reads a
300 kHz peak by up to 0.45% at 100 ns. The blocker bench at tt, 50 ns against 100 ns and 200 ns,
point maxima from the same decks: 0 edge errors of 19 periods in all three, the comparator's input
peak 409.4 mV in all three, the largest OTA ratio's node (BP1's input) 72.44, 72.44 and 72.43 mV,
and every other OTA node within 0.5% at 100 ns and 3% at 200 ns; the transient took 84 s at 100 ns
and 61 s at 200 ns against about 150 s. The chain bench at tt with 100 ns: 258.63 uA of supply
current (258.6 in CI's run at 50 ns) and 0 edge errors. A trim search is shared by the runs that
repeat it (`galtone.search`: the first run of a deck keeps its log under build/trim, a later one
waits for it and reads it); its key leaves out the `.temp` line, which the filter bench at tt shows
to be safe (the trim lines of its 0, 27 and 70 C runs have the same checksum), so a run's 31
searches are 14. `make test` runs the six configurations side by side and `.ci/run` the demo beside
the tests; the drawn cells are file targets, built once before both start. `signoff run
signoff/galtone.toml` then took 10 min 16 s and 54.5 CPU-minutes on 8 cores (3,101 s user, 130 s
system, in the working tree, 2026-12-23), with SIGNOFF PASS and the README's results-table
figures of CI's run of 11c614b to their printed digits (passband 2.62 dB at slow 70 C, rejection
77.2 dB, ota_linear 0.69, noise 13.0 and 14.9 nV/rtHz, supply 258.6 uA, cmfb_pm 49.9 deg, model
0.104 dB, passband_mismatch 2.57 dB, rejection_mismatch 78.3 dB, mim_total 196.1 pF). `.ci/run`
on a clean clone of commit 7c9eddc then took 12 min 11 s and 53.5 CPU-minutes (README, "CI time").

## Tuning search one code under the nearest

The model of the tuning loop (`model/tune.py`, on the plan's figures in
`tests/cases/replica_plan.json`) returned code 14 for a threshold at code 15.31, where an ideal loop
lands on 15. Cause: with half a unit switched in during each trial and a trial kept when the
replica's voltage exceeds a Vt, a kept trial t means the threshold lies above t + 1/2, so the search
returns the code nearest x* - 1, not x*. N's calibration at tt hides the code there, but leaves the
replica's threshold one unit above the filter's, which grows with the distance from tt's code:
100 (1 / (F + 14) - 1 / (F + c)) percent of f0, +0.56% at fast's 26 and -0.60% at slow's 6, outside
the budget of R3-5. The same equations put one step of the window register (two clocks) at 1.54% of
f0 at N = 128, so its calibration residue is up to 0.77%, not the budget's 0.4%. Fix, for
galtone_tune: half a unit out of each trial (or a fixed part one unit under the filter's ratio with
half a unit in), with which the model's search returns the code nearest x* (`trial` -0.5, unit
test); the window's residue is the budget's to recount. The model keeps the plan's +0.5 until the
circuit's figures say otherwise.

## Comparator input left untimed

galtone_ctrl's first flow run with the tuning search set a false path from tune_out, which is
asynchronous to clk. OpenSTA then reported the synchroniser's first flop as an unconstrained
endpoint, so `check_setup` was not clean and the flow bench stopped before reading a slack
(`signoff sim signoff/galtone.toml flow`). tune_out now takes the same input budget as the other
inputs, which times its wire to the first flop and keeps it short; the crossing itself is the two
flops. The flow bench then gave a worst slack of 0.325 ns (slow) and 0.108 ns (fast), the latter on
the hold between the two flops.

## Tune bench: the controller's clock and reset in d_cosim

The tune bench (`benches/tune.py`) runs galtone_ctrl in Icarus through d_cosim inside the whole-IP
transient. Three first cuts failed at tt (`signoff sim signoff/galtone.toml tune --corner tt`).
- The controller never left reset: its registers stayed unknown and no search started. Cause:
  reset held low from time zero with no clock edge while it was low, so Icarus saw no negative
  edge and the asynchronous reset never acted (the gain-step bench resets on its first clock edge,
  which comes while reset is low). Fix: the bench's reset falls at 0.1 us and rises at 1 us.
- A 20 MHz digital oscillator (d_osc, gated by a digital window) added almost no analog time
  points (211 against 9,875 for a pulse through adc_bridge, on a small test deck), but ngspice
  printed "time reversal in Icarus Shim VPI" at each trial's control edges: the digital events ran
  ahead of the analog step, the step was rejected, and Icarus, which cannot go back, had already
  moved. Fix: the clock is an analog pulse read by adc_bridge, so every clock event falls on an
  accepted time point, as in the gain-step bench, and runs only for the search's 764 clocks and
  six more.
- A triangle clock (25 ns edges, no flat top) to save time points lost clock cycles: on a deck of
  the controller alone, 3 rising clock events in 100 us, since its corners did not all become time
  points. Fix: 10 ns edges with 15 ns flats, which keep every cycle. The search then costs about
  25 time points a clock, as in the gain-step bench, and the tt run takes about 7 minutes (10 at
  slow and fast).

Those runs joined a first cut of galtone_tune to galtone_top in the working tree (window k = 16,
N = 128): the tuned code against the trim at the run's own temperature was 14 against 14 at tt,
6 against 7 at slow (0 C) and 24 against 25 at fast (70 C), and 14 against 15 on three tt mismatch
samples, each with 0 edge errors of 19 periods at sensitivity after the search, which took 38.2 us.
A later cut of the replica, with its comparator's tails on their own bias line and a wider power
switch, gave 12, 4 and 24 against 14, 7 and 25 in the same bench (2026-12-23). The replica is not in
galtone_top yet, and the tune bench is in no configuration (signoff/pending).

## The flow under a parallel make

With the six configurations run side by side (`make -j6 signoff` inside `make test`), the clean-clone
CI run of commit db1f769 failed rows flow_routed, flow_slack_slow and flow_slack_fast: the flow bench's
make stopped at once ("No rule to make target ... 2_1_floorplan.sdc"). Cause: flow/run.sh's make of
the OpenROAD flow scripts inherited the parent make's MAKEFLAGS and jobserver through signoff, and ran
its steps out of order. The same run.sh under `make -j6` from a two-line makefile failed the same way.
Fix: flow/run.sh clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before its make; `make -j6
flow` then routed with 0 violations in 80 s.
