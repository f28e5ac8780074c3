* AC coupling between stages: series MIM, 5 MOhm to the next stage's bias
* high-pass corner 1/(2 pi R C): 7.2 kHz with the default 4.4 pF (46.2 um square at 2.06 fF/um2)
.subckt galtone_couple inp inn outp outn vref vss side=46.2

* series MIM
XCp inp outp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XCn inn outn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* bias, res_high_po 0.35 um wide at about 1 kOhm/um
XRp outp vref vss sky130_fd_pr__res_high_po_0p35 l=4975
XRn outn vref vss sky130_fd_pr__res_high_po_0p35 l=4975

* wire loads
Cwp outp vss 1f
Cwn outn vss 1f
.ends
