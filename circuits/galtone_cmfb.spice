* Common-mode feedback of one integrating node
.subckt galtone_cmfb outp outn vcm vcmfb vbn vdd vss

* sense pairs against vcm
XM1 sense outp sa vss sky130_fd_pr__nfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XM2 vcmfb vcm sa vss sky130_fd_pr__nfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XM3 sense outn sb vss sky130_fd_pr__nfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XM4 vcmfb vcm sb vss sky130_fd_pr__nfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}

* tails
XM5 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror
XM7 sense sense vdd vdd sky130_fd_pr__pfet_01v8 w={wm} l=4 ad={0.29*wm} as={0.29*wm} pd={2*(wm+0.29)} ps={2*(wm+0.29)}
XM8 vcmfb sense vdd vdd sky130_fd_pr__pfet_01v8 w={wm} l=4 ad={0.29*wm} as={0.29*wm} pd={2*(wm+0.29)} ps={2*(wm+0.29)}

* Miller capacitors
XC1 outp vcmfb sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
XC2 outn vcmfb sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}

* wire loads
Cw1 sense vss 1f
Cw2 sa vss 1f
Cw3 sb vss 1f
.ends
