* Hysteresis comparator: resistor-ratio window, two gain stages, inverter buffer to full swing
* Each input reaches its pair through R1 and is pulled towards out (or its complement) through R2:
* the trip points at the input pins sit at +-vdd R1/R2, whatever the driver or the thresholds.
* R2/R1 = 40, 24, 18 gives half-widths 45, 75, 100 mV at 1.8 V (h1 h0 = 00, 01, 1x).
* Supply 15 uA with out high, 10 uA with out low.
.subckt galtone_comp inp inn out h0 h1 ib vdd vss

* BIAS
* diode, W 8 / L 4 at 5 uA, as in galtone_bias; each tail is one unit
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT1 t1 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 t2 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WINDOW NETWORK
* R1 is 200 kOhm; R2 is 18 + 6 + 16 units of R1, shorted down to 24 by h0 and to 18 by h1.
* Lengths include the model's end resistance (0.96 um of length at every corner), so the ratios
* are exact multiples of R1.
XR1p inp xp vss sky130_fd_pr__res_high_po_0p35 l=200
XR2ap xp m1p vss sky130_fd_pr__res_high_po_0p35 l=3616.3
XR2bp m1p m2p vss sky130_fd_pr__res_high_po_0p35 l=1204.8
XR2cp m2p fbp vss sky130_fd_pr__res_high_po_0p35 l=3214.4
XR1n inn xn vss sky130_fd_pr__res_high_po_0p35 l=200
XR2an xn m1n vss sky130_fd_pr__res_high_po_0p35 l=3616.3
XR2bn m1n m2n vss sky130_fd_pr__res_high_po_0p35 l=1204.8
XR2cn m2n fbn vss sky130_fd_pr__res_high_po_0p35 l=3214.4

* window switches, L 0.5 to keep the off leakage far under the 30-430 nA in R2
XS1pn m1p h1 fbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1pp m1p h1b fbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS0pn m2p h0 fbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0pp m2p h0b fbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1nn m1n h1 fbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1np m1n h1b fbn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS0nn m2n h0 fbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0np m2n h0b fbn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control complements
XMI0n h0b h0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0p h0b h0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1n h1b h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1p h1b h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STAGE 1
* NMOS pair on res_high_po loads, so it works at the limiter's common mode (1.40 V at 1.62 V)
* W/L 20 at 2.5 uA a side, gm/ID 24; 160 kOhm loads drop 0.4 V, gain gm RL about 9.5
XR3p vdd ap vss sky130_fd_pr__res_high_po_0p35 l=160
XR3n vdd an vss sky130_fd_pr__res_high_po_0p35 l=160
XM1 an xp t1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 ap xn t1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* STAGE 2
* current-mirror OTA: its output swings rail to rail whatever the input common mode
XM3 d3 ap t2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 d4 an t2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5 d3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 o2 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 d8 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 d8 d8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 o2 d8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUFFER
* o2 is high when xp < xn, so three inverters make out high when inp > inn
XMB1n b1 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1p b1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3n out b2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB3p out b2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* feedback drivers
* Two small inverters after out drive R2, so both polarities have the same drive whatever out's load.
XMFnn fbn out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFnp fbn out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFpn fbp fbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFpp fbp fbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
Cwt1 t1 vss 1f
Cwt2 t2 vss 1f
Cwxp xp vss 1f
Cwxn xn vss 1f
Cwm1p m1p vss 1f
Cwm2p m2p vss 1f
Cwm1n m1n vss 1f
Cwm2n m2n vss 1f
Cwfbp fbp vss 1f
Cwfbn fbn vss 1f
Cwh0b h0b vss 1f
Cwh1b h1b vss 1f
Cwap ap vss 1f
Cwan an vss 1f
Cwd3 d3 vss 1f
Cwd4 d4 vss 1f
Cwd8 d8 vss 1f
Cwo2 o2 vss 1f
Cwb1 b1 vss 1f
Cwb2 b2 vss 1f
.ends
