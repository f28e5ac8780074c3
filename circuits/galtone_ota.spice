* Filter OTA: NMOS pair with PMOS current-source loads, tail 3 uA
* Gate of the loads is the node's common-mode feedback line; non-inverting, outp follows inp.
.subckt galtone_ota inp inn outp outn vcmfb vbn vdd vss

* input pair, W/L 0.67 for linear range, L 6 for output resistance
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads, 1.5 uA each; L 4 gives the highest pfet Early voltage in the kit
XM3 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail, 3/5 of the 5 uA bias diode
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire loads
Cw1 tail vss 1f
.ends
