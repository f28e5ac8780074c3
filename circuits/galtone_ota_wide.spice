* Wide-range filter OTA: the galtone_ota topology at half the W/L and twice the current
* About galtone_ota's Gm, so the sections' capacitors hold, at twice its overdrive and linear range.
.subckt galtone_ota_wide inp inn outp outn vcmfb vbn vdd vss

* input pair, 1.9 uA each, gm/ID 7
* W/L 0.24 at twice the current: over four times the inversion level, about twice the linear range
* (145 mV at tt, 122 at slow). Two W 0.95 fingers a side as drawn: a narrow finger has less Gm
* per um than one wide device, and 0.95 matches galtone_ota's Gm (13.3 uS against 13.5 at tt,
* ota bench).
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=0.95 l=8 m=2 mult=2 ad=0.275 as=0.275 pd=2.48 ps=2.48
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=0.95 l=8 m=2 mult=2 ad=0.275 as=0.275 pd=2.48 ps=2.48

* loads, 1.9 uA each, two galtone_ota loads wide: four W 5.35 fingers a side
XM3 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=5.35 l=4 m=4 mult=4 ad=1.55 as=1.55 pd=11.28 ps=11.28
XM4 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=5.35 l=4 m=4 mult=4 ad=1.55 as=1.55 pd=11.28 ps=11.28

* tail, 16/20 of the bias diode: four of its W 4 fingers, so the ratio is exact
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode Miller capacitors, 167 fF, as in galtone_ota
XC1 outp vcmfb sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC2 outn vcmfb sky130_fd_pr__cap_mim_m3_1 w=9 l=9

.ends
