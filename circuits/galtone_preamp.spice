.subckt galtone_preamp inp inn outp outn g0 g1 ib vdd vss

* INPUT PAIR
* LVT because the mixer's common mode is vdd/2 (0.81 V at 1.62 V), where a standard-threshold pair
* leaves its tails no room. The kit's mult only scales the mismatch draw and m sets the width, so
* both are given.
* W 400 / L 1 for flicker, 44 uA: gm/ID 24, gm 1.06 mS (22 and 0.98 mS at 70 C)
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 mult=8 m=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 mult=8 m=8 ad=14.5 as=14.5 pd=100.58 ps=100.58

* LOADS
* 26 kOhm carries 29 uA of the 44 uA, so the output sits 0.76 V below vdd at tt
XRL1 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=25.2
XRL2 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=25.2
* bleed sources, 15 uA each, gm/ID 7, L 4 for low gm and flicker
XMB1 outn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 outp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEGENERATION
* A = gm (RL || ro) / (1 + gm Rdeg / 2)
* code 11 shorts Rdeg (26 dB), 10 leaves R1 (20 dB), 01 leaves R2 (14 dB), 00 leaves R1+R2+R3 (8 dB)
XRD1 sp d1 vss sky130_fd_pr__res_high_po_0p35 l=1.42
XRD2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=5.76
XRD3 d2 sn vss sky130_fd_pr__res_high_po_0p35 l=5.75
* switches, 14 Ohm a stage at code 11, under 1% of R1
* Their 42 Ohm in series with the input adds 0.9 nV/rtHz at maximum gain.
XMS1 sp g0 d1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XMS2 d1 g1 d2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
* R3 is shorted unless both bits are low
XMS3 d2 g0 sn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMS4 d2 g1 sn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58

* BIAS
* diode on ib (5 uA) and tails of one W 2 / L 2 unit, 2:18, 44 uA a side
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1 sp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=18 m=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 sn ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=18 m=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS diode for the bleed sources, 2.5 uA mirrored 1:6
XMN3 pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
Cw1 outp vss 1f
Cw2 outn vss 1f
Cw3 sp vss 1f
Cw4 sn vss 1f
Cw5 d1 vss 1f
Cw6 d2 vss 1f
Cw7 pb vss 1f
.ends
