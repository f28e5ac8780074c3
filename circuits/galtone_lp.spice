* Peaking low-pass biquad: the band-pass loop with its output at node 2
* DC gain Gm_in / Gm_21 = 1, peak about Q at w0; restores the passband droop of the band-pass sections
.subckt galtone_lp inp inn outp outn c0 c1 c2 c3 c4 vcm vbn vdd vss c1nom=10p c2nom=10p

* NODE 1
* input OTA reads BP2's output, wide for its interferer
XIN inp inn n1p n1n fb1 vbn vdd vss galtone_ota_wide
* node 1 carries BP2's interferer at about Q, so the OTAs that read it are wide too
XQ n1p n1n n1n n1p fb1 vbn vdd vss galtone_ota_wide
X21 outp outn n1n n1p fb1 vbn vdd vss galtone_ota
XCM1 n1p n1n vcm fb1 vbn vdd vss galtone_cmfb
XC1 n1p n1n c0 c1 c2 c3 c4 vdd vss galtone_capbank cnom={c1nom}

* NODE 2 (output)
X12 n1p n1n outp outn fb2 vbn vdd vss galtone_ota_wide
XCM2 outp outn vcm fb2 vbn vdd vss galtone_cmfb
XC2 outp outn c0 c1 c2 c3 c4 vdd vss galtone_capbank cnom={c2nom}

* wire loads
Cw1 n1p vss 1f
Cw2 n1n vss 1f
Cw3 fb1 vss 1f
Cw4 fb2 vss 1f
.ends
