* Filter OTA: NMOS pair with PMOS current-source loads, 1.9 uA tail at tt
.subckt galtone_ota inp inn outp outn vcmfb vbn vdd vss

* input pair, 1.0 uA each, gm/ID 14 (Gm 13.5 uS at tt, ota bench), two W 2 fingers a side as drawn
* XM1 on inp drains into outn, so outp follows inp. W/L 0.5 for about 60 mV of linear range
* and a Gm that holds the filter's MIM near 150 pF; L 8 for output resistance and 1/f noise.
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads, 1 uA each
* L 4 gives the kit's highest pfet Early voltage, about 100 V. W/L 2.7 at 1 uA holds vcmfb
* near 0.45 V at the slow corner, which the sense pairs of galtone_cmfb need.
XM3 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=5.35 l=4 m=2 mult=2 ad=1.55 as=1.55 pd=11.28 ps=11.28
XM4 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=5.35 l=4 m=2 mult=2 ad=1.55 as=1.55 pd=11.28 ps=11.28

* tail, 8/20 of the bias diode
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode Miller capacitors, 167 fF
* They make the load gate line the dominant pole of the common-mode loop. vcmfb carries no
* differential signal, so each also loads its output with 167 fF.
XC1 outp vcmfb sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC2 outn vcmfb sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends
