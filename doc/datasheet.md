# Galtone: baseband I channel for a 402-405 MHz MICS receiver

Galtone takes the passive mixer's differential output in a 402-405 MHz MICS receiver for an
implant, amplifies it, selects the 60-140 kHz data band with a composite notched gm-C filter and
limits it to a rail-to-rail IF for the chip's digital FSK discriminator. It is built on SKY130 at
1.8 V. A 119 uV peak wanted tone at 100 kHz decodes without a missed or extra edge while a 3.77 mV
peak interferer (30 dB stronger) sits at 300 kHz, at every corner. The filter's capacitor code is
trimmed once at 27 C, to the code whose filter gains at 60 kHz and 140 kHz are closest, and held
over temperature. The codes are held by `galtone_ctrl`, a small register block that is synthesised
and routed by the kit's stock OpenROAD flow.

```
          gain[1:0]                cap[4:0]                                   hyst[1:0]
 inp ─┐  ┌────────┐      ┌───────────────────────────────────────┐      ┌──────────┐   ┌───────────┐
 2k   ├──┤ preamp ├─C||R─┤ BP1 → BP2(gain) → LP → N1 → N2        ├─C||R─┤ limiter  ├───┤ hysteresis├── out
 inn ─┘  └────────┘      │ composite gm-C filter, all five drawn │      │ 4 stages │   │ comp+buf  │
                         └───────────────────────────────────────┘      └──────────┘   └───────────┘
 iref ── bias: mirrors to every block; a constant-gm cell sets the filter's Gm against res_high_po
          ▲ gain, hyst, cap
 ┌────────┴─────────┐
 │ galtone_ctrl     │◄── clk (20 MHz), rst_n, write, address[2:0], write_data[4:0], tune_out
 │ (sky130hd cells) │──► read_data[4:0], tune_enable, tune_reset, tune_integrate, tune_chop
 └──────────────────┘
```

## Ports

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62-1.98 V; vss is the substrate |
| inp, inn | in | mixer output, 2 kOhm differential source, common mode vdd/2, DC-coupled |
| iref | in | 5 uA into the pin (an NMOS diode, 0.6-0.7 V) |
| gain1, gain0 | in | preamp gain: 11 = 26 dB, 10 = 20 dB, 01 = 14 dB, 00 = 8 dB |
| hyst1, hyst0 | in | window half-width: 00 = 45 mV, 01 = 75 mV, 1x = 100 mV |
| cap4 ... cap0 | in | filter capacitor code, binary, 10000 nominal; a higher code lowers f0 |
| out | out | rail-to-rail limited IF, one rising and one falling edge per cycle, drives 50 fF |

The control pins are static CMOS levels. Each switch makes its own complement, so the analog part
needs no logic to run.

## Control registers

`galtone_ctrl` runs on a 20 MHz clock with an asynchronous active-low reset. A write takes
`write_data` into the register at `address` on the rising clock edge where `write` is high. On the
next rising edge all three codes move to the pins together, so the capacitor bank never holds a mix
of its old and new code. `read_data` returns, without a clock, the code on the pins at addresses 0
to 2 and the register at 3 and 4.

| address | register | write | read | reset |
|---|---|---|---|---|
| 0 | gain | write_data[1:0] | code on the pins | 11 (26 dB) |
| 1 | hyst | write_data[1:0] | code on the pins | 00 (45 mV) |
| 2 | cap | write_data[4:0]; ends a running search with done low | code on the pins; the tuned code after a search | 10000 (mid code) |
| 3 | tune | write_data[0] = 1 starts a search (self-clearing; ignored while busy) | [1] busy, [2] done, other bits 0 | not busy, not done |
| 4 | window | write_data[4:0] = k: window N = 96 + 2k clocks, taken by the next search | k | 16 (N = 128) |
| 5-7 | none: writes are ignored, reads return 0 | | | |

| port | direction | function |
|---|---|---|
| clk, rst_n | in | 20 MHz clock, reset (active low) |
| write, address[2:0], write_data[4:0] | in | one-clock write strobe, register address, data |
| tune_out | in | tuning comparator, asynchronous (two flops on clk) |
| read_data[4:0] | out | the code on the pins at address, or the register |
| gain[1:0], hyst[1:0], cap[4:0] | out | to the control pins of the channel |
| tune_enable, tune_reset, tune_integrate, tune_chop | out | to the tuning replica (not yet in the channel) |

