* Common-mode feedback of one integrating node, about 0.3 uA
* Output common mode above vcm raises vcmfb, so every PMOS load on the node sources less.
.subckt galtone_cmfb outp outn vcm vcmfb vbn vdd vss

* sense pairs against vcm, 60 nA each device
* Long and narrow: the low gm sets the loop's crossover against the OTAs' Miller capacitors,
* and XM2 and XM4 stay saturated with vcmfb at 0.45 V at the slow corner.
XM1 sense outp sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 vcmfb vcm sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 sense outn sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 vcmfb vcm sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tails, 0.5/20 of the bias diode
* A quarter of the first cut's current: a notch's Cx banks load node 1's common mode with
* several pF, and the lower gm keeps that loop's crossover under the node's pole.
XM5 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror
XM7 sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 vcmfb sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
