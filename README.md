# Galtone

Galtone is the baseband I channel of a 402-405 MHz MICS receiver for an implant transceiver, on
SKY130 at 1.8 V (1.62-1.98 V, 0-70 C). It takes the passive mixer's differential output from a
2 kOhm source, amplifies it, selects the 60-140 kHz data band with a composite notched gm-C filter,
and limits it to a rail-to-rail IF with one rising and one falling edge per cycle of the wanted tone.
Its main figure is blocker immunity: a 119 uV wanted tone at 100 kHz decodes with a 3.77 mV
interferer (30 dB stronger) at 300 kHz.

```
          gain[1:0]                cap[4:0]                                   hyst[1:0]
 inp ─┐  ┌────────┐      ┌───────────────────────────────────────┐      ┌──────────┐   ┌───────────┐
 2k   ├──┤ preamp ├─C||R─┤ BP1 → BP2(gain) → LP → N1 → N2        ├─C||R─┤ limiter  ├───┤ hysteresis├── out
 inn ─┘  └────────┘      │ composite gm-C filter, all five drawn │      │ 4 stages │   │ comp+buf  │
                         └───────────────────────────────────────┘      └──────────┘   └───────────┘
 iref ── bias: mirrors from the bench's reference current to every block; in the filter, a
         constant-gm cell started from iref sets every OTA's Gm against a res_high_po resistor
          ▲ gain, hyst, cap
 ┌────────┴─────────┐
 │ galtone_ctrl     │◄── clk (20 MHz), rst_n, write, address[2:0], write_data[4:0], tune_out
 │ (sky130hd cells) │──► read_data[4:0], tune_enable, tune_reset, tune_integrate, tune_chop
 └──────────────────┘
```

The system model (`model/`) is built from block runs at each corner and checked against the
transistors in every sign-off run. The datasheet is `doc/datasheet.md`.

![Whole channel at tt: chain bench, filter sections extracted](doc/chain_tt.png)

## Results

`signoff run signoff/galtone.toml` ends SIGNOFF PASS, with every row met and the four planted
faults of its configuration caught. Every figure below is from that run, made by `.ci/run` on a clean
clone of commit b43ad40 (2026-12-23). The corners are tt (tt, 1.8 V, 27 C),
slow (ss, 1.62 V, 0 C, high res and cap) and fast (ff, 1.98 V, 70 C, low res and cap). All five
filter sections (BP1, BP2, the LP, N1 and N2) are simulated from their extracted layouts in every
bench that holds the filter; the wires between sections are estimated loads in `galtone_filter`, and
every other block is its schematic, with junction areas and estimated wire loads. The worst value
over the corners is shown. The datasheet (`doc/datasheet.md`) gives the same rows with the
conditions, the source of each figure and the run that made it.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_typical: whole IP, 1 mV tone, edge errors | 0 | 0 of 19 periods | tt | met |
| function: the same at every corner | 0 | 0 | all | met |
| sensitivity: 119 uV, gain 11, hyst 00, after trim | 0 | 0 | all | met |
| blocker: plus 3.77 mV at 300 kHz, worst phase | 0 | 0 | all | met |
| ota_linear: OTA peak input over linear range | 1.0 | 0.68 | slow | met |
| rejection, 300 kHz-3 MHz after trim (0, 27, 70 C) | 40 dB | 66.2 dB | fast, 0 C | met (stretch 46 dB met) |
| passband spread, 60-140 kHz, code trimmed at 27 C and held (0, 27, 70 C) | 3 dB | 1.62 dB | slow, 70 C | met |
| noise, input-referred at 100 kHz | 20 nV/rtHz | 12.9 (27 C), 14.8 (70 C) | tt | met |
| hysteresis width, 45 / 75 / 100 mV settings, 20 mismatch samples | 72-108 / 120-180 / 160-240 mV | 82.0-100.1 / 136.0-167.0 / 181.2-224.1 | all | met |
| supply current with iref | 440 uA | 258.6 uA | tt | met |
| cmfb_pm: every CMFB loop, lightest and heaviest node of each OTA kind, a notch's node 1 and the LP's output | 45 deg | 51.9 deg | fast | met |
| model against transistors: 100 kHz gain, input to filter output | 1 dB | 0.109 dB | slow | met |
| logic_bench: RTL bench, mismatches against its reference model | 0 | 0 of 48,281 clocks | Icarus, no corner | met |
| logic_reset: output bits unknown after reset | 0 | 0 of 497 bits | Icarus, no corner | met |
| flow_routed: violations left after detailed routing (stock OpenROAD flow) | 0 | 0 | one flow run | met |
| flow_slack_slow, flow_slack_fast: worst setup or hold slack with a 5% derate | 0 ns | 0.325 / 0.108 ns | slow / fast Liberty | met |

