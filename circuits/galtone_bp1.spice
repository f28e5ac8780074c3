* First band-pass biquad: two-integrator loop, band-pass taken at node 1
* w0 = K / sqrt(C1 C2), Q = sqrt(C1 / C2) with equal loop OTAs (K = Gm / 2 for floating C)
* centre gain Gm_in / Gm_q = 3.2 at tt from galtone_ota_in, the only OTA that sees the raw interferer
.subckt galtone_bp1 inp inn outp outn c0 c1 c2 c3 c4 vcm vbn vdd vss c1nom=20p c2nom=10p

* NODE 1 (output)
XIN inp inn outp outn fb1 vbn vdd vss galtone_ota_in
* the OTAs that read node 1 are wide: it carries the interferer, 40 mV at the slow corner
XQ outp outn outn outp fb1 vbn vdd vss galtone_ota_wide
X21 n2p n2n outn outp fb1 vbn vdd vss galtone_ota
XCM1 outp outn vcm fb1 vbn vdd vss galtone_cmfb
XC1 outp outn c0 c1 c2 c3 c4 vdd vss galtone_capbank cnom={c1nom}

* NODE 2
X12 outp outn n2p n2n fb2 vbn vdd vss galtone_ota_wide
XCM2 n2p n2n vcm fb2 vbn vdd vss galtone_cmfb
XC2 n2p n2n c0 c1 c2 c3 c4 vdd vss galtone_capbank cnom={c2nom}

* wire loads
Cw1 n2p vss 1f
Cw2 n2n vss 1f
Cw3 fb1 vss 1f
Cw4 fb2 vss 1f
.ends
