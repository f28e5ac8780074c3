* Wide-range filter OTA: the galtone_ota topology at half the W/L and twice the current
* About galtone_ota's Gm, so the sections' capacitors hold, at twice its overdrive and linear range.
.subckt galtone_ota_wide inp inn outp outn vcmfb vbn vdd vss

* input pair, 2 uA each, gm/ID 6.4
* W/L 0.21 at twice the current: over four times the inversion level, about twice the linear range;
* W 1.65 matches galtone_ota's Gm (13.3 uS against 13.5 at tt, ota bench)
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=1.65 l=8 ad=0.48 as=0.48 pd=3.88 ps=3.88

* loads, 2 uA each, two galtone_ota loads wide
XM3 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=4 ad=6.2 as=6.2 pd=43.38 ps=43.38
XM4 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=4 ad=6.2 as=6.2 pd=43.38 ps=43.38

* tail, 16/20 of the bias diode
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* common-mode Miller capacitors, 167 fF, as in galtone_ota
XC1 outp vcmfb sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC2 outn vcmfb sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* wire loads
Cw1 tail vss 1f
.ends
