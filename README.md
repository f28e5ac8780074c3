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
 inn ─┘  └────────┘      │ composite gm-C filter, N1 drawn       │      │ 4 stages │   │ comp+buf  │
                         └───────────────────────────────────────┘      └──────────┘   └───────────┘
 iref ── bias: mirrors from the bench's reference current to every block; in the filter, a
         constant-gm cell started from iref sets every OTA's Gm against a res_high_po resistor
          ▲ gain, hyst, cap
 ┌────────┴─────────┐
 │ galtone_ctrl     │◄── clk (20 MHz), rst_n, write, address[1:0], write_data[4:0]
 │ (sky130hd cells) │──► read_data[4:0]
 └──────────────────┘
```

The system model (`model/`) is built from block runs at each corner and checked against the
transistors in every sign-off run. The datasheet is `doc/datasheet.md`.

![Whole channel at tt: chain bench, N1 extracted](doc/chain_tt.png)

## Results

`signoff run signoff/galtone.toml` ends SIGNOFF PASS, with every row met and the three planted
faults of its configuration caught. Every figure below is from that run, made by `.ci/run` on a clean
clone of commit 8312d36 (2026-12-22); the commits after it change only documents and plots. The
corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high res and cap) and fast (ff, 1.98 V,
70 C, low res and cap). The filter's first notch section, N1, is simulated from its extracted layout
in every bench that holds the filter. Every other block is its schematic, with junction areas and
estimated wire loads, and the four undrawn filter sections carry wire loads on their banks scaled
from N1's extraction. The worst value over the corners is shown. The datasheet (`doc/datasheet.md`)
gives the same rows with the conditions, the source of each figure and the run that made it.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_typical: whole IP, 1 mV tone, edge errors | 0 | 0 of 19 periods | tt | met |
| function: the same at every corner | 0 | 0 | all | met |
| sensitivity: 119 uV, gain 11, hyst 00, after trim | 0 | 0 | all | met |
| blocker: plus 3.77 mV at 300 kHz, worst phase | 0 | 0 | all | met |
| ota_linear: OTA peak input over linear range | 1.0 | 0.60 | slow | met |
| rejection, 300 kHz-3 MHz after trim (0, 27, 70 C) | 40 dB | 77.4 dB | slow, 0 C | met (stretch 46 dB met) |
| passband spread, 60-140 kHz, code trimmed at 27 C and held (0, 27, 70 C) | 3 dB | 2.48 dB | slow, 0 C | met |
| noise, input-referred at 100 kHz | 20 nV/rtHz | 13.1 (27 C), 15.1 (70 C) | tt | met |
| hysteresis width, 45 / 75 / 100 mV settings, 20 mismatch samples | 72-108 / 120-180 / 160-240 mV | 82.0-100.1 / 136.0-167.0 / 181.2-224.1 | all | met |
| supply current with iref | 440 uA | 265.5 uA | tt | met |
| cmfb_pm: every CMFB loop, lightest and heaviest node of each OTA kind, a notch's node 1 and the LP's output | 45 deg | 50.1 deg | fast | met |
| model against transistors: 100 kHz gain, input to filter output | 1 dB | 0.091 dB | slow | met |
| logic_bench: RTL bench, mismatches against its reference model | 0 | 0 of 8,014 cycles | Icarus, no corner | met |
| logic_reset: output bits unknown after reset | 0 | 0 of 204 bits | Icarus, no corner | met |
| flow_routed: violations left after detailed routing (stock OpenROAD flow) | 0 | 0 | one flow run | met |
| flow_slack_slow, flow_slack_fast: worst setup or hold slack with a 5% derate | 0 ns | 0.402 / 0.195 ns | slow / fast Liberty | met |

The trim codes at 27 C are 14 at tt, 6 at slow and 26 at fast, and the five tt mismatch samples trim
to 13-15. The model row gives 0.006 dB at tt, 0.091 dB at slow and 0.040 dB at fast. The logic rows
come from the RTL in Icarus, and the flow rows from the routed block with extracted parasitics.

The project's own rows, all met:

| row | limit | worst | where |
|---|---|---|---|
| gain_step: gain code 01 to 11 mid-run, written through galtone_ctrl, edge errors after 100 us | 0 | 0 | tt |
| blocker_hf: interferer at the loudest odd harmonic from 1 to 3 MHz (1.1 MHz) | 0 | 0 | all |
| preamp_cm: preamp output common mode over the gain codes | 50 mV | under 0.01 mV | all |
| mim_total: the IP's MIM, N1's dummy strips included | 200 pF | 183.9 pF | tt |
| fbias_startup: filter bias current after 10 us and 1 ms supply ramps | 5% | 0.020% | slow |
| ota_headroom, ota_headroom_hf: OTA peak input over its linear range | 0.77 | 0.60 | slow |
| rejection_mismatch, passband_mismatch: 5 mismatch samples, 27 and 70 C | 40 dB, 3 dB | 77.9 dB, 2.58 dB | tt |
| blocker_mismatch, ota_linear_mismatch: 3 mismatch samples | 0, 0.77 | 0, 0.53 | tt |

`signoff run signoff/notch.toml` signs off the drawn N1 alone: zero DRC errors in Magic and KLayout,
an LVS match, and notch_cmfb_pm (45 deg) at 63.5 deg at tt, 67.1 at slow and 60.7 at fast on the
extracted cell; it ends SIGNOFF PASS in the same CI run. The configurations of the four undrawn
sections (`bp1`, `bp2`, `lp`, `notch2`) end SIGNOFF OPEN, their items listed in `signoff/pending`.
The crossing run (`make crossings`, `doc/crossings.md`) trims from 5 to 28 with the nominal models
and from 6 to 29 on its mismatch samples, inside the bank's 2 to 29.

### CI time

`.ci/run` on a clean clone of commit 8312d36, with an empty HOME, took 22 min 47 s on this machine's
8 cores and 127.8 CPU-minutes (7,521 s user and 150 s system, `/usr/bin/time`), within the
150 CPU-minutes that let a 2-core machine finish inside CI's 120 minutes. The benches that take the
most run time, summed over their corners and samples and read from their run folders:

| bench | runs | run time | longest run |
|---|---|---|---|
| filter | 19 | 31.6 min | 2.2 min |
| blocker | 6 | 27.8 min | 5.1 min (fast) |
| blocker_hf | 3 | 16.7 min | 5.8 min (tt) |
| sens | 3 | 14.1 min | 4.9 min (fast) |
| chain | 3 | 9.7 min | 3.3 min (tt) |

The transient decks run with `.option klu`. On the limiter, startup, hyst and chain benches at tt
it took their run time from 217 to 173 s; every printed figure stayed the same but for the last digit
of the chain's supply current (246.70 against 246.69 uA).

![Filter response at tt](doc/filter_tt.png)

The plots come from CI's run of commit 8312d36: the filter bench at tt with the code held from 27 C
(made by `tools/plot_filter.py` from the bench's run folders at 0, 27 and 70 C) and the chain bench
at tt (made by `make demo`, `tools/demo.py`), with N1 extracted and the other blocks as schematics.

## Drawn notch section

`galtone_notch1` (the filter's first notch, N1, with its four unit-MIM banks) is drawn by
`layout/filter.py` (gdstk, `make layout`) into `build/layout/galtone_notch1.gds`, 251.8 x 193.6 um
(48,734 um2). `signoff run signoff/notch.toml` passes Magic's and KLayout's DRC, netgen LVS and
Magic's capacitance extraction, and its row, notch_cmfb_pm (45 deg on the extracted cell, each CMFB
loop opened at its pins by the notchloop bench), is met: node 1's loop gives 63.5 deg at tt, 67.1 at slow and 60.7 at fast, node 2's 76.7-80.1
(CI's sign-off run of commit 8312d36).

![galtone_notch1: the two Cx banks in one array above with node 1's compensation capacitors at its right, C1 and C2 in one array below, the OTA and CMFB rows between](doc/notch1_layout.png)

The banks on each side of the device rows share one array and one ring: the two Cx banks above
(8 x 29 units of 5.23 um), C1 (4 x 29 of 5.91 um) and C2 (4 x 29 of 4.88 um) below, with a 1 um
strip between the two unit sizes. Each bank fills its 4 x 29 grid with no spare place. Its two
antiparallel halves alternate by row, and every bit and the fixed part (27 units a half) are placed
by 180-degree symmetry about the bank's centre. The ring is ten 1 um strips at the unit gap, shorted
and tied to vss, so that every edge unit has a like neighbour for 2.95 pF of MIM. The order of the
met2 tracks under each row (bits 2, 1, the fixed part, 0, 4, 3) keeps the coupling between a bank's
nodes that the older 10 x 13 grids had, so the extracted notch and pole sit within 0.32% of that
cell's at codes 2, 16 and 29. Each OTA's input pair and load pair are ABBA, and both CMFB cells are
drawn alike, in the same orientation. Each OTA's common-mode Miller capacitors (XC1 and XC2,
9 x 9 um) clear the wells, taps, rails and devices under them, as the kit's rule capm.10 asks: XC1
sits beside the input pair, between the vss rail and the n-well, and XC2 in the middle channel,
under XC1 for the upper row's OTAs and left of it, over the channel's met2 tracks, for the lower
row's. Node 1's compensation capacitors XCC1 (outp) and XCC2 (outn), 18 x 18 um each, are stacked
on one g1 bottom plate right of the Cx array. The picture is made by `make layout-png` (KLayout's
Python module).

## Routed control registers

`galtone_ctrl` (`rtl/galtone_ctrl.sv`) holds the gain, hysteresis and capacitor codes. `flow/run.sh
WORK_FOLDER` takes it through the stock OpenROAD flow on sky130hd (`make flow` runs it into
`build/flow`), with Yosys reading the SystemVerilog through its slang frontend. The flow repairs the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners in one session, with a hold
margin of 0.1 ns. The kit's fast Liberty stops at 1.95 V, 30 mV under the IP's highest supply. The
19 registers and their logic, with the flow's buffers, take 1,121 um2 of a 64 x 64 um die, and the
run takes about a minute. `FLOW_MAX_CORES` caps its threads where other runs share the machine.

![galtone_ctrl routed on sky130hd, 64 x 64 um](doc/ctrl_routed.png)

`flow/constraint.sdc` sets the clock and the port budgets below, and the 5% derate, early and late,
on cells and nets. rst_n is asserted at any time, and its release comes from the chip's reset
synchroniser on clk, so it is timed as recovery and removal.

| constraint | value |
|---|---|
| clk | 20 MHz, uncertainty 0.25 ns for setup and 0.10 ns for hold |
| inputs, rst_n included | 20 ns after clk at the latest, 0.5 ns at the earliest, driven by a buf_2 |
| outputs | 20 ns before clk for the receiver, 20 fF load |

The flow bench (`benches/flow.py`) runs the script and reads the violations left after detailed
routing from the route step's metrics, which must agree with the router's DRC report. It then times
the routed database in one OpenROAD session for each corner (`flow/slack.tcl`), with parasitics
extracted by the kit's OpenRCX rules, at maximum RC for the slow corner and minimum RC for the fast
one. `signoff sim signoff/galtone.toml flow --corner tt` gives:

| figure | limit | value |
|---|---|---|
| route_violations (DRC and antenna) | 0 | 0 |
| slack_slow_ns, worst of setup and hold | 0 ns | 0.402 at hold (setup 7.53) |
| slack_fast_ns, worst of setup and hold | 0 ns | 0.195 at hold (setup 9.01) |

Setup is set by the path from address to read_data, which the two port budgets leave 10 ns. The
flow's own KLayout DRC (the flow Makefile's `drc` target with the platform's `sky130hd.lydrc`,
run outside CI on the GDS of `make flow`, 2026-12-22) reports 0 items, but it is not part of the
bench. The flow's `make lvs` fails as installed, so the routed block has
no LVS yet. `make flow-png` draws the picture from the flow's GDS.

## System model and records

`model/` is the channel's system model (numpy, scipy, control). The model bench runs each block alone
at the run's corner, driven and loaded as in the IP: the preamp at gain 11 from the 2 kOhm source,
each filter section at code 10000 with the sections after it as its load, the OTA kinds' and a
limiter stage's DC sweeps, and the comparator's trip points. It fits each section's poles and zeros,
writes the parameters as JSON into its run folder, and compares the model's 100 kHz gain from the
input to the filter output with a transistor .ac of the whole IP in the same run. A time-domain
receiver built from the same parameters runs the long records, `make blocker-table` (edge errors and
OTA headroom over interferer level and offset, checked against the transistor blocker benches) and
`make ber` (noncoherent FSK at 75 kbps beside Pb = 0.5 exp(-Eb/2N0)). Both are outside CI, and their
results are in `doc/records.md`.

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

`galtone_ctrl` (`rtl/galtone_ctrl.sv`) holds the codes that drive the control pins. It runs on a
20 MHz clock with an asynchronous active-low reset. A write takes `write_data` into the register at
`address` on the rising edge where `write` is high, and on the next rising edge all three codes move
to the pins together, so the capacitor bank never sees a mix of its old and new code. `read_data`
returns the code on the pins at `address`, without a clock.

| address | register | bits taken | reset |
|---|---|---|---|
| 0 | gain | write_data[1:0] | 11 |
| 1 | hyst | write_data[1:0] | 00 |
| 2 | cap | write_data[4:0] | 10000 |
| 3 | none: writes are ignored, reads give 0 | | |

| port | direction | function |
|---|---|---|
| clk, rst_n | in | 20 MHz clock, reset (low) |
| write, address[1:0], write_data[4:0] | in | one-clock write strobe, register, data |
| read_data[4:0] | out | code on the pins at address |
| gain[1:0], hyst[1:0], cap[4:0] | out | to the pins of galtone_top |

The logic bench (`benches/logic.py`, rows logic_bench and logic_reset) compiles two testbenches with
Icarus (`iverilog -g2012`) and runs them. `benches/rtl/galtone_ctrl_tb.sv` holds its own reference
model and runs 8,014 clocks of fixed-seed traffic: writes to all four addresses, back to back and to
one register on consecutive clocks, reads at every address, and resets asserted and released
between clock edges, 57 of them between a write and its load edge. It compares gain, hyst, cap and
read_data with the model 10 ns before every rising edge. `benches/rtl/galtone_ctrl_reset_tb.sv`
starts with every input unknown, asserts reset, releases it with the inputs defined and counts the
unknown bits of every output at every address, once from power-up and once from written codes; it
also checks the reset values. `failures` adds the mismatches of both benches.
`signoff sim signoff/galtone.toml logic --corner tt` gives failures = 0 (4,396 writes, 3,618 reads,
133 resets) and unknown_after_reset = 0. The planted fault `fault_logic`, which loads the codes on
the write edge itself, gives failures = 2564.

The gain_step bench runs the controller inside the whole-IP transient. ngspice builds
`rtl/galtone_ctrl.sv` with iverilog in the run's folder and runs it in Icarus through d_cosim. Bench
sources drive clk, rst_n, write, address and write_data through adc_bridge, and the codes reach the
pins through dac_bridge (1 ns edges) and 1 kOhm. The bench resets the controller, writes gain 01
and hyst 01 during the supply ramp and gain 11 at 150 us. The clock runs in two bursts around the
writes, since every clock cycle costs the solver about 25 time points. At tt
(`signoff sim signoff/galtone.toml gainstep --corner tt`, N1 extracted) gain1 reaches vdd/2
54.7 ns after the write's clock edge, one clock and the bridges' delays later, and the row gives
edge_errors = 0 of 19 periods.

## Blocks

| block | file | design | current (tt) |
|---|---|---|---|
| bias | circuits/galtone_bias.spice | NMOS diode on iref, PMOS mirrors of 5 uA to each block | 25 uA with its four outputs |
| preamp | circuits/galtone_preamp.spice | LVT NMOS pair (W 400 / L 1, 44 uA a side), 26 kOhm res_high_po loads with PMOS bleed, gain by switched source degeneration | 90 uA |
| coupling | circuits/galtone_couple.spice | series MIM and 5 MOhm to the next stage's bias: 4.4 pF (7.2 kHz) into the filter, 2.0 pF (16 kHz) in the limiter | 0 |
| filter bias | circuits/galtone_fbias.spice | constant-gm cell started from iref: Gm of the OTA pair set against 35 kOhm of res_high_po, so f0 holds against temperature | 17 uA with its 5 uA reference |
| filter | circuits/galtone_filter.spice and its sections | 20 OTAs, one CMFB loop on each of 10 integrating nodes, 5-bit MIM banks; N1 drawn (galtone_notch1) | 81 uA |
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
| rtl/ | galtone_ctrl, the control registers, in SystemVerilog |
| benches/ | ngspice decks and the command benches (trim search, whole-IP runs, logic) with their measurement scripts; benches/rtl the Icarus testbenches of galtone_ctrl |
| galtone/ | measurement code: edge counter, trim choice, OTA linear range, phase margin, waveform reader |
| model/ | the system model: block runs, section fits, chain equations, time-domain receiver, FSK discriminator, the model bench and the long records |
| tools/ | gm/ID extraction, filter placement and capacitor fit, the demo, the datasheet's plots and table |
| layout/ | the gdstk script of the drawn notch section and its picture script |
| flow/ | the OpenROAD flow script of galtone_ctrl, its configuration and SDC, and the timing session of the flow bench |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| crossings/ | the configuration of the crossing corners, run by `make crossings` outside CI |
| tests/ | unit tests; tests/cases holds the project's own inputs, tests/faults the planted faults |
| doc/ | the datasheet, design notes, the design review (design_review.rst), the crossings record, the long records (records.md), plots |