A search (start at address 3) holds tune_reset high for 64 clocks, then for each bit from cap[4]
down puts the trial code on the cap pins, holds tune_reset for 8 clocks, integrates for N clocks
with tune_chop high in the second half, holds 4 clocks and keeps the bit when tune_out is 1. It ends
64 + 5 (N + 12) clocks after the start, 764 clocks (38.2 us) at N = 128, with the result in the cap
register and done set. A reset or a write to the cap register ends it with done low.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| reference current | 5 uA from the chip's bias |
| source | 2 kOhm differential (1 kOhm a side), common mode vdd/2 |
| load on out | 50 fF |
| wanted tone | 100 kHz; data tones from 60 to 140 kHz |
| interferer | 300 kHz to 3 MHz |

Three corners bound the characteristics: tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high res and
cap) and fast (ff, 1.98 V, 70 C, low res and cap). The filter rows are also taken at 0, 27 and 70 C
at every corner, with the code trimmed at 27 C and held. The crossings of process, supply,
temperature and passives that these corners leave out were run once and are recorded in the
crossings record (doc/crossings.md).

## Electrical characteristics

Every row of the specification, with the project's own rows below them. The worst figure is taken
over every corner, temperature and mismatch sample that the row runs at. The source column says what
was simulated: the five filter sections (BP1, BP2, the LP, N1 and N2) are their extracted layouts
in every bench that holds the filter, with estimated loads on the wires between them, and the other
analog blocks are schematics with junction areas and estimated wire loads.

