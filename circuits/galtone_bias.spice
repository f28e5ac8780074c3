* Bias distribution: iref (5 uA from the bench) mirrored 1:1 to every block
* Each output sources 5 uA into the NMOS diode at the block's ib pin (0.5-0.7 V).
* L = 4 um throughout for matching and output resistance; one unit device is W 8 / L 4.
.subckt galtone_bias iref ib_pre ib_filt ib_lim ib_comp vdd vss

* reference diode, W/L 2 at 5 uA: gm/ID about 12, VGS about 0.62 V
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sink for the PMOS diode
XMN1 pbias iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS diode, W/L 6 at 5 uA for about the NMOS overdrive
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* outputs, 5 uA each, compliance down to vss + 0.5 V at vdd 1.62 V
XMP1 ib_pre pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2 ib_filt pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP3 ib_lim pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP4 ib_comp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* wire loads
Cw1 iref vss 1f
Cw2 pbias vss 1f
.ends
