* Second notch section N2, drawn on N1's floorplan: low-pass notch biquad, input fed to node 1
* through Cx and to node 2 through an inverting OTA, with fixed capacitors built from unit MIMs
* V1 / Vin = (s2 Cx C2 + K2) / (s2 C1' C2 + s K C2 + K2), C1' = C1 + Cx; Cx 7.48p, C1 2.76p, C2 2.19p
* wz = K / sqrt(Cx C2), wp = K / sqrt(C1' C2), HF gain Cx / C1'. Cx is trimmed with C1 and C2 so that
* the notch keeps its place relative to the poles across the code.
* Node 1's and node 2's CMFB loops close outside the cell: the level above joins fb1 to g1 and fb2 to g2.
.subckt galtone_notch2 inp inn outp outn c0 c1 c2 c3 c4 vcm vbn fb1 g1 fb2 g2 vdd vss

* NODE 1 (output)
XQ outp outn outn outp g1 vbn vdd vss galtone_ota
X21 n2p n2n outn outp g1 vbn vdd vss galtone_ota
XCM1 outp outn vcm fb1 vbn vdd vss galtone_cmfb
* The Cx banks load node 1's common mode, which brings the loop's output pole under its crossover;
* 2.4 pF from each output to the load gates splits it off, as the OTAs' Miller capacitors do. The
* cmfb bench holds N2's input at vcm, the heaviest case: 50 degrees at fast with 34 um squares,
* 49 with 32 and 43 with 25 (83 on notch2loop, driven by N1, extracted). To the differential
* signal it counts as 1.2 pF of C1.
XCC1 outp g1 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XCC2 outn g1 sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* NODE 2
X12 outp outn n2p n2n g2 vbn vdd vss galtone_ota
XA inp inn n2n n2p g2 vbn vdd vss galtone_ota
XCM2 n2p n2n vcm fb2 vbn vdd vss galtone_cmfb

* CAPACITOR BANKS
* C = cnom (0.64 + 0.024 code) once drawn, unit 0.012 cnom: 1, 2, 4, 8, 16 switched units from
* each side and a fixed part, each half antiparallel so that p and n see the same bottom-plate
* parasitic. The step lets every corner, crossing and mismatch sample trim to a code from 2 to 29
* (filter bench, trim_margin). Each group is one kit MIM with m for its units and mf for their
* mismatch, as the drawn cell holds one instance a unit.
* The fixed parts, 19, 23 and 15 units a half for Cx, C1 and C2, are placed on the whole filter
* with every section extracted, four units under the counts that matched the wire-loaded
* schematic (23, 27 and 19), as N1's are six under: the two notches then sit where the passband is
* flattest against the biquads at every corner (see galtone_notch1). The drawn banks hold 0.9-1.4
* units a half more than their switched units between codes 8 and 21, from the coupling between
* bit tracks (design notes, "N2's notch and peak 2% off at code 2").

* Cx on the p side, inp to outp, unit 89.8 fF
XXPF1 inp outp sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=19 mf=19
XXPF2 outp inp sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=19 mf=19
XXPA0 inp xpa0 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=1
XXPB0 outp xpb0 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=1
XXPA1 inp xpa1 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=2 mf=2
XXPB1 outp xpb1 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=2 mf=2
XXPA2 inp xpa2 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=4 mf=4
XXPB2 outp xpb2 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=4 mf=4
XXPA3 inp xpa3 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=8 mf=8
XXPB3 outp xpb3 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=8 mf=8
XXPA4 inp xpa4 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=16 mf=16
XXPB4 outp xpb4 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=16 mf=16
XSXP0 inp outp xpa0 xpb0 c0 c0b vdd vss galtone_capswitch
XSXP1 inp outp xpa1 xpb1 c1 c1b vdd vss galtone_capswitch
XSXP2 inp outp xpa2 xpb2 c2 c2b vdd vss galtone_capswitch
XSXP3 inp outp xpa3 xpb3 c3 c3b vdd vss galtone_capswitch
XSXP4 inp outp xpa4 xpb4 c4 c4b vdd vss galtone_capswitch

* Cx on the n side, inn to outn
XXNF1 inn outn sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=19 mf=19
XXNF2 outn inn sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=19 mf=19
XXNA0 inn xna0 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=1
XXNB0 outn xnb0 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=1
XXNA1 inn xna1 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=2 mf=2
XXNB1 outn xnb1 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=2 mf=2
XXNA2 inn xna2 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=4 mf=4
XXNB2 outn xnb2 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=4 mf=4
XXNA3 inn xna3 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=8 mf=8
XXNB3 outn xnb3 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=8 mf=8
XXNA4 inn xna4 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=16 mf=16
XXNB4 outn xnb4 sky130_fd_pr__cap_mim_m3_1 w=6.60 l=6.60 m=16 mf=16
XSXN0 inn outn xna0 xnb0 c0 c0b vdd vss galtone_capswitch
XSXN1 inn outn xna1 xnb1 c1 c1b vdd vss galtone_capswitch
XSXN2 inn outn xna2 xnb2 c2 c2b vdd vss galtone_capswitch
XSXN3 inn outn xna3 xnb3 c3 c3b vdd vss galtone_capswitch
XSXN4 inn outn xna4 xnb4 c4 c4b vdd vss galtone_capswitch

* C1 across node 1, unit 33.1 fF
* Its fixed part also holds the 0.46 pF of C1 that 34 um compensation squares give up against the
* 40 um ones that the filter was fitted with, seven units a half.
XC1F1 outp outn sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=23 mf=23
XC1F2 outn outp sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=23 mf=23
XC1A0 outp c1a0 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=1
XC1B0 outn c1b0 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=1
XC1A1 outp c1a1 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=2 mf=2
XC1B1 outn c1b1 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=2 mf=2
XC1A2 outp c1a2 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=4 mf=4
XC1B2 outn c1b2 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=4 mf=4
XC1A3 outp c1a3 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=8 mf=8
XC1B3 outn c1b3 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=8 mf=8
XC1A4 outp c1a4 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=16 mf=16
XC1B4 outn c1b4 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=16 mf=16
XSC10 outp outn c1a0 c1b0 c0 c0b vdd vss galtone_capswitch
XSC11 outp outn c1a1 c1b1 c1 c1b vdd vss galtone_capswitch
XSC12 outp outn c1a2 c1b2 c2 c2b vdd vss galtone_capswitch
XSC13 outp outn c1a3 c1b3 c3 c3b vdd vss galtone_capswitch
XSC14 outp outn c1a4 c1b4 c4 c4b vdd vss galtone_capswitch

* C2 across node 2, unit 26.3 fF
XC2F1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57 m=15 mf=15
XC2F2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57 m=15 mf=15
XC2A0 n2p c2a0 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57 m=1
XC2B0 n2n c2b0 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57 m=1
XC2A1 n2p c2a1 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57 m=2 mf=2
XC2B1 n2n c2b1 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57 m=2 mf=2
XC2A2 n2p c2a2 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57 m=4 mf=4
XC2B2 n2n c2b2 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57 m=4 mf=4
XC2A3 n2p c2a3 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57 m=8 mf=8
XC2B3 n2n c2b3 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57 m=8 mf=8
XC2A4 n2p c2a4 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57 m=16 mf=16
XC2B4 n2n c2b4 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57 m=16 mf=16
XSC20 n2p n2n c2a0 c2b0 c0 c0b vdd vss galtone_capswitch
XSC21 n2p n2n c2a1 c2b1 c1 c1b vdd vss galtone_capswitch
XSC22 n2p n2n c2a2 c2b2 c2 c2b vdd vss galtone_capswitch
XSC23 n2p n2n c2a3 c2b3 c3 c3b vdd vss galtone_capswitch
XSC24 n2p n2n c2a4 c2b4 c4 c4b vdd vss galtone_capswitch

* code complements, one inverter a bit for all four banks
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