<!-- characteristics: begin -->
| row | condition | limit | worst | where | source |
|---|---|---|---|---|---|
| function_typical | whole IP from a supply ramp, 1 mV peak tone at 100 kHz, gain code 2, hysteresis +-75 mV, mid cap code: cycles without exactly one full-swing edge pair | at most 0 cycles | 0 | tt | transistors, filter sections extracted |
| function | the function_typical run at every corner | at most 0 cycles | 0 | every run | transistors, filter sections extracted |
| sensitivity | 119 uV peak tone, maximum gain, +-45 mV hysteresis, after cap-code trim: missed or extra edges | at most 0 cycles | 0 | every run | transistors, filter sections extracted |
| blocker | the sensitivity tone plus a 3.77 mV peak interferer at 300 kHz, same settings and trim: missed or extra edges | at most 0 cycles | 0 | every run | transistors, filter sections extracted |
| ota_linear | invariant: largest peak differential input of any filter OTA during the blocker run, over that OTA's linear range | at most 1 | 0.679 | slow | transistors, filter sections extracted |
| rejection | filter gain at 100 kHz over the largest gain from 300 kHz to 3 MHz, after trim | at least 40 dB | 66.2 | fast temp=0 | transistors, filter sections extracted |
| rejection_stretch | stretch: 46 dB rejection | at least 46 dB (stretch) | 66.2 | fast temp=0 | transistors, filter sections extracted |
| passband | largest minus smallest filter gain from 60 to 140 kHz, after trim | at most 3 dB | 1.62 | slow temp=70 | transistors, filter sections extracted |
| noise | input-referred noise at 100 kHz with the 2 kOhm source, maximum gain, from .noise | at most 20 nV/rtHz | 14.75 | tt temp=70 | transistors, filter sections extracted |
| hyst45 | hysteresis window width, +-45 mV setting (90 mV nominal), untrimmed, mismatch included | 72 to 108 mV | 81.95 to 100.1 | all | schematic |
| hyst75 | hysteresis window width, +-75 mV setting (150 mV nominal), untrimmed, mismatch included | 120 to 180 mV | 136 to 167 | all | schematic |
| hyst100 | hysteresis window width, +-100 mV setting (200 mV nominal), untrimmed, mismatch included | 160 to 240 mV | 181.2 to 224.1 | all | schematic |
| supply | average supply current of the whole IP, reference current included, over the last 50 us of the chain run | at most 440 uA | 258.6 | tt | transistors, filter sections extracted |
| model | system model against transistors: 100 kHz small-signal gain from input to filter output, absolute difference | at most 1 dB | 0.109 | slow | model against transistors, filter sections extracted |
| cmfb_pm | lowest phase margin of every common-mode feedback loop, each with its lightest and heaviest load in the IP | at least 45 deg | 51.86 | fast | transistors; N2, the LP and N1 extracted |
| logic_bench | self-checking RTL bench in Icarus: mismatches against the reference model | at most 0 | 0 | one run, no corner | RTL in Icarus |
| logic_reset | reset test in Icarus: output bits that are X or Z after reset | at most 0 | 0 | one run, no corner | RTL in Icarus |
| flow_routed | stock OpenROAD flow on sky130hd: violations left after detailed routing | at most 0 | 0 | one run, slow and fast Liberty | routed layout (OpenROAD) |
| flow_slack_slow | worst setup or hold slack at the slow Liberty corner with a 5% derate | at least 0 ns | 0.325 | one run, slow and fast Liberty | routed layout (OpenROAD) |
| flow_slack_fast | worst setup or hold slack at the fast Liberty corner with a 5% derate | at least 0 ns | 0.108 | one run, slow and fast Liberty | routed layout (OpenROAD) |
| gain_step | gain code 01 to 11 at 150 us, written through galtone_ctrl in d_cosim, 1 mV tone: missed or extra edges from 250 to 450 us (output common mode step of the preamp) | at most 0 cycles | 0 | tt | transistors, filter sections extracted, galtone_ctrl in Icarus |
| blocker_hf | the blocker run with the interferer at the odd harmonic from 1 to 3 MHz that the filter passes most, at the worst phase | at most 0 cycles | 0 | every run | transistors, filter sections extracted |
| preamp_cm | preamp output common mode, largest minus smallest over the four gain codes, so that a code change does not step the filter's input | at most 50 mV | 0 | every run | schematic |
| mim_total | MIM of the whole IP from the expanded netlist (filter with its banks, couplings, CMFB compensation) | at most 200 pF | 190.8 | tt | netlist, filter sections extracted |
| fbias_startup | filter bias output current after supply and reference ramps of 10 us and 1 ms, read 90 us and 100 us after each ramp ends, against its value on a steady supply (the larger deviation) | at most 5 % | 0.02022 | slow | schematic |
| ota_headroom | largest peak of any filter OTA's input in the blocker run over that OTA kind's linear range at the corner: the margin that the resistor-set Gm and mismatch need | at most 0.77 | 0.679 | slow | transistors, filter sections extracted |
| ota_headroom_hf | the same margin in the blocker_hf run | at most 0.77 | 0.682 | slow | transistors, filter sections extracted |
| blocker_mismatch | the blocker run with device mismatch: comparator offset against its window, OTA offsets through the filter's DC path | at most 0 cycles | 0 | every run | transistors, filter sections extracted |
| ota_linear_mismatch | largest OTA input peak over its linear range in the blocker run with device mismatch, DC offsets of the filter's nodes included | at most 0.77 | 0.538 | tt sample 2 | transistors, filter sections extracted |
| rejection_mismatch | rejection after trim with device mismatch: the notch zeros follow the Cx, C1 and C2 unit ratios and the OTAs' Gm | at least 40 dB | 68.21 | tt temp=27 sample 3 | transistors, filter sections extracted |
| passband_mismatch | passband spread after trim with device mismatch | at most 3 dB | 1.46 | tt temp=70 sample 5 | transistors, filter sections extracted |
| notch_cmfb_pm | lowest phase margin of the drawn notch section's two CMFB loops, extracted, each opened at its pins for double injection, the section loaded as in the filter | at least 45 deg | 63.51 | fast | extracted layout |
| bp1_cmfb_pm | lowest phase margin of the drawn section's two CMFB loops, extracted, each opened at its pins for double injection, the section driven and loaded as in the filter | at least 45 deg | 61.9 | fast | extracted layout |
| bp2_cmfb_pm | lowest phase margin of the drawn section's two CMFB loops, extracted, each opened at its pins for double injection, the section driven and loaded as in the filter | at least 45 deg | 65.61 | fast | extracted layout |
| lp_cmfb_pm | lowest phase margin of the drawn section's two CMFB loops, extracted, each opened at its pins for double injection, the section driven and loaded as in the filter | at least 45 deg | 60.67 | fast | extracted layout |
| notch2_cmfb_pm | lowest phase margin of the drawn section's two CMFB loops, extracted, each opened at its pins for double injection, the section driven and loaded as in the filter | at least 45 deg | 77.55 | fast | extracted layout |

Generated by `tools/datasheet_table.py` from the signoff runs of CI on commit b43ad40 (`signoff run` of signoff/galtone.toml, notch.toml, bp1.toml, bp2.toml, lp.toml and notch2.toml, each SIGNOFF PASS), 2026-12-23.
<!-- characteristics: end -->