The trim codes at 27 C, each the code whose filter gains at 60 and 140 kHz are closest, are 16 at
tt, 8 at slow and 28 at fast, and the five tt mismatch samples trim to 15-17. The model row gives
0.007 dB at tt and 0.109 dB at slow. The logic rows come from the RTL in Icarus, and the flow rows
from the routed block with extracted parasitics. The logic rows count the tuning search's traffic
(under "Control registers").

The project's own rows, all met:

| row | limit | worst | where |
|---|---|---|---|
| gain_step: gain code 01 to 11 mid-run, written through galtone_ctrl, edge errors after 100 us | 0 | 0 | tt |
| blocker_hf: interferer at the loudest odd harmonic from 1 to 3 MHz (1.1 MHz) | 0 | 0 | all |
| preamp_cm: preamp output common mode over the gain codes | 50 mV | under 0.01 mV | all |
| mim_total: the IP's MIM, every section's dummy strips included | 200 pF | 190.8 pF | tt |
| fbias_startup: filter bias current after 10 us and 1 ms supply ramps | 5% | 0.020% | slow |
| ota_headroom, ota_headroom_hf: OTA peak input over its linear range | 0.77 | 0.68 | slow |
| rejection_mismatch, passband_mismatch: 5 mismatch samples, 27 and 70 C | 40 dB, 3 dB | 68.2 dB, 1.46 dB | tt |
| blocker_mismatch, ota_linear_mismatch: 3 mismatch samples | 0, 0.77 | 0, 0.54 | tt |

Each drawn section is signed off alone in its own configuration (`signoff/notch.toml` for N1,
`bp1.toml`, `bp2.toml`, `lp.toml`, `notch2.toml`): zero DRC errors in Magic and KLayout, an LVS
match, and its row NAME_cmfb_pm (45 deg, the lower margin of its two CMFB loops on the extracted
cell) met at every corner; each ends SIGNOFF PASS in the same CI run (figures under "Drawn filter").
`signoff/pending` holds the 'tool:' row of the kit's rule capm.10, which the project's own KLayout
check stands in for, and the five parts of the tuning loop not built yet. The crossing run (`make
crossings`, `doc/crossings.md`) adds four pairings of process, supply, temperature and passives,
among them ff at 1.62 V and 70 C with res and cap high. It trims from 8 to 27 with the nominal
models and from 8 to 29 on its mismatch samples, inside the bank's 2 to 29, and every row that its
benches feed is met at all four, the passband row with 1.88 dB at worst.

### CI time

