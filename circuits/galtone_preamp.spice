* Preamp: resistively loaded LVT NMOS pair, gain switched by source degeneration at a fixed load
* A = gm (RL || ro) / (1 + gm Rdeg / 2), gm = 0.51 mS a side (gm/ID 17 at 30 uA, tt)
* code g1 g0: 11 shorts Rdeg (26 dB), 10 leaves R1 (20 dB), 01 leaves R2 (14 dB), 00 leaves R1+R2+R3 (8 dB)
.subckt galtone_preamp inp inn outp outn g0 g1 ib vdd vss

* INPUT PAIR
* LVT because the mixer's common mode is vdd/2 (0.81 V at 1.62 V): a standard-threshold pair would leave
* its tails no headroom. W 400 / L 1 for flicker and gm/ID near 20, source near 0.25 V at ss and 0 C.
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 mult=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 mult=8 ad=14.5 as=14.5 pd=100.58 ps=100.58

* LOADS
* 45 kOhm carries about 17 uA of the 30 uA, so the output sits 0.76 V below vdd at tt
XRL1 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=45
XRL2 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=45
* bleed sources, about 13 uA each, L 2 for ro well above RL
XMB1 outn pb vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMB2 outp pb vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* DEGENERATION
* R1 3.2k, R2 11k, R3 11.8k in series between the sources
XRD1 sp d1 vss sky130_fd_pr__res_high_po_0p35 l=3.2
XRD2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=11
XRD3 d2 sn vss sky130_fd_pr__res_high_po_0p35 l=11.8
* switches: on-resistance under 2% of what each shorts at vdd 1.62 V
XMS1 sp g0 d1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS2 d1 g1 d2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* R3 is shorted unless both bits are low
XMS3 d2 g0 sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4 d2 g1 sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BIAS
* diode on ib (5 uA), tails 6:1 for 30 uA a side, L 2
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 sp ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMT2 sn ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* PMOS diode for the bleed sources, 5 uA mirrored 1:3.6
XMN3 pb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=2 ad=1.13 as=1.13 pd=8.38 ps=8.38

* wire loads
Cw1 outp vss 1f
Cw2 outn vss 1f
Cw3 sp vss 1f
Cw4 sn vss 1f
Cw5 d1 vss 1f
Cw6 d2 vss 1f
Cw7 pb vss 1f
.ends