## Typical curves

The filter, noise and hysteresis curves are drawn by `tools/plot_datasheet.py` (`make
datasheet-plots`) from the run folders of the sign-off run named under the characteristics table.

![Filter response at the three corners](filter_corners.png)

The filter response is taken from the filter's input to its output, driven by the preamp's output
impedance and loaded by the limiter, at each corner's code trimmed at 27 C (16 at tt, 8 at slow and
28 at fast). The three curves of each corner are 0, 27 and 70 C with that code held.

![Input-referred noise against frequency](noise_spectrum.png)

The noise is referred to the open-circuit voltage of the 2 kOhm source, at gain 11 and code 10000,
from .noise of the whole IP with the output at the limiter's output. Inside the band it is set by
the source (5.8 nV/rtHz at 27 C), the preamp and the first three filter sections.

![Hysteresis window widths](hysteresis.png)

Each hysteresis setting carries 20 mismatch samples at each corner, untrimmed. The dashed lines are
the limits, 20% either side of nominal.

## Blocker immunity and bit error rate

These two records are too long for CI and run on the system model at tt (`make blocker-table`,
`make ber`), whose parameters come from the model bench's block runs. The record of both, with the
model's parameters and its limits, is the long-records note (doc/records.md).

![Blocker table from the model at tt](blocker_table.png)

The model finds no edge error from 0 to 45 dB above the 119 uV wanted tone, at every offset from
300 kHz to 3 MHz and at every phase tried. The right-hand table is the largest peak at a filter
node's input over that OTA's linear range. It passes 1 at about 36 dB (BP1's input OTA), so the
specification's invariant holds to 36 dB, 6 dB beyond the 30 dB of the blocker row. The cells above
36 dB rest on a tanh in place of that OTA and have not been run on transistors. At 300 kHz and at
1.1 MHz (the blocker_hf offset), 30 dB, the model's verdicts and OTA ratios agree with the transistor
blocker benches at tt (0 edge errors, 0.50 against 0.50).

![BER at 75 kbps from the model at tt](ber.png)

Binary FSK at 75 kbps with tones at 62.5 and 137.5 kHz, with white noise at the model's
input-referred density, goes through the receiver model and a noncoherent discriminator that
correlates the limited output with both tones over each bit. At a BER of 1e-3 the channel needs
1.4 dB more Eb/N0 than Pb = 0.5 exp(-Eb/2N0), 0.4 dB of it in the discriminator itself (the tones
complete 0.83 and 1.83 cycles a bit) and the rest in the limiter and comparator. At the sensitivity
level (119 uV peak) Eb/N0 is about 27 dB.

## Layout

![The five filter sections, BP1 to N2](filter_layout.png)

The filter's five sections are drawn by `layout/filter.py`: `galtone_bp1` 404.5 x 176.0 um,
`galtone_bp2` 344.0 x 141.0 um, `galtone_lp` 299.2 x 147.2 um, `galtone_notch1` 250.2 x 193.6 um and
`galtone_notch2` 273.5 x 191.7 um, 0.26 mm2 in all. Each holds its OTAs, two CMFB cells and its
unit-MIM banks, the banks on each side of its device rows in one common-centroid array with a ring
of 1 um dummy strips. Each section's own configuration (`signoff run signoff/bp1.toml` ...
`notch2.toml`, `notch.toml` for N1) passes Magic's and KLayout's DRC, netgen LVS, and the section's
CMFB row on the extracted cell (rows bp1_cmfb_pm to notch2_cmfb_pm above). The other analog blocks
are not drawn.

![galtone_ctrl routed on sky130hd](ctrl_routed.png)

`galtone_ctrl` is routed by the kit's stock OpenROAD flow (sky130hd) on a 92 x 92 um die, with 55
registers. The flow bench times it on the routed database with extracted parasitics at the slow and
fast Liberty corners, one corner a session, with a 5% derate. The table above holds the flow rows of
CI's run, before the tuning search; with it, `signoff sim signoff/galtone.toml flow` gives 0 route
violations and a worst slack of 0.325 ns at the slow corner and 0.108 ns at the fast one, and the
logic rows stay at 0 (`signoff sim signoff/galtone.toml logic`). The kit's fast Liberty stops at
1.95 V, 30 mV under the channel's highest supply. The flow's LVS does not run as installed, so the
routed block has no LVS.
