* Input OTA of the first band-pass: the galtone_ota topology at four times the tail current
* Same input devices at 6 uA each double the overdrive, and so the linear range and gm.
.subckt galtone_ota_in inp inn outp outn vcmfb vbn vdd vss

* input pair, W/L 0.67
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads, 6 uA each, four galtone_ota loads wide
XM3 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM4 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* tail, 12/5 of the 5 uA bias diode
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* wire loads
Cw1 tail vss 1f
.ends
