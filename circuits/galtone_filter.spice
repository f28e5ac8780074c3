* Composite notched gm-C filter: BP1 -> BP2 -> LP -> N1 -> N2
* Placement from tools/filter_prototype.py (--qmax 1.5 --drift 0.08): the rejection from 300 kHz to
* 3 MHz stays above 62 dB, and the 60-140 kHz spread under 2.5 dB, for a held code while f0 drifts by
* 8%, so a code trimmed at 27 C holds at 0 and 70 C. Two-integrator loops with equal OTAs set
* w0 = K / sqrt(C1 C2) and Q = sqrt(C1 / C2), K = Gm / 2 for a floating capacitor.
.subckt galtone_filter inp inn outp outn c0 c1 c2 c3 c4 ib vdd vss
.param kgm = 6.5u
.param w1 = {6.2831853*60.3k} q1 = 1.42
.param w2 = {6.2831853*159.7k} q2 = 1.50
.param w3 = {6.2831853*141.9k} q3 = 0.59
.param wz4 = {6.2831853*300.5k} wp4 = {6.2831853*171.8k} q4 = 1.49
.param wz5 = {6.2831853*350.0k} wp5 = {6.2831853*171.6k} q5 = 1.48

* BIAS AND INPUT COUPLING
Xbias ib vbn vcm vdd vss galtone_fbias
Xcouple inp inn in_p in_n vcm vss galtone_couple

* SECTIONS
Xbp1 in_p in_n s1p s1n c0 c1 c2 c3 c4 vcm vbn vdd vss galtone_bp1
+ c1nom={q1*kgm/w1} c2nom={kgm/(q1*w1)}
Xbp2 s1p s1n s2p s2n c0 c1 c2 c3 c4 vcm vbn vdd vss galtone_bp
+ c1nom={q2*kgm/w2} c2nom={kgm/(q2*w2)}
Xlp s2p s2n s3p s3n c0 c1 c2 c3 c4 vcm vbn vdd vss galtone_lp
+ c1nom={q3*kgm/w3} c2nom={kgm/(q3*w3)}
Xn1 s3p s3n s4p s4n c0 c1 c2 c3 c4 vcm vbn vdd vss galtone_notch
+ c1nom={q4*kgm/wp4*(1 - (wp4/wz4)**2)} c2nom={kgm/(q4*wp4)} cxnom={2*q4*kgm/wp4*(wp4/wz4)**2}
Xn2 s4p s4n outp outn c0 c1 c2 c3 c4 vcm vbn vdd vss galtone_notch
+ c1nom={q5*kgm/wp5*(1 - (wp5/wz5)**2)} c2nom={kgm/(q5*wp5)} cxnom={2*q5*kgm/wp5*(wp5/wz5)**2}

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
