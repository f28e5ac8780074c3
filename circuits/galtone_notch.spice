* Low-pass notch biquad: input fed to node 1 through Cx and to node 2 through an inverting OTA
* V1 / Vin = (s2 Cx C2 + K2) / (s2 C1' C2 + s K C2 + K2), C1' = C1 + Cx
* wz = K / sqrt(Cx C2), wp = K / sqrt(C1' C2), HF gain Cx / C1'. Cx is trimmed with C1 and C2 so that
* the notch keeps its place relative to the poles across the code.
* Node 1's and node 2's CMFB loops close outside the cell: the level above joins fb1 to g1 and fb2 to g2.
.subckt galtone_notch inp inn outp outn c0 c1 c2 c3 c4 vcm vbn fb1 g1 fb2 g2 vdd vss c1nom=10p c2nom=10p cxnom=2p ccside=25

* NODE 1 (output)
XCXP inp outp c0 c1 c2 c3 c4 vdd vss galtone_capbank cnom={cxnom}
XCXN inn outn c0 c1 c2 c3 c4 vdd vss galtone_capbank cnom={cxnom}
XQ outp outn outn outp g1 vbn vdd vss galtone_ota
X21 n2p n2n outn outp g1 vbn vdd vss galtone_ota
XCM1 outp outn vcm fb1 vbn vdd vss galtone_cmfb
* The Cx banks load node 1's common mode, which brings the loop's output pole under its crossover;
* a capacitor from each output to the load gates splits it off, as the OTAs' Miller capacitors do.
XCC1 outp g1 sky130_fd_pr__cap_mim_m3_1 w={ccside} l={ccside}
XCC2 outn g1 sky130_fd_pr__cap_mim_m3_1 w={ccside} l={ccside}
XC1 outp outn c0 c1 c2 c3 c4 vdd vss galtone_capbank cnom={c1nom}

* NODE 2
X12 outp outn n2p n2n g2 vbn vdd vss galtone_ota
XA inp inn n2n n2p g2 vbn vdd vss galtone_ota
XCM2 n2p n2n vcm fb2 vbn vdd vss galtone_cmfb
XC2 n2p n2n c0 c1 c2 c3 c4 vdd vss galtone_capbank cnom={c2nom}

* wire loads
Cw1 n2p vss 1f
Cw2 n2n vss 1f
Cw3 g1 vss 1f
Cw4 g2 vss 1f
.ends
