* Second band-pass biquad BP2, the filter's gain stage: two-integrator loop, band-pass taken at node 1
* w0 = K / sqrt(C1 C2), Q = sqrt(C1 / C2) with equal loop OTAs (K = Gm / 2 for floating C);
* C1 8.61p, C2 4.35p nominal. Centre gain Gm_in / Gm_q = 3.2 at tt. The interferer has passed BP1
* here, and a band-pass has no DC gain to multiply the OTAs' offsets.
* Node 1's and node 2's CMFB loops close outside the cell: the level above joins fb1 to g1 and fb2 to g2.
.subckt galtone_bp2 inp inn outp outn c0 c1 c2 c3 c4 vcm vbn fb1 g1 fb2 g2 vdd vss

* NODE 1 (output)
* The gain puts up to 50 mV of interferer on this node at the slow corner, so every OTA that
* reads it is galtone_ota_wide.
XIN inp inn outp outn g1 vbn vdd vss galtone_ota_in
XQ outp outn outn outp g1 vbn vdd vss galtone_ota_wide
X21 n2p n2n outn outp g1 vbn vdd vss galtone_ota_wide
XCM1 outp outn vcm fb1 vbn vdd vss galtone_cmfb

* NODE 2
X12 outp outn n2p n2n g2 vbn vdd vss galtone_ota_wide
XCM2 n2p n2n vcm fb2 vbn vdd vss galtone_cmfb

* CAPACITOR BANKS
* C = cnom (0.64 + 0.024 code) once drawn, unit 0.012 cnom: 1, 2, 4, 8, 16 switched units from
* each side and a fixed part, each half antiparallel so that p and n see the same bottom-plate
* parasitic. The step lets every corner, crossing and mismatch sample trim to a code from 2 to 29
* (filter bench, trim_margin). Each group is one kit MIM with m for its units and mf for their
* mismatch, since m= alone copies one unit's draw to every unit.
* Each group is one array of the drawn cell (layout/filter.py), one instance a unit there. The
* drawn wiring and bottom plates add to each bank, so this file sits under its drawn capacitance
* and the codes are centred on the extracted cell. The fixed parts, 23 (C1) and 21 (C2) units
* a half, are counted on the extracted cell: its peak sits +2.3%, -0.6% and +1.2% from the
* wire-loaded schematic's at codes 2, 16 and 29, Q 1.7% high (ac run of the section alone, tt).

* C1 across node 1, unit 103.3 fF
XC1F1 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08 m=23 mf=23
XC1F2 outn outp sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08 m=23 mf=23
XC1A0 outp c1a0 sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08 m=1
XC1B0 outn c1b0 sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08 m=1
XC1A1 outp c1a1 sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08 m=2 mf=2
XC1B1 outn c1b1 sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08 m=2 mf=2
XC1A2 outp c1a2 sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08 m=4 mf=4
XC1B2 outn c1b2 sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08 m=4 mf=4
XC1A3 outp c1a3 sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08 m=8 mf=8
XC1B3 outn c1b3 sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08 m=8 mf=8
XC1A4 outp c1a4 sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08 m=16 mf=16
XC1B4 outn c1b4 sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08 m=16 mf=16
XSC10 outp outn c1a0 c1b0 c0 c0b vdd vss galtone_capswitch
XSC11 outp outn c1a1 c1b1 c1 c1b vdd vss galtone_capswitch
XSC12 outp outn c1a2 c1b2 c2 c2b vdd vss galtone_capswitch
XSC13 outp outn c1a3 c1b3 c3 c3b vdd vss galtone_capswitch
XSC14 outp outn c1a4 c1b4 c4 c4b vdd vss galtone_capswitch

* C2 across node 2, unit 52.2 fF
XC2F1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 m=21 mf=21
XC2F2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 m=21 mf=21
XC2A0 n2p c2a0 sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 m=1
XC2B0 n2n c2b0 sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 m=1
XC2A1 n2p c2a1 sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 m=2 mf=2
XC2B1 n2n c2b1 sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 m=2 mf=2
XC2A2 n2p c2a2 sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 m=4 mf=4
XC2B2 n2n c2b2 sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 m=4 mf=4
XC2A3 n2p c2a3 sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 m=8 mf=8
XC2B3 n2n c2b3 sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 m=8 mf=8
XC2A4 n2p c2a4 sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 m=16 mf=16
XC2B4 n2n c2b4 sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 m=16 mf=16
XSC20 n2p n2n c2a0 c2b0 c0 c0b vdd vss galtone_capswitch
XSC21 n2p n2n c2a1 c2b1 c1 c1b vdd vss galtone_capswitch
XSC22 n2p n2n c2a2 c2b2 c2 c2b vdd vss galtone_capswitch
XSC23 n2p n2n c2a3 c2b3 c3 c3b vdd vss galtone_capswitch
XSC24 n2p n2n c2a4 c2b4 c4 c4b vdd vss galtone_capswitch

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
