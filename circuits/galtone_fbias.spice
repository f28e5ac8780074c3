* Filter bias: tail gate line vbn and common-mode reference vcm
.subckt galtone_fbias ib vbn vcm vdd vss

* bias diode, 5 uA, 0.25 uA per um of W at L 4
XM1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail gate line
* With the 6.7 pF of all the filter's tail gates, 100 kOhm puts a 240 kHz pole on the bias
* block's mirror noise. The line draws no DC current.
XR1 ib vbn vss sky130_fd_pr__res_high_po_0p35 l=100

* replica current, 1.2 to 1.4 uA
XM2 pd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 vcm pd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vcm, replica input over tail headroom
* The replica runs near the current density of galtone_ota_in's inputs, the highest VGS in
* the filter, so vcm tracks it over process and temperature. 100 kOhm leaves that OTA's
* tail 0.17 V at all three corners.
XM5 vcm vcm src vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 src vss vss sky130_fd_pr__res_high_po_0p35 l=100

* vcm decoupling, inverted NMOS
XM6 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads
Cw1 pd vss 1f
Cw2 src vss 1f
.ends
