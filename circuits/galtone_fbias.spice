* Filter bias: tail gate line vbn and common-mode reference vcm
.subckt galtone_fbias ib vbn vcm vdd vss

* start-up reference, 5 uA from the bias block
XM1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* constant-gm core, gm(XM2) R3 = 0.94
* XM2 is the OTA input pair's device, nfet W 2 / L 8 fingers at its current density (0.24 uA per
* um at tt), so the pair's Gm follows 1 / R3 over temperature. K = 4. R3, 34.5 um of high-po (about
* 35 kOhm), sets 13.3 uS at tt (ota bench). It centres the bank's codes at 27 C on the filter as
* signoff simulates it, all five sections extracted: 16, 8 and 28 at tt, slow and fast (filter
* bench), 8 to 27 over the crossings.
XM2 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 pg ng rs vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3 rs vss vss sky130_fd_pr__res_high_po_0p35 l=34.5

* core mirror, 1:1, 1.5-2.3 uA
XM4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up
* The core also rests at zero current. Until the sense mirror XM6 outruns XM7's 0.43 uA, x sits
* low and XM8 pulls pg down. Once the core runs, x rises to vdd and XM8, its gate at ib, is off.
XM6 x pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7 x ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 pg ib x vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail diode
* XM9 is 2.7 times the core mirror, not 2.5: the tails run at 0.3 V against XM10's 0.6 V, and
* 2.7 brings the pair's current density to XM2's within 2% at every corner and temperature.
XM9 tail pg vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=4 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM10 tail tail vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail gate line
* With the 6.7 pF of all the filter's tail gates, 100 kOhm puts a 240 kHz pole on the
* core's noise. The line draws no DC current.
XR1 tail vbn vss sky130_fd_pr__res_high_po_0p35 l=100

* replica current, 0.9 to 1.7 uA
XM11 pd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM13 vcm pd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vcm, replica input over tail headroom
* The replica runs near the current density of galtone_ota_in's inputs, the highest VGS in
* the filter, so vcm tracks it over process and temperature. The tail currents now fall at
* high res, so 125 kOhm keeps that OTA's tail at 0.16 V or more (slow corner, 0 C).
XM14 vcm vcm src vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 src vss vss sky130_fd_pr__res_high_po_0p35 l=125

* vcm decoupling, inverted NMOS
XM15 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads
Cw1 pd vss 1f
Cw2 src vss 1f
Cw3 pg vss 1f
Cw4 ng vss 1f
Cw5 rs vss 1f
Cw6 x vss 1f
Cw7 tail vss 1f
.ends
