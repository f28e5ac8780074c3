* Limiter: four AC-coupled galtone_limstage stages, one bias diode, coupling bias from a divider
* 10 uA a stage plus 1 uA in the divider
* Each coupling is 2.0 pF (31.2 um square), a 16 kHz high-pass with its 5 MOhm: the limiter
* needs no flat passband, and the MIM goes to the filter's compensation.
.subckt galtone_limiter inp inn outp outn ib vdd vss

* bias diode, W 8 / L 4 at 5 uA, as in galtone_bias; each tail is two units
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* coupling bias at 0.6 vdd, 1 uA at 1.8 V
* Keep the pair's gates this high: at 0.5 vdd the tails fall to 0.11 V at the slow corner.
XRtop vdd vref vss sky130_fd_pr__res_high_po_0p35 l=720
XRbot vref vss vss sky130_fd_pr__res_high_po_0p35 l=1080

* stages
Xc1 inp inn g1p g1n vref vss galtone_couple side=31.2
Xs1 g1p g1n o1p o1n ib vdd vss galtone_limstage
Xc2 o1p o1n g2p g2n vref vss galtone_couple side=31.2
Xs2 g2p g2n o2p o2n ib vdd vss galtone_limstage
Xc3 o2p o2n g3p g3n vref vss galtone_couple side=31.2
Xs3 g3p g3n o3p o3n ib vdd vss galtone_limstage
Xc4 o3p o3n g4p g4n vref vss galtone_couple side=31.2
Xs4 g4p g4n outp outn ib vdd vss galtone_limstage

* wire loads
Cwvref vref vss 1f
Cwg1p g1p vss 1f
Cwg1n g1n vss 1f
Cwo1p o1p vss 1f
Cwo1n o1n vss 1f
Cwg2p g2p vss 1f
Cwg2n g2n vss 1f
Cwo2p o2p vss 1f
Cwo2n o2n vss 1f
Cwg3p g3p vss 1f
Cwg3n g3n vss 1f
Cwo3p o3p vss 1f
Cwo3n o3n vss 1f
Cwg4p g4p vss 1f
Cwg4n g4n vss 1f
.ends
