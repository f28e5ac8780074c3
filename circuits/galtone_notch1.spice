* First notch section N1, drawn: galtone_notch with fixed capacitors built from unit MIMs
* V1 / Vin = (s2 Cx C2 + K2) / (s2 C1' C2 + s K C2 + K2), C1' = C1 + Cx; Cx 5.28p, C1 6.75p, C2 4.58p
* Node 1's and node 2's CMFB loops close outside the cell: the level above joins fb1 to g1 and fb2 to g2.
.subckt galtone_notch1 inp inn outp outn c0 c1 c2 c3 c4 vcm vbn fb1 g1 fb2 g2 vdd vss

* NODE 1 (output)
XQ outp outn outn outp g1 vbn vdd vss galtone_ota
X21 n2p n2n outn outp g1 vbn vdd vss galtone_ota
XCM1 outp outn vcm fb1 vbn vdd vss galtone_cmfb
* The Cx banks load node 1's common mode with 5.3 pF a side, which brings the loop's output pole
* near its crossover. 0.67 pF from each output to the load gates splits it off, as the OTAs'
* Miller capacitors do (notchloop bench at fast: 39 degrees without, 62 with).
XCC1 outp g1 sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XCC2 outn g1 sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* NODE 2
X12 outp outn n2p n2n g2 vbn vdd vss galtone_ota
XA inp inn n2n n2p g2 vbn vdd vss galtone_ota
XCM2 n2p n2n vcm fb2 vbn vdd vss galtone_cmfb

* CAPACITOR BANKS
* The bank of the other sections: a fixed part and 1, 2, 4, 8, 16 switched units from each side,
* each half antiparallel. Each group is one kit MIM with m for its units and mf for their
* mismatch, as the drawn cell holds one instance a unit.
* The fixed parts, 21 units a half, are placed on the whole filter with every section extracted:
* with 27 here, the bank's nominal 0.64 + 0.024 code, and 23, 27 and 19 in N2, both notches sat low
* against the biquads (6% at code 5, 3% at 14) and the passband peaked, 2.67 dB of spread at code 5
* and 27 C (ff, 1.62 V, res and cap high). 21 here and 19, 23 and 15 in N2 give 1.44 dB there
* (filter bench). The drawn wiring and bottom plates add 11-14% to each bank at code 16 (extracted
* netlist), so this schematic sits under its drawn capacitance and the trim codes are centred on
* the extracted cell.

* Cx on the p side, inp to outp, unit 52.8 fF
XXPF1 inp outp sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=21 mf=21
XXPF2 outp inp sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=21 mf=21
XXPA0 inp xpa0 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=1
XXPB0 outp xpb0 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=1
XXPA1 inp xpa1 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=2 mf=2
XXPB1 outp xpb1 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=2 mf=2
XXPA2 inp xpa2 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=4 mf=4
XXPB2 outp xpb2 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=4 mf=4
XXPA3 inp xpa3 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=8 mf=8
XXPB3 outp xpb3 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=8 mf=8
XXPA4 inp xpa4 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=16 mf=16
XXPB4 outp xpb4 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=16 mf=16
XSXP0 inp outp xpa0 xpb0 c0 c0b vdd vss galtone_n1switch
XSXP1 inp outp xpa1 xpb1 c1 c1b vdd vss galtone_n1switch
XSXP2 inp outp xpa2 xpb2 c2 c2b vdd vss galtone_n1switch
XSXP3 inp outp xpa3 xpb3 c3 c3b vdd vss galtone_n1switch
XSXP4 inp outp xpa4 xpb4 c4 c4b vdd vss galtone_n1switch

* Cx on the n side, inn to outn
XXNF1 inn outn sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=21 mf=21
XXNF2 outn inn sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=21 mf=21
XXNA0 inn xna0 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=1
XXNB0 outn xnb0 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=1
XXNA1 inn xna1 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=2 mf=2
XXNB1 outn xnb1 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=2 mf=2
XXNA2 inn xna2 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=4 mf=4
XXNB2 outn xnb2 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=4 mf=4
XXNA3 inn xna3 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=8 mf=8
XXNB3 outn xnb3 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=8 mf=8
XXNA4 inn xna4 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=16 mf=16
XXNB4 outn xnb4 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23 m=16 mf=16
XSXN0 inn outn xna0 xnb0 c0 c0b vdd vss galtone_n1switch
XSXN1 inn outn xna1 xnb1 c1 c1b vdd vss galtone_n1switch
XSXN2 inn outn xna2 xnb2 c2 c2b vdd vss galtone_n1switch
XSXN3 inn outn xna3 xnb3 c3 c3b vdd vss galtone_n1switch
XSXN4 inn outn xna4 xnb4 c4 c4b vdd vss galtone_n1switch

* C1 across node 1, unit 67.5 fF
XC1F1 outp outn sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91 m=21 mf=21
XC1F2 outn outp sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91 m=21 mf=21
XC1A0 outp c1a0 sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91 m=1
XC1B0 outn c1b0 sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91 m=1
XC1A1 outp c1a1 sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91 m=2 mf=2
XC1B1 outn c1b1 sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91 m=2 mf=2
XC1A2 outp c1a2 sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91 m=4 mf=4
XC1B2 outn c1b2 sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91 m=4 mf=4
XC1A3 outp c1a3 sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91 m=8 mf=8
XC1B3 outn c1b3 sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91 m=8 mf=8
XC1A4 outp c1a4 sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91 m=16 mf=16
XC1B4 outn c1b4 sky130_fd_pr__cap_mim_m3_1 w=5.91 l=5.91 m=16 mf=16
XS10 outp outn c1a0 c1b0 c0 c0b vdd vss galtone_n1switch
XS11 outp outn c1a1 c1b1 c1 c1b vdd vss galtone_n1switch
XS12 outp outn c1a2 c1b2 c2 c2b vdd vss galtone_n1switch
XS13 outp outn c1a3 c1b3 c3 c3b vdd vss galtone_n1switch
XS14 outp outn c1a4 c1b4 c4 c4b vdd vss galtone_n1switch

* C2 across node 2, unit 45.8 fF
XC2F1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 m=21 mf=21
XC2F2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 m=21 mf=21
XC2A0 n2p c2a0 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 m=1
XC2B0 n2n c2b0 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 m=1
XC2A1 n2p c2a1 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 m=2 mf=2
XC2B1 n2n c2b1 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 m=2 mf=2
XC2A2 n2p c2a2 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 m=4 mf=4
XC2B2 n2n c2b2 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 m=4 mf=4
XC2A3 n2p c2a3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 m=8 mf=8
XC2B3 n2n c2b3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 m=8 mf=8
XC2A4 n2p c2a4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 m=16 mf=16
XC2B4 n2n c2b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 m=16 mf=16
XS20 n2p n2n c2a0 c2b0 c0 c0b vdd vss galtone_n1switch
XS21 n2p n2n c2a1 c2b1 c1 c1b vdd vss galtone_n1switch
XS22 n2p n2n c2a2 c2b2 c2 c2b vdd vss galtone_n1switch
XS23 n2p n2n c2a3 c2b3 c3 c3b vdd vss galtone_n1switch
XS24 n2p n2n c2a4 c2b4 c4 c4b vdd vss galtone_n1switch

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

* Switched bit of one bank: its two units' free plates joined to the opposite side while on
* W 4 / 8 transmission gates, as in galtone_capbank, each device two fingers as drawn
.subckt galtone_n1switch p n a b on off vdd vss
XMNA a on n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA a off n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB b on p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB b off p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