`.ci/run` on a clean clone of commit b43ad40, with an empty HOME, took 14 min 52 s on this machine's
8 cores and 91.4 CPU-minutes (5,302 s user and 180 s system, `/usr/bin/time`), with all five
sections extracted: within the 20 minutes on 8 cores and the 150 CPU-minutes that let a 2-core
machine finish inside CI's 120 minutes. No other run shared the machine. A second run, on commit
cb1f034 (comments changed only), gave the same figures in 12 min
31 s and 77.6 CPU-minutes (4,493 s user and 166 s system). Both run the same benches
as CI's run of commit 7c9eddc, which took 12 min 11 s and 53.5 CPU-minutes by the same count while
three other ngspice runs shared the machine; `signoff run signoff/galtone.toml` alone, in the
working tree, took 7 min 39 s and 49.5 CPU-minutes on commit b318655 against 10 min 16 s and 54.5
CPU-minutes before, and the cause of the difference in the whole run was not found. CI's run of
commit 11c614b had taken 34 min 55 s and 187.9 CPU-minutes. What brought it down (design notes, "CI
time with every section extracted"): the whole-IP transients take a 100 ns maximum step with each
peak read from a parabola through its points, a trim search is shared by the runs that repeat it
(31 searches of a run are 14), and `make test` runs the six configurations side by side and
`.ci/run` the demo beside them. The longest bench of the b43ad40 run, read from the first and last
file times of its run folders, is blocker: 6 runs, 26.3 minutes of run time, its longest run 5.4
minutes, and 12.4 minutes from its first run's start to its last run's end; then filter (19 runs,
20.9 minutes, longest 1.9) and sens (3 runs, 10.4 minutes, longest 3.8).

The trim search sets each code by `alter` of the code sources with no reset, and skips the
Newton attempt that every code's operating point failed before gmin stepping (`option noopiter`).
The transient decks run with `.option klu`.

![Filter response at tt](doc/filter_tt.png)

The plots come from CI's run of commit b43ad40: the filter bench at tt with the code held from 27 C
(made by `tools/plot_filter.py` from the bench's run folders at 0, 27 and 70 C) and the chain bench
at tt (made by `make demo`, `tools/demo.py`), with all five filter sections extracted and the other
blocks as schematics.

## Drawn filter

`layout/filter.py` (gdstk, `make layout`) draws the filter's five sections into
`build/layout/CELL.gds` from two floorplans: a notch floorplan (four banks in two arrays around two
device rows, node 1's compensation capacitors right of the Cx array) for N1 and N2, and a biquad
floorplan (C1's bank above the rows, C2's below) for BP1, BP2 and the LP. Each takes its section's
bank table and its list of OTAs and CMFB cells with their pin maps; one OTA function draws
`galtone_ota`, `galtone_ota_wide` and `galtone_ota_in` from their finger plans, and their schematics
are written as those fingers. Sizes, and the row of each section's own configuration in CI's run of
commit b43ad40 (the lower margin of its two CMFB loops, extracted, at tt, slow and fast):

| cell | section | size | area | NAME_cmfb_pm (45 deg) |
|---|---|---|---|---|
| galtone_bp1 | BP1 | 404.5 x 176.0 um | 71,213 um2 | 66.3, 70.2, 61.9 deg |
| galtone_bp2 | BP2 | 344.0 x 141.0 um | 48,514 um2 | 69.4, 72.7, 65.6 deg |
| galtone_lp | LP | 299.2 x 147.2 um | 44,050 um2 | 63.3, 66.5, 60.7 deg |
| galtone_notch1 | N1 | 250.2 x 193.6 um | 48,436 um2 | 66.1, 69.4, 63.5 deg |
| galtone_notch2 | N2 | 273.5 x 191.7 um | 52,474 um2 | 79.4, 81.0, 77.6 deg |

The five take 0.26 mm2. Each configuration passes Magic's and KLayout's DRC, netgen LVS and Magic's
capacitance extraction, and `layout/capm10.py` finds no capm.10 item in any of them (`make test`).

![The five sections in signal order, BP1 to N2](doc/filter_layout.png)

![galtone_notch1: the two Cx banks in one array above with node 1's compensation capacitors at its right, C1 and C2 in one array below, the OTA and CMFB rows between](doc/notch1_layout.png)

Every bank is one common-centroid array of unit MIMs in four rows with no spare place. Its two
antiparallel halves alternate by row, and every bit and the fixed part are placed by 180-degree
symmetry about the bank's centre; an odd column count puts A0 and the fixed part's odd unit in the
middle column, an even one in the two middle places of the second A row. The banks on one side of a
section's rows share one array and one ring of 1 um dummy strips at the unit gap, shorted and tied
to vss. The biquads' fixed parts are counted against the extracted cell (23 to 25 units a half;
design notes): the extracted BP1, BP2 and LP put their peaks within 2.3% of the wire-loaded
schematics the filter was fitted with, at codes 2, 16 and 29. The notches' fixed parts (21 units a
half in N1; 19, 23 and 15 in N2) are placed on the whole filter with every section extracted, where
the passband is flattest at every corner and crossing. The order of the met2
tracks under each row (bits 2, 1, the fixed part, 0, 4, 3) keeps the coupling between a bank's nodes
low. Each OTA's input pair and load pair are ABBA (ABBA ABBA in `galtone_ota_in`), and every CMFB
cell is drawn alike, in the same orientation. Each OTA's common-mode Miller capacitors clear the
wells, taps, rails and devices under them, as the kit's rule capm.10 asks: XC1 beside the input
pair, between the vss rail and the n-well, and XC2 in the middle channel. The second row's cells sit
1 um right of the first row's cell they are listed under, so that no two stubs share a column and no
pin rises under a Miller square. N1's and N2's compensation capacitors (18 and 34 um squares) are
stacked on one g1 plate right of the Cx array; the LP's (12 um) sit side by side past its second
row. The pictures are made by `make layout-png` (KLayout's Python module).

## Routed control registers

`galtone_ctrl` (`rtl/galtone_ctrl.sv`) holds the gain, hysteresis and capacitor codes and runs the
tuning search. `flow/run.sh
WORK_FOLDER` takes it through the stock OpenROAD flow on sky130hd (`make flow` runs it into
`build/flow`), with Yosys reading the SystemVerilog through its slang frontend. The flow repairs the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners in one session, with a hold
margin of 0.1 ns. The kit's fast Liberty stops at 1.95 V, 30 mV under the IP's highest supply. The
55 registers and their logic take 2,810 um2 after synthesis and 3,362 um2 with the flow's buffers
and taps, 53% of the core of a 92 x 92 um die, and the run takes about two minutes at
`FLOW_MAX_CORES=2`. `FLOW_MAX_CORES` caps its threads where other runs share the machine.

![galtone_ctrl routed on sky130hd, 92 x 92 um](doc/ctrl_routed.png)

`flow/constraint.sdc` sets the clock and the port budgets below, and the 5% derate, early and late,
on cells and nets. rst_n is asserted at any time, and its release comes from the chip's reset
synchroniser on clk, so it is timed as recovery and removal. tune_out is asynchronous to clk and
enters through two flops; it takes the inputs' budget, which keeps its wire to the first flop short.

| constraint | value |
|---|---|
| clk | 20 MHz, uncertainty 0.25 ns for setup and 0.10 ns for hold |
| inputs, rst_n and tune_out included | 20 ns after clk at the latest, 0.5 ns at the earliest, driven by a buf_2 |
| outputs | 20 ns before clk for the receiver, 20 fF load |

The flow bench (`benches/flow.py`) runs the script and reads the violations left after detailed
routing from the route step's metrics, which must agree with the router's DRC report. It then times
the routed database in one OpenROAD session for each corner (`flow/slack.tcl`), with parasitics
extracted by the kit's OpenRCX rules, at maximum RC for the slow corner and minimum RC for the fast
one. `signoff sim signoff/galtone.toml flow` (`FLOW_MAX_CORES=2`, 1 min 59 s) gives:

| figure | limit | value |
|---|---|---|
| route_violations (DRC and antenna) | 0 | 0 |
| slack_slow_ns, worst of setup and hold | 0 ns | 0.325 at hold, write to apply (setup 7.05) |
| slack_fast_ns, worst of setup and hold | 0 ns | 0.108 at hold, between the synchroniser's flops (setup 8.85) |

Setup is set by the path from address to read_data, which the two port budgets leave 10 ns. The
flow's own KLayout DRC (the flow Makefile's `drc` target with the platform's `sky130hd.lydrc`,
run outside CI on the GDS of `make flow`, 2026-12-23) reports 0 items, but it is not part of the
bench. The flow's `make lvs` fails as installed, so the routed block has
no LVS yet. `make flow-png` draws the picture from the flow's GDS.

## System model and records

`model/` is the channel's system model (numpy, scipy, control). The model bench runs each block alone
at the run's corner, driven and loaded as in the IP: the preamp at gain 11 from the 2 kOhm source,
each filter section at code 10000 (or the code that `--at code=N` gives) with the sections after it
as its load, the OTA kinds' and a limiter stage's DC sweeps, and the comparator's trip points. It fits each section's poles and zeros,
writes the parameters as JSON into its run folder, and compares the model's 100 kHz gain from the
input to the filter output with a transistor .ac of the whole IP in the same run. A time-domain
receiver built from the same parameters runs the long records, `make blocker-table` (edge errors and
OTA headroom over interferer level and offset, checked against the transistor blocker benches) and
`make ber` (noncoherent FSK at 75 kbps beside Pb = 0.5 exp(-Eb/2N0)). Both are outside CI, and their
results are in `doc/records.md`.

`model/tune.py` is the tuning loop's decision, from the replica's figures in a JSON file (`gm`, `go`,
`unit`, `fixed`, `a`, `vt`; `window` k, `offset` and `trial` optional). The replica integrates the
test voltage Vt for T = N Tclk, N = 96 + 2 k clocks of 50 ns, on a bank C = unit (fixed + t + trial)
for a trial code t, chopped at N/2 so that, with A = gm / go and x = go T / 2C,
v(T) = A Vt (1 - e^-2x) - A Vos (1 - e^-x)^2, and the search from cap[4] keeps each trial bit when
v(T) > a Vt. The threshold C*, where v(T) = a Vt, is x* = C* / unit - fixed in the filter's code; the
search returns the largest code under x* - trial, and an ideal loop the code nearest x*; one code
is 100 / (fixed + code) percent of f0. `python3 -m model.tune FILE` prints the trials, the code, the
threshold and the budget's terms in percent of f0. `make ber REPLICA=FILE` and `make blocker-table
REPLICA=FILE` run at the tuned code, with the model bench's block runs at that code (`signoff sim
signoff/galtone.toml model --corner tt --at code=N`); each record's CSV names the code it ran with.

## Use

The project needs the tools of the `chip` machine: ngspice 45 with its d_cosim library for Icarus
(ivlng), Icarus Verilog 13, the SKY130 kit at `$PDK_ROOT`, GNU make, Python 3.11 with venv, the
OpenROAD flow scripts at `$FLOW_HOME` with OpenROAD, Yosys and KLayout, and `signoff`, the sign-off
command installed on that machine (it is a
tool the project needs, not part of it). Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; while rows stand in `signoff/pending` the run ends `SIGNOFF OPEN`.

Two commands do everything on a fresh machine:

```
make demo    # N1's layout, then the whole-channel transient at tt: prints edge_errors, writes build/demo/chain_tt.png
make test    # unit tests, then signoff run on every configuration in signoff/, then signoff/pending
```

Both create the Python environment in `.venv` (numpy, scipy, control, matplotlib, pytest, gdstk) on
first use. Other targets:

| target | does |
|---|---|
| `make gmid` | the gm/ID tables that the block files cite, into `build/gmid/` |
| `make layout`, `make layout-png` | the drawn notch section's GDS (`make demo` and `make test` build it first), and its picture |
| `make flow`, `make flow-png` | galtone_ctrl through the stock OpenROAD flow into `build/flow`, and its picture |
| `make crossings` | each block's shortest bench at the crossing corners (`doc/crossings.md`) |
| `make blocker-table` | the model's blocker table over interferer level and offset (`doc/records.md`) |
| `make ber` | the model's BER sweep at 75 kbps (`doc/records.md`) |
| `make ber REPLICA=FILE`, `make blocker-table REPLICA=FILE` | either record at the model's tuning decision on the replica's figures in FILE |
| `make datasheet-plots` | the datasheet's filter, noise and hysteresis curves from a signoff run's folders |

CI (`.ci/run`) runs `make demo` and then `make test` on a fresh clone.
While designing, one bench at one corner runs with
`signoff sim signoff/galtone.toml BENCH --corner tt` (or `slow`, `fast`).

## Ports of galtone_top

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62-1.98 V; vss is the substrate |
| inp, inn | in | mixer output, 2 kOhm differential source, common mode vdd/2, DC-coupled |
| iref | in | 5 uA into the pin (an NMOS diode, 0.6-0.7 V) |
| gain1, gain0 | in | preamp gain: 11 = 26 dB, 10 = 20 dB, 01 = 14 dB, 00 = 8 dB |
| hyst1, hyst0 | in | window half-width: 00 = 45 mV, 01 = 75 mV, 1x = 100 mV |
| cap4 ... cap0 | in | filter capacitor code, binary, 10000 nominal; a higher code lowers f0 |
| out | out | rail-to-rail limited IF, drives 50 fF |

Control pins are static CMOS levels. Every switch makes its own complement, so the analog needs no
logic to run.

## Control registers

`galtone_ctrl` (`rtl/galtone_ctrl.sv`) holds the codes that drive the control pins, and runs the
search that tunes the capacitor code with `galtone_tune`, a replica of the filter's integrator. It
runs on a 20 MHz clock with an asynchronous active-low reset. A write takes `write_data` into the
register at `address` on the rising edge where `write` is high, and on the next rising edge all three
codes move to the pins together, so the capacitor bank never sees a mix of its old and new code.
`read_data` returns, without a clock, the code on the pins at addresses 0 to 2 and the register at 3
and 4. Every other output comes from a flop.

| address | register | write | read | reset |
|---|---|---|---|---|
| 0 | gain | write_data[1:0] | code on the pins | 11 |
| 1 | hyst | write_data[1:0] | code on the pins | 00 |
| 2 | cap | write_data[4:0]; ends a running search | code on the pins: a search's trial code while it runs, its result after | 10000 |
| 3 | tune | write_data[0] = 1 is start (self-clearing; ignored while busy) | [1] busy, [2] done, [0] and [4:3] 0 | busy 0, done 0 |
| 4 | window | write_data[4:0] = k, window N = 96 + 2k clocks (even, 96 to 158), taken by the next search | k | 16 (N = 128) |
| 5-7 | none: writes are ignored, reads give 0 | | | |

| port | direction | function |
|---|---|---|
| clk, rst_n | in | 20 MHz clock, reset (low) |
| write, address[2:0], write_data[4:0] | in | one-clock write strobe, register, data |
| tune_out | in | galtone_tune's comparator, asynchronous: 1 while the replica is above a Vt at the end of the window |
| read_data[4:0] | out | code on the pins at address, or the register |
| gain[1:0], hyst[1:0], cap[4:0] | out | to the pins of galtone_top |
| tune_enable, tune_reset, tune_integrate, tune_chop | out | to galtone_tune: bias on; replica shorted and comparator auto-zeroed; replica integrating; Vt and the replica bank swapped |

The window's reset value is one localparam at the top of the module (`WINDOW_RESET`, k = 16), to be
set so that the tuned code equals the bench's trim at tt.

### Tuning search

A search runs only on start. On the edge that takes it done clears and busy, tune_enable and
tune_reset rise, and the search takes N from the window register, so that a window write during a
search applies to the next one. Counted in clocks from that edge:

| clocks | phase | tune_reset | tune_integrate | tune_chop | cap pins |
|---|---|---|---|---|---|
| 64 | wake: replica start-up and auto-zero | 1 | 0 | 0 | code before the search |
| 8 | settle, for each bit from cap[4] down | 1 | 0 | 0 | bits decided so far, trial bit 1, lower bits 0 |
| N/2 | first half of the window | 0 | 1 | 0 | trial code |
| N/2 | second half of the window | 0 | 1 | 1 | trial code |
| 4 | hold | 0 | 0 | 0 | trial code |

tune_out is valid from the end of the window on. It passes two flops on clk, and the last edge of
the hold reads the second, which holds what the first took on the second edge of the hold, 100 ns
after the window. A 1 (the replica is still above a Vt, so the filter wants more capacitance) keeps the trial
bit, a 0 clears it, and the next trial code reaches the pins on the same edge. After cap[0] the cap
register and the cap pins hold the result, and tune_enable and busy fall and done rises on edge
64 + 5 (N + 12) after the start: 764 clocks (38.2 us) at N = 128, from 604 (30.2 us, k = 0) to 914
(45.7 us, k = 31). tune_enable is high for exactly those clocks.

A reset ends a search at once, and a write to the cap register on the edge that takes it. Either
leaves done low and tune_enable, tune_reset, tune_integrate and tune_chop low, and the written code
reaches the cap pins on the next edge, as any cap write does. A write to gain or hyst during a search reaches
its pins one clock later while the cap pins keep the trial code, and a start during a search is
ignored.

### State of the tuning loop

Built: the search in galtone_ctrl with its logic bench and flow (above), the model's tuning decision
(`model/tune.py`, "System model and records"), and the trim search at a given temperature, the
reference that a tuned code is held to (`galtone/search.py`). Not built yet, and listed in
`signoff/pending`: galtone_tune inside galtone_top, the tune bench's rows (`benches/tune.py` runs the
whole IP with galtone_ctrl in d_cosim once the replica is joined), the offset deck's record, the
planted slip in the replica and the crossing runs. `circuits/galtone_tune.spice` is a cut of the
replica that no configuration simulates; joined to galtone_top in a working tree, an earlier cut
tuned within one code of the trim at every corner and this one does not (design notes, "Tune
bench: the controller's clock and reset in d_cosim").

### Logic bench

The logic bench (`benches/logic.py`, rows logic_bench and logic_reset) compiles two testbenches with
Icarus (`iverilog -g2012`) and runs them. `benches/rtl/galtone_ctrl_tb.sv` holds its own reference
model, which counts each search's clocks from its start and decides each bit from the trial code
against a trip code, and a comparator model in place of galtone_tune. The comparator model answers
the trial code on the DUT's cap pins against the trip code from the end of each window, 2.5 to
95.5 ns after the edge that ends it, and the wrong answer at every other time; it also checks that
each window lasts N clocks with tune_chop low for the first N/2 and high for the second N/2. The
bench runs 48,281 clocks from seed 7411: 8,000 clocks of full-rate traffic (writes on 55% of the
clocks to all eight addresses, back to back and to one register on consecutive clocks, reads at every
address, starts among them, and resets asserted and released between clock edges), then three
directed searches (k = 0 with trip code 0, k = 31 with 31, k = 16 with 15) and 64 drawn ones under
quiet traffic (a write on one clock in eight to every register but cap, starts and window writes
included), each completed, ended by a cap write, or ended by a reset on a drawn clock of it. It
compares gain, hyst, cap, the four tune outputs and read_data with the model 10 ns before every
rising edge. `benches/rtl/galtone_ctrl_reset_tb.sv` starts with every input unknown, asserts reset,
releases it with the inputs defined and counts the unknown bits of every output at all eight
addresses, once from power-up and once from written codes with a search in its first window; it also
checks the reset values. `failures` adds the mismatches of both benches.

`signoff sim signoff/galtone.toml logic` gives failures = 0 and unknown_after_reset = 0 (497 bits
checked), with:

| figure | count |
|---|---|
| writes, reads | 9,572, 38,709 |
| resets, of which between a write and its load edge | 150, 78 |
| back-to-back writes, of which to the same register | 3,028, 1,164 |
| searches started | 235 |
| searches_completed (21 trip codes of 32) | 38 |
| searches_aborted: by a cap write, by a reset | 197: 140, 57 |
| starts while busy (ignored), window writes during a search | 449, 825 |
| windows_checked by the comparator model | 239 |

Both planted faults of the logic are caught. `fault_logic`, which loads the codes on the write edge
itself, gives failures = 9,548, and `fault_search`, which raises tune_chop one clock early
(N/2 - 1 and N/2 + 1), gives failures = 489, in `signoff run signoff/galtone.toml --only faults`
(`-j 2`, 58 min, with all four faults caught and the 30 rows of its clean run met) and in
`benches/logic.py` on a copy with each patch applied.

The gain_step bench runs the controller inside the whole-IP transient. ngspice builds
`rtl/galtone_ctrl.sv` with iverilog in the run's folder and runs it in Icarus through d_cosim. Bench
sources drive clk, rst_n, write, address and write_data through adc_bridge, with address[2] and
tune_out held low, and the codes reach the pins through dac_bridge (1 ns edges) and 1 kOhm. The four
tuning outputs go to dac bridges of their own, which no cell of the IP takes yet, and no search is
started. The bench resets the controller, writes gain 01 and hyst 01 during the supply ramp and
gain 11 at 150 us. The clock runs in two bursts around the writes, since every clock cycle costs the
solver about 25 time points. At tt (`signoff sim signoff/galtone.toml gainstep --corner tt`, the
five filter sections extracted, 2 min 29 s) gain1 reaches vdd/2 54.7 ns after the write's clock
edge, one clock and the bridges' delays later, and the row gives edge_errors = 0 of 19 periods.

## Blocks

| block | file | design | current (tt) |
|---|---|---|---|
| bias | circuits/galtone_bias.spice | NMOS diode on iref, PMOS mirrors of 5 uA to each block | 25 uA with its four outputs |
| preamp | circuits/galtone_preamp.spice | LVT NMOS pair (W 400 / L 1, 44 uA a side), 26 kOhm res_high_po loads with PMOS bleed, gain by switched source degeneration | 90 uA |
| coupling | circuits/galtone_couple.spice | series MIM and 5 MOhm to the next stage's bias: 4.4 pF (7.2 kHz) into the filter, 2.0 pF (16 kHz) in the limiter | 0 |
| filter bias | circuits/galtone_fbias.spice | constant-gm cell started from iref: Gm of the OTA pair set against 35 kOhm of res_high_po, so f0 holds against temperature | 17 uA with its 5 uA reference |
| filter | circuits/galtone_filter.spice and its sections | 20 OTAs, one CMFB loop on each of 10 integrating nodes, 5-bit MIM banks; all five sections drawn (layout/filter.py) | about 74 uA (81 before the OTAs were written as fingers; the supply row fell by 6.9 uA) |
| OTA | circuits/galtone_ota.spice, galtone_ota_wide.spice, galtone_ota_in.spice | NMOS pair with PMOS loads on the CMFB line: W/L 0.5 at 1.9 uA; W/L 0.21 at 3.9 uA with 2.7 times the linear range; W/L 0.625 at 12.7 uA at BP1's and BP2's inputs | 1.9, 3.9, 12.7 uA |
| limiter | circuits/galtone_limiter.spice, galtone_limstage.spice | four AC-coupled resistively loaded NMOS pairs | 41 uA |
| comparator | circuits/galtone_comp.spice | resistor-ratio window (R2/R1 = 40, 24, 18), two stages, inverter buffer | 10-15 uA |

The filter's poles and zeros come from `tools/filter_prototype.py`, which places two band-pass
biquads, a peaking low-pass and two notches for the largest rejection that survives an 8% drift of
f0 with the code held, and `tools/filter_fit.py`, which fits all twelve integrating capacitors to
that placement on the filter's nodal equations, with each notch's feed-forward capacitor loading the
section before it. The composite of band-pass, notch and peaking low-pass sections, and the OTA with active load and
common-mode feedback, follow *Medical Implant Receiver System* (M. Stevens, doctoral dissertation,
Arizona State University, 2012), chapter "Circuit Design", sections "BPF" (Transfer Function Design,
Implementation) and "LIMITER".

## Files

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file; levels above the leaf cells (sections, filter, limiter, top) are included by the benches |
| rtl/ | galtone_ctrl, the control registers and the tuning search, in SystemVerilog |
| benches/ | ngspice decks and the command benches (trim search, whole-IP runs, logic) with their measurement scripts; benches/rtl the Icarus testbenches of galtone_ctrl |
| galtone/ | measurement code: edge counter, trim choice, OTA linear range, phase margin, waveform reader |
| model/ | the system model: block runs, section fits, chain equations, time-domain receiver, FSK discriminator, the tuning loop's decision, the model bench and the long records |
| tools/ | gm/ID extraction, filter placement and capacitor fit, the demo, the datasheet's plots and table |
| layout/ | the gdstk script of the five drawn filter sections, the capm.10 check and the picture scripts |
| flow/ | the OpenROAD flow script of galtone_ctrl, its configuration and SDC, and the timing session of the flow bench |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| crossings/ | the configuration of the crossing corners, run by `make crossings` outside CI |
| tests/ | unit tests; tests/cases holds the project's own inputs, tests/faults the planted faults |
| doc/ | the datasheet, design notes, the design review (design_review.rst), the crossings record, the long records (records.md), plots |
