* Input OTA of BP1 and BP2: the galtone_ota topology at 12.7 uA, six times its tail
* At 6 uA a side its pair has about twice the overdrive of galtone_ota's, so about twice the linear
* range, and 3.2 times the Gm.
.subckt galtone_ota_in inp inn outp outn vcmfb vbn vdd vss

* input pair, 6.4 uA each, gm/ID 7 (Gm 42.0 uS at tt, ota bench)
* W/L 0.625 for 123 mV of linear range at the slow corner, 0.64 of it used by the interferer
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* loads, 6 uA each, six galtone_ota loads wide
XM3 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM4 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* tail, 48/20 of the bias diode
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* common-mode Miller capacitors, 334 fF
* Only twice galtone_ota's: this OTA shares its node with two galtone_ota, where the loop
* keeps over 80 degrees of phase margin.
XC1 outp vcmfb sky130_fd_pr__cap_mim_m3_1 w=12.73 l=12.73
XC2 outn vcmfb sky130_fd_pr__cap_mim_m3_1 w=12.73 l=12.73

* wire loads
Cw1 tail vss 1f
.ends
