* Composite notched gm-C filter: BP1 -> BP2 -> LP -> N1 -> N2
* Gain sits in BP2 (about +9 dB at 100 kHz), after BP1 has filtered the interferer; the LP and
* notches have a DC gain of 1.
* Placement: tools/placement.json, from tools/filter_prototype.py. It keeps more than 62 dB from
* 300 kHz to 3 MHz, and under 2.5 dB of spread from 60 to 140 kHz, while a held code's f0 drifts
* by 8%, so a code trimmed at 27 C holds at 0 and 70 C.
* Capacitors: tools/filter_fit.py fits them to that placement with each notch's Cx loading the
* section before it, at K = 6.84 uS (galtone_ota), 20.1 uS (galtone_ota_in), 0.07 uS and 0.4 pF a node.
* The notches' fixed parts are then placed on the transistor filter, every section extracted
* (galtone_notch1).
.subckt galtone_filter inp inn outp outn c0 c1 c2 c3 c4 ib vdd vss

* BIAS AND INPUT COUPLING
Xbias ib vbn vcm vdd vss galtone_fbias
Xcouple inp inn in_p in_n vcm vss galtone_couple

* SECTIONS
Xbp1 in_p in_n s1p s1n c0 c1 c2 c3 c4 vcm vbn b1g1 b1g1 b1g2 b1g2 vdd vss galtone_bp1
Xbp2 s1p s1n s2p s2n c0 c1 c2 c3 c4 vcm vbn b2g1 b2g1 b2g2 b2g2 vdd vss galtone_bp2
Xlp s2p s2n s3p s3n c0 c1 c2 c3 c4 vcm vbn lpg1 lpg1 lpg2 lpg2 vdd vss galtone_lp
Xn1 s3p s3n s4p s4n c0 c1 c2 c3 c4 vcm vbn n1g1 n1g1 n1g2 n1g2 vdd vss galtone_notch1
Xn2 s4p s4n outp outn c0 c1 c2 c3 c4 vcm vbn n2g1 n2g1 n2g2 n2g2 vdd vss galtone_notch2

* wire loads between sections
Cw1 s1p vss 10f
Cw2 s1n vss 10f
Cw3 s2p vss 10f
Cw4 s2n vss 10f
Cw5 s3p vss 10f
Cw6 s3n vss 10f
Cw7 s4p vss 10f
Cw8 s4n vss 10f
Cw9 in_p vss 10f
Cw10 in_n vss 10f
Cw11 vbn vss 10f
Cw12 vcm vss 10f
.ends
