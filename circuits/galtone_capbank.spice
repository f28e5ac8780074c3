* Integrating capacitor across a differential node, trimmed by cap[4:0]
* C = cnom (0.64 + 0.024 code): 0.64-1.384 of cnom in steps of 1.7-3.6%, cnom at code 15
* The step is wide enough that every corner, crossing and mismatch sample trims to a code from
* 2 to 29 (filter bench, trim_margin).
* Every part is two antiparallel halves so that p and n see the same bottom-plate parasitic.
.subckt galtone_capbank p n c0 c1 c2 c3 c4 vdd vss cnom=10p
.param cfixed = {0.32*cnom}
.param cunit = {0.012*cnom}

* FIXED PART
XCF1 p n sky130_fd_pr__cap_mim_m3_1 w={1e6*sqrt(cfixed/2.06e-3)} l={1e6*sqrt(cfixed/2.06e-3)}
XCF2 n p sky130_fd_pr__cap_mim_m3_1 w={1e6*sqrt(cfixed/2.06e-3)} l={1e6*sqrt(cfixed/2.06e-3)}

* SWITCHED UNITS
* bit k: a half of 2^k units from each side, its bottom plate switched to the other side
XB0 p n c0 vdd vss galtone_capbit cu={cunit}
XB1 p n c1 vdd vss galtone_capbit cu={2*cunit}
XB2 p n c2 vdd vss galtone_capbit cu={4*cunit}
XB3 p n c3 vdd vss galtone_capbit cu={8*cunit}
XB4 p n c4 vdd vss galtone_capbit cu={16*cunit}
.ends

.subckt galtone_capbit p n on vdd vss cu=100f
.param side = {1e6*sqrt(cu/2.06e-3)}
XCA p a sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XCB n b sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* transmission gates, W 4 for Ron C well under 1% of the 100 kHz integrator phase
XMNA a on n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA a off n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB b on p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB b off p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* own complement
XMNI off on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI off on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire loads
Cw1 a vss 1f
Cw2 b vss 1f
Cw3 off vss 1f
.ends
