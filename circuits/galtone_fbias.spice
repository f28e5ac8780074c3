* Filter bias: tail gate line vbn and common-mode reference vcm
.subckt galtone_fbias ib vbn vcm vdd vss

* bias diode, 5 uA
XM1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XR1 ib vbn vss sky130_fd_pr__res_high_po_0p35 l=100

* replica current
XM2 pd vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 vcm pd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* replica input device over the tail headroom resistor
XM5 vcm vcm src vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2 src vss vss sky130_fd_pr__res_high_po_0p35 l={lr}

* wire loads
Cw1 pd vss 1f
Cw2 src vss 1f
.ends
