* Peaking low-pass biquad LP: the band-pass loop with its output at node 2
* DC gain Gm_in / Gm_21 = 1, peak about Q at w0; C1 4.89p, C2 11.87p nominal. It restores the
* passband droop of the band-pass sections.
* Node 1's and node 2's CMFB loops close outside the cell: the level above joins fb1 to g1 and fb2 to g2.
.subckt galtone_lp inp inn outp outn c0 c1 c2 c3 c4 vcm vbn fb1 g1 fb2 g2 vdd vss

* NODE 1
* input OTA reads BP2's output, wide for its interferer
XIN inp inn n1p n1n g1 vbn vdd vss galtone_ota_wide
* node 1 carries BP2's interferer at about Q, so the OTAs that read it are wide too
XQ n1p n1n n1n n1p g1 vbn vdd vss galtone_ota_wide
X21 outp outn n1n n1p g1 vbn vdd vss galtone_ota
XCM1 n1p n1n vcm fb1 vbn vdd vss galtone_cmfb

* NODE 2 (output)
X12 n1p n1n outp outn g2 vbn vdd vss galtone_ota_wide
XCM2 outp outn vcm fb2 vbn vdd vss galtone_cmfb
* N1's Cx banks load the output's common mode with 5 pF a side; 0.3 pF from each output to the
* load gates splits that pole off, as in the notches (lploop, schematic: 58.8 degrees at fast,
* 43.5 without). To the differential signal it adds 0.15 pF to C2.
XCC1 outp g2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCC2 outn g2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* CAPACITOR BANKS
* C = cnom (0.64 + 0.024 code) once drawn, unit 0.012 cnom: 1, 2, 4, 8, 16 switched units from
* each side and a fixed part, each half antiparallel so that p and n see the same bottom-plate
* parasitic. The step lets every corner, crossing and mismatch sample trim to a code from 2 to 29
* (filter bench, trim_margin). Each group is one kit MIM with m for its units and mf for their
* mismatch, since m= alone copies one unit's draw to every unit.
* Each group is one array of the drawn cell (layout/filter.py), one instance a unit there. The
* drawn wiring and bottom plates add to each bank, so this file sits under its drawn capacitance
* and the codes are centred on the extracted cell. The fixed parts, 23 (C1) and 23 (C2) units
* a half, are counted on the extracted cell: its peak sits 0%, -1.7% and -0.6% from the wire-loaded
* schematic's at codes 2, 16 and 29, gain at w0 0.1-0.3 dB high (ac run of the section alone, tt).

* C1 across node 1, unit 58.7 fF
XC1F1 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 m=23 mf=23
XC1F2 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 m=23 mf=23
XC1A0 n1p c1a0 sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 m=1
XC1B0 n1n c1b0 sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 m=1
XC1A1 n1p c1a1 sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 m=2 mf=2
XC1B1 n1n c1b1 sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 m=2 mf=2
XC1A2 n1p c1a2 sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 m=4 mf=4
XC1B2 n1n c1b2 sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 m=4 mf=4
XC1A3 n1p c1a3 sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 m=8 mf=8
XC1B3 n1n c1b3 sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 m=8 mf=8
XC1A4 n1p c1a4 sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 m=16 mf=16
XC1B4 n1n c1b4 sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 m=16 mf=16
XSC10 n1p n1n c1a0 c1b0 c0 c0b vdd vss galtone_capswitch
XSC11 n1p n1n c1a1 c1b1 c1 c1b vdd vss galtone_capswitch
XSC12 n1p n1n c1a2 c1b2 c2 c2b vdd vss galtone_capswitch
XSC13 n1p n1n c1a3 c1b3 c3 c3b vdd vss galtone_capswitch
XSC14 n1p n1n c1a4 c1b4 c4 c4b vdd vss galtone_capswitch

* C2 across node 2, unit 142.4 fF
XC2F1 outp outn sky130_fd_pr__cap_mim_m3_1 w=8.32 l=8.32 m=23 mf=23
XC2F2 outn outp sky130_fd_pr__cap_mim_m3_1 w=8.32 l=8.32 m=23 mf=23
XC2A0 outp c2a0 sky130_fd_pr__cap_mim_m3_1 w=8.32 l=8.32 m=1
XC2B0 outn c2b0 sky130_fd_pr__cap_mim_m3_1 w=8.32 l=8.32 m=1
XC2A1 outp c2a1 sky130_fd_pr__cap_mim_m3_1 w=8.32 l=8.32 m=2 mf=2
XC2B1 outn c2b1 sky130_fd_pr__cap_mim_m3_1 w=8.32 l=8.32 m=2 mf=2
XC2A2 outp c2a2 sky130_fd_pr__cap_mim_m3_1 w=8.32 l=8.32 m=4 mf=4
XC2B2 outn c2b2 sky130_fd_pr__cap_mim_m3_1 w=8.32 l=8.32 m=4 mf=4
XC2A3 outp c2a3 sky130_fd_pr__cap_mim_m3_1 w=8.32 l=8.32 m=8 mf=8
XC2B3 outn c2b3 sky130_fd_pr__cap_mim_m3_1 w=8.32 l=8.32 m=8 mf=8
XC2A4 outp c2a4 sky130_fd_pr__cap_mim_m3_1 w=8.32 l=8.32 m=16 mf=16
XC2B4 outn c2b4 sky130_fd_pr__cap_mim_m3_1 w=8.32 l=8.32 m=16 mf=16
XSC20 outp outn c2a0 c2b0 c0 c0b vdd vss galtone_capswitch
XSC21 outp outn c2a1 c2b1 c1 c1b vdd vss galtone_capswitch
XSC22 outp outn c2a2 c2b2 c2 c2b vdd vss galtone_capswitch
XSC23 outp outn c2a3 c2b3 c3 c3b vdd vss galtone_capswitch
XSC24 outp outn c2a4 c2b4 c4 c4b vdd vss galtone_capswitch

* code complements, one inverter a bit for all banks
XI0n c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0p c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1n c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1p c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2n c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2p c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3n c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3p c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4n c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4p c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends
