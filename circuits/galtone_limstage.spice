* Limiter stage: NMOS pair on res_high_po loads, tail mirrored from the limiter's bias diode
* gain = gm/ID x 5 uA x RL, about 4 (12 dB) at typical; fully steered output +-10 uA x RL = +-0.4 V
.subckt galtone_limstage inp inn outp outn vbn vdd vss

* loads, 40 kOhm: 0.2 V drop at 5 uA a side, outputs at 1.41 V at the slow corner
XRp vdd outp vss sky130_fd_pr__res_high_po_0p35 l=40
XRn vdd outn vss sky130_fd_pr__res_high_po_0p35 l=40

* input pair, W/L 20 at 5 uA: weak inversion, gm/ID 22; inp drains into outn (non-inverting)
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, two units of the W 8 / L 4 bias diode: 10 uA
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
Cwtail tail vss 1f
.ends
