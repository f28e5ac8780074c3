* Input OTA of BP1 and BP2: the galtone_ota topology at 11.6 uA, six times its tail
* At 5.8 uA a side its pair has about twice the overdrive of galtone_ota's, so about twice the linear
* range, and 3.1 times the Gm.
.subckt galtone_ota_in inp inn outp outn vcmfb vbn vdd vss

* input pair, 5.8 uA each, gm/ID 7 (Gm 41.9 uS at tt, ota bench)
* W/L 0.74 for 115 mV of linear range at the slow corner, 0.69 of it used by the interferer.
* Four W 1.48 fingers a side as drawn, ABBA ABBA: narrow fingers have less Gm per um than one
* wide device, so W grows to keep the section's gain.
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=1.48 l=8 m=4 mult=4 ad=0.43 as=0.43 pd=3.54 ps=3.54
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=1.48 l=8 m=4 mult=4 ad=0.43 as=0.43 pd=3.54 ps=3.54

* loads, 6 uA each, six galtone_ota loads wide: twelve W 5.35 fingers a side
XM3 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=5.35 l=4 m=12 mult=12 ad=1.55 as=1.55 pd=11.28 ps=11.28
XM4 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=5.35 l=4 m=12 mult=12 ad=1.55 as=1.55 pd=11.28 ps=11.28

* tail, 48/20 of the bias diode: twelve of its W 4 fingers, so the ratio is exact
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode Miller capacitors, 334 fF
* Only twice galtone_ota's: this OTA shares its node with two galtone_ota, where the loop
* keeps over 80 degrees of phase margin.
* Two 9 x 9 squares a side, as drawn: a 12.7 um square would reach the row's nwell.
XC1 outp vcmfb sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=2 mf=2
XC2 outn vcmfb sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=2 mf=2

.ends
